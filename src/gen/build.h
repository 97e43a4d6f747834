// ---------------------------------------------------------------------------
// build.h : a cell through placement and routing, by open search or by
//           replaying the search's record
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "netlist.h"
#include "search.h"
#include "types.h"

namespace jutick {

class Rules;

struct Attempt {
    std::string stage;        // placement or routing
    int columns = 0;
    int placement = 0;        // attempt at this width, from 1
    int splits = -1;          // placement only: the bound on split columns
    long seed = 0;            // smt.random_seed and sat.random_seed of the run
    bool certificate = false; // run with the recorded model as assumptions
    bool sat = false;
    std::string answer;       // sat, unsat, or what the solver failed with
    long long rlimit_count = -1;   // -1 where the answer gave none
    double seconds = -1;      // wall time, reported only; -1 where the call failed
    std::string problem;
    size_t bytes = 0;         // problem text
    size_t candidates = 0;    // routing only: shapes that may be drawn
    size_t all_pairs = 0;     // routing only: same-layer pairs of them
    size_t near_pairs = 0;    // routing only: pairs in the spacing table
    std::string refused;      // routing only: why its drawing was refused; empty where it was drawn
};

struct BuiltCell {
    CellLayout layout;
    int bound = 0;            // diffusion-graph bound, in gate columns
    int start = 0;            // the first width tried: the bound, or the options' start width
    int columns = 0;          // the width that routed
    std::vector<Attempt> attempts;
};

// A record of `cell` with the rule file's limits and no calls yet.
void start_record(SearchRecord& record, const std::string& cell, const Rules& rules);

// Gives a record that has no layout the reason why the search ended, where
// it has none yet; newlines become spaces, as the record is line-based.
void end_record(SearchRecord& record, const std::string& why);

// The open search, run while a cell is designed (make search). It tries
// widths from the start width upward, solver.widths_tried of them; the
// start width is the diffusion bound, or the cell options' start width,
// which may not lie below the bound. At each width the first placement
// allows only the forced split columns, and every unsat raises that bound
// by one. A placement whose routing answers unsat is excluded and placement
// is solved again, until solver.placements_tried placements have been
// routed; a placement unsat with no bound left steps the width. A routing
// whose drawing is refused (DrawingRefused) counts as one that found no
// route, and its placement is excluded in the same way. Every call
// runs with the search's own limit, solver.search_rlimit. Placement runs
// with the first seed of solver.seeds; routing runs with every seed, at
// most `jobs` z3 processes at once, and keeps the first seed in list order
// that decides. A sat call's certificate is then replayed with the build's
// limit for its count. Every call goes into `record`, which also gets the
// result. An undecided call throws SolverError (naming the first seed's
// answer), and no width routing throws; `built` and `record` hold the calls
// made before, and the record's failure names what ended the search.
void search_cell(const Subckt& cell, const Rules& rules, const std::string& z3, const std::string& work,
                 BuiltCell& built, SearchRecord& record, int jobs = 1);

// The same, for tests.
BuiltCell search_cell(const Subckt& cell, const Rules& rules, const std::string& z3, const std::string& work,
                      int jobs = 1);

// The build. A core cell replays exactly the calls of `record` (read from
// `record_path`, which messages name) with the build's limit,
// solver.rlimit, and each call's recorded seed. A sat call is replayed as
// its certificate, with the recorded model as assumptions, and an unsat
// call in full. It throws RecordError where the record is not of this cell
// or of its start width, where a problem's hash differs (run the search
// again), where the record does not follow the search's order, where a
// seed is not the rule file's, where a model names a symbol the problem
// does not declare as Bool, where an answer differs from the record, where
// a recorded or a replayed call needs more than half of the build's limit,
// or where the record ends without a layout. A solver failure of an unsat
// call throws SolverError. Tap and spacer cells need no record.
void build_cell(const Subckt& cell, CellClass cls, const Rules& rules, const std::string& z3, const std::string& work,
                const SearchRecord* record, const std::string& record_path, BuiltCell& built);

}  // namespace jutick
