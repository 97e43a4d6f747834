// ---------------------------------------------------------------------------
// test_solver.cpp : unit tests of the z3 runner and its answer table
// ---------------------------------------------------------------------------
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cerrno>
#include <csignal>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <unistd.h>

#include "gen_helpers.h"
#include "solver.h"

using namespace jutick;
using namespace jutick_test;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string cases = jutick_test::root + "/tests/cases/solver/";

SolverRun make_run(const std::string& problem, const std::vector<std::string>& symbols)
{
    SolverRun run;
    run.cell = "JU_TEST_X1";
    run.problem = cases + problem;
    run.z3 = pinned_z3();
    run.symbols = symbols;
    return run;
}

// Every failure names the cell, the problem file and the answer. z3 runs
// once per call, because the quantified problem takes about a second.
void require_refused(const SolverRun& run, const std::string& answer)
{
    try {
        run_solver(run);
    } catch (const SolverError& error) {
        CHECK_THAT(error.what(),
                   ContainsSubstring("JU_TEST_X1: " + run.problem + ": solver answered " + answer));
        return;
    }
    FAIL("run_solver returned instead of throwing SolverError");
}

const std::string sat_output = "sat\n"
                               "(:reason-unknown \"\")\n"
                               "(:rlimit-count 68\n :total-time   0.03)\n"
                               "(\n  (define-fun x () Int\n    3)\n)\n";

// A stand-in for z3 in `scratch` that runs `body` and then the pinned z3.
std::string fake_z3(const Scratch& scratch, const std::string& name, const std::string& body)
{
    const std::string path = scratch.file(name);
    std::ofstream(path) << "#!/bin/sh\n" << body << "exec '" << pinned_z3() << "' \"$@\"\n";
    std::filesystem::permissions(path, std::filesystem::perms::owner_all);
    return path;
}

// writes its pid where the test can find it, then sleeps until stopped
std::string sleeper(const Scratch& scratch)
{
    return fake_z3(scratch, "sleeper", "echo $$ > '" + scratch.file("sleeper.pid") + "'\nexec sleep 600\n");
}

}  // namespace

TEST_CASE("solver: complete sat returns the model", "[solver]")
{
    const SolverRun run = make_run("sat.smt2", {"x", "y", "b"});
    const SolverAnswer answer = run_solver(run);
    CHECK(answer.sat);
    CHECK(answer.model.at("x") == "3");
    CHECK(answer.model.at("y") == "(- 2)");
    CHECK(answer.model.at("b") == "false");
    CHECK(answer.rlimit_count > 0);
    CHECK(answer.seconds > 0);
    CHECK_THAT(answer.output, ContainsSubstring(":rlimit-count"));
}

TEST_CASE("solver: sat with a symbol missing throws", "[solver]")
{
    const SolverRun run = make_run("sat.smt2", {"x", "w", "b"});
    require_refused(run, "sat with no value for w");
}

TEST_CASE("solver: unsat returns sat = false", "[solver]")
{
    const SolverRun run = make_run("unsat.smt2", {"x"});
    const SolverAnswer answer = run_solver(run);
    CHECK_FALSE(answer.sat);
    CHECK(answer.model.empty());
    CHECK(answer.rlimit_count > 0);
}

TEST_CASE("solver: unknown throws with the reason", "[solver]")
{
    const SolverRun run = make_run("quantified.smt2", {});
    require_refused(run, "unknown (smt tactic failed to show goal to be sat/unsat (incomplete quantifiers))");
}

TEST_CASE("solver: resource limit reached throws unknown (canceled)", "[solver]")
{
    const SolverRun run = make_run("rlimit.smt2", {"x", "y", "z"});
    require_refused(run, "unknown (canceled)");
}

TEST_CASE("solver: garbled output throws", "[solver]")
{
    SolverRun run = make_run("sat.smt2", {"x", "b"});
    run.z3 = cases + "truncated_model.sh";
    require_refused(run, "garbled output (offset ");

    REQUIRE_THROWS_WITH(read_answer(run, "hello\n", 0),
                        ContainsSubstring("solver answered unexpected first line hello"));
    REQUIRE_THROWS_WITH(read_answer(run, "sat\n(error \"model is not available\")\n", 0),
                        ContainsSubstring("solver answered (error \"model is not available\")"));
    REQUIRE_THROWS_WITH(read_answer(run, "unsat\n(:reason-unknown \"\")\n", 0),
                        ContainsSubstring("solver answered unsat with no statistics"));
    REQUIRE_THROWS_WITH(read_answer(run, "unsat\n(:total-time 0.03)\n", 0),
                        ContainsSubstring("solver answered unsat with no :rlimit-count"));
    REQUIRE_THROWS_WITH(read_answer(run, "sat\n(:rlimit-count 68)\n", 0),
                        ContainsSubstring("solver answered sat with no model"));
    REQUIRE_THROWS_WITH(read_answer(run, sat_output + "unsat\n", 0),
                        ContainsSubstring("solver answered sat followed by unexpected output unsat"));
}

TEST_CASE("solver: empty output throws no output", "[solver]")
{
    SolverRun run = make_run("sat.smt2", {"x"});
    run.z3 = cases + "no_output.sh";
    require_refused(run, "no output");
}

TEST_CASE("solver: non-zero exit throws even after sat", "[solver]")
{
    const SolverRun run = make_run("syntax_error.smt2", {"x"});
    require_refused(run, "exit status 1 after (error \"line 8 column 0:");

    const SolverRun fake = make_run("sat.smt2", {"x"});
    CHECK(read_answer(fake, sat_output, 0).model.at("x") == "3");
    REQUIRE_THROWS_WITH(read_answer(fake, sat_output, 1), ContainsSubstring("solver answered exit status 1"));
}

TEST_CASE("solver: death by a signal throws", "[solver]")
{
    SolverRun run = make_run("sat.smt2", {"x"});
    run.z3 = cases + "killed.sh";
    require_refused(run, "signal 9 (Killed)");
}

TEST_CASE("solver: missing z3 binary throws", "[solver]")
{
    SolverRun run = make_run("sat.smt2", {"x"});
    run.z3 = cases + "nokit-z3";
    require_refused(run, "nothing (no executable z3 at");
    run.z3 = cases + "sat.smt2";
    require_refused(run, "nothing (no executable z3 at");
}

TEST_CASE("solver runs: the first run in list order decides, even when a later one ends first", "[solver]")
{
    Scratch scratch("runs_order");
    SolverRun slow = make_run("sat.smt2", {"x"});
    slow.z3 = fake_z3(scratch, "slow", "sleep 1\n");
    const SolverRun fast = make_run("unsat.smt2", {"x"});
    const std::vector<SolverOutcome> outcomes = run_solvers({slow, fast}, 2);
    REQUIRE(outcomes.size() == 2);
    REQUIRE(outcomes[0].answer);
    CHECK(outcomes[0].answer->sat);
    CHECK_FALSE(outcomes[0].canceled);
    REQUIRE(outcomes[1].answer);
    CHECK_FALSE(outcomes[1].answer->sat);
}

TEST_CASE("solver runs: once an earlier run decided, a later run is stopped or never started", "[solver]")
{
    Scratch scratch("runs_cancel");
    const SolverRun undecided = make_run("rlimit.smt2", {"x", "y", "z"});
    const SolverRun decided = make_run("sat.smt2", {"x"});
    SolverRun later = make_run("sat.smt2", {"x"});
    later.z3 = sleeper(scratch);

    // all three at once: the sleeper is stopped
    const std::vector<SolverOutcome> outcomes = run_solvers({undecided, decided, later}, 3);
    REQUIRE(outcomes.size() == 3);
    REQUIRE(outcomes[0].error);
    CHECK(outcomes[0].error->answer() == "unknown (canceled)");
    REQUIRE(outcomes[1].answer);
    CHECK(outcomes[1].answer->sat);
    CHECK(outcomes[2].started);
    CHECK(outcomes[2].canceled);
    CHECK_FALSE(outcomes[2].answer);
    CHECK_FALSE(outcomes[2].error);
    std::ifstream pid_file(scratch.file("sleeper.pid"));
    pid_t pid = 0;
    REQUIRE(pid_file >> pid);
    CHECK(kill(pid, 0) != 0);
    CHECK(errno == ESRCH);

    // one at a time: the sleeper never starts
    std::filesystem::remove(scratch.file("sleeper.pid"));
    const std::vector<SolverOutcome> one = run_solvers({undecided, decided, later}, 1);
    CHECK(one[0].error);
    CHECK(one[1].answer);
    CHECK_FALSE(one[2].started);
    CHECK(one[2].canceled);
    CHECK_FALSE(std::filesystem::exists(scratch.file("sleeper.pid")));
}

TEST_CASE("solver runs: every failure is kept, and none decided stops nothing", "[solver]")
{
    SolverRun missing = make_run("sat.smt2", {"x"});
    missing.z3 = cases + "nokit-z3";
    const SolverRun undecided = make_run("rlimit.smt2", {"x", "y", "z"});
    const SolverRun decided = make_run("sat.smt2", {"x"});

    const std::vector<SolverOutcome> outcomes = run_solvers({missing, undecided, decided}, 2);
    REQUIRE(outcomes[0].error);
    CHECK_THAT(outcomes[0].error->what(), ContainsSubstring("solver answered nothing (no executable z3 at"));
    REQUIRE(outcomes[1].error);
    CHECK(outcomes[1].error->answer() == "unknown (canceled)");
    REQUIRE(outcomes[2].answer);

    const std::vector<SolverOutcome> none = run_solvers({undecided, missing}, 2);
    CHECK(none[0].error);
    CHECK(none[1].error);
    CHECK_FALSE(none[0].canceled);
    CHECK_FALSE(none[1].canceled);

    CHECK(run_solvers({}, 1).empty());
    CHECK_THROWS(run_solvers({decided}, 0));
}
