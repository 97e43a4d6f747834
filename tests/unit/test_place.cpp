// ---------------------------------------------------------------------------
// test_place.cpp : placement problem, column bound and width search
// ---------------------------------------------------------------------------
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <filesystem>
#include <fstream>

#include "build.h"
#include "gen_helpers.h"
#include "place.h"
#include "solver.h"

using namespace jutick;
using namespace jutick_test;
using Catch::Matchers::ContainsSubstring;

// ---- column bound ---------------------------------------------------------

TEST_CASE("column bound: one trail per row needs no break", "[place]") {
    Rules rules = rule_file();
    CHECK(diffusion_bound(case_cell("inverter_pair.sp", "INV_PAIR", rules)) == 2);
    CHECK(diffusion_bound(case_cell("nand2.sp", "NAND2", rules)) == 2);
}

TEST_CASE("column bound: each pair of odd nets beyond the first costs a column", "[place]") {
    Rules rules = rule_file();
    CHECK(diffusion_bound(case_cell("branches.sp", "BRANCH", rules)) == 4);
    CHECK(diffusion_bound(case_cell("branches.sp", "APART", rules)) == 3);
}

TEST_CASE("column bound: the wider row sets the bound in either row", "[place]") {
    Rules rules = rule_file();
    CHECK(diffusion_bound(case_cell("branches.sp", "BRANCH", rules)) == 4);
    CHECK(diffusion_bound(case_cell("branches.sp", "MIRROR", rules)) == 4);
}

// ---- placement problem ------------------------------------------------------

namespace {

SolverAnswer solve_placement(const Subckt& cell, int columns, const Rules& rules, const std::string& folder) {
    Problem problem = placement_problem(cell, columns, rules);
    Scratch scratch(folder);
    std::string path = scratch.file("place.smt2");
    std::ofstream(path) << problem.text;
    return run_solver(SolverRun{cell.name, path, pinned_z3(), problem.symbols});
}

}  // namespace

TEST_CASE("placement: neighbours in a row share the net they touch", "[place]") {
    Rules rules = rule_file();
    Subckt cell = case_cell("nand2.sp", "NAND2", rules);
    SolverAnswer answer = solve_placement(cell, 2, rules, "nand2");
    REQUIRE(answer.sat);
    Placement placement = read_placement(cell, 2, answer);
    for (size_t i = 0; i < cell.devices.size(); ++i)
        for (size_t j = 0; j < cell.devices.size(); ++j) {
            if (cell.devices[i].pmos != cell.devices[j].pmos || placement.column[j] != placement.column[i] + 1)
                continue;
            const std::string& right = placement.flip[i] ? cell.devices[i].source : cell.devices[i].drain;
            const std::string& left = placement.flip[j] ? cell.devices[j].drain : cell.devices[j].source;
            CHECK(right == left);
        }
}

TEST_CASE("placement: a shared column needs a shared gate", "[place]") {
    Rules rules = rule_file();
    Subckt cell = case_cell("split_gates.sp", "SPLIT_GATES", rules);
    CHECK_FALSE(solve_placement(cell, 1, rules, "split1").sat);
    CHECK(solve_placement(cell, 2, rules, "split2").sat);
}

TEST_CASE("placement: the problem sets the rule file's resource limit and seeds", "[place]") {
    Rules rules = rule_file();
    Problem problem = placement_problem(case_cell("nand2.sp", "NAND2", rules), 2, rules);
    CHECK_THAT(problem.text, ContainsSubstring("(set-option :rlimit " + std::to_string(rules.integer("solver.rlimit")) + ")"));
    CHECK_THAT(problem.text, ContainsSubstring("(set-option :smt.random_seed " + std::to_string(rules.integer("solver.seed")) + ")"));
    CHECK_THAT(problem.text, ContainsSubstring("(check-sat)\n(get-info :reason-unknown)"));
}

// ---- width search -------------------------------------------------------------

TEST_CASE("width search: starts at the bound and steps up on unsat", "[place][build]") {
    Rules rules = rule_file();
    Subckt cell = case_cell("split_gates.sp", "SPLIT_GATES", rules);
    Scratch scratch("search");
    BuiltCell built = build_cell(cell, CellClass::Core, rules, pinned_z3(), scratch.path());
    REQUIRE(built.bound == 1);
    REQUIRE(built.attempts.size() >= 2);
    CHECK(built.attempts[0].stage == "placement");
    CHECK(built.attempts[0].columns == 1);
    CHECK_FALSE(built.attempts[0].sat);
    CHECK(built.attempts[1].columns == 2);
    CHECK(built.columns >= 2);
}

TEST_CASE("width search: an unknown answer stops the build instead of stepping", "[place][build]") {
    Scratch scratch("unknown");
    std::string folder = scratch.path();
    std::string text;
    {
        std::ifstream in(root + "/rules/jutick.toml");
        text.assign(std::istreambuf_iterator<char>(in), {});
    }
    auto at = text.find("rlimit         = ");
    REQUIRE(at != std::string::npos);
    text.replace(at, text.find('\n', at) - at, "rlimit         = 1");
    std::ofstream(folder + "/tight.toml") << text;
    Rules rules = Rules::load(folder + "/tight.toml");
    Subckt cell = case_cell("nand2.sp", "NAND2", rules);
    REQUIRE_THROWS_WITH(build_cell(cell, CellClass::Core, rules, pinned_z3(), folder),
                        ContainsSubstring("NAND2: " + folder + "/place-2.smt2: solver answered unknown"));
}
