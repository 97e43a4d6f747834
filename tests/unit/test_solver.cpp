// ---------------------------------------------------------------------------
// test_solver.cpp : unit tests of the z3 runner and its answer table
// ---------------------------------------------------------------------------
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdlib>
#include <unistd.h>

#include "gen_helpers.h"
#include "solver.h"

using namespace jutick;
using namespace jutick_test;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string cases = JUTICK_ROOT "/tests/cases/solver/";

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
