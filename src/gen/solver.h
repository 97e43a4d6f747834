// ---------------------------------------------------------------------------
// solver.h : runs z3 on an SMT-LIB2 problem and reads its answer
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace jutick {

// Anything but a complete sat or a clean unsat. what() names the cell, the
// problem file and the answer, as in
//   "JU_INV_X1: build/cells/JU_INV_X1/place.smt2: solver answered unknown (canceled)"
class SolverError : public std::runtime_error {
public:
    SolverError(const std::string& cell, const std::string& problem, const std::string& answer);
    const std::string& answer() const { return answer_; }

private:
    std::string answer_;
};

struct SolverRun {
    std::string cell;                       // for messages
    std::string problem;                    // path of the .smt2 file
    std::string z3;                         // path of the pinned z3 binary
    std::vector<std::string> symbols;       // every declared symbol; each needs a value
};

struct SolverAnswer {
    bool sat = false;                       // false means a clean unsat
    std::map<std::string, std::string> model;   // symbol -> value as printed ("3", "true", "(- 2)")
    long long rlimit_count = -1;            // from z3's statistics
    double seconds = 0;                     // wall time, reported only
    std::string output;                     // z3's standard output, whole
};

// Runs `z3 -smt2 -model -st PROBLEM`. The problem file ends with
// (check-sat) and (get-info :reason-unknown). Returns on a complete sat or
// on unsat; throws SolverError on unknown, a missing symbol, garbled or
// empty output, an error line, or a non-zero exit or signal.
SolverAnswer run_solver(const SolverRun& run);

// How one run of run_solvers ended.
struct SolverOutcome {
    bool started = false;
    bool canceled = false;                  // stopped, or never started, once an earlier run decided
    std::optional<SolverAnswer> answer;     // a sat or an unsat
    std::optional<SolverError> error;       // anything else
};

// Runs z3 on each of `runs`, at most `jobs` processes at once, started in
// list order. Once a run has decided and every run before it has ended
// undecided, the runs still going are stopped with SIGTERM and the rest are
// never started. Every failure of a run is kept in its outcome, not thrown.
std::vector<SolverOutcome> run_solvers(const std::vector<SolverRun>& runs, int jobs);

// The same decision on output already captured, for tests.
SolverAnswer read_answer(const SolverRun& run, const std::string& output, int exit_status);

}  // namespace jutick
