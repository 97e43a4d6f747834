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

// the placement problem with `extra` assertions, solved
SolverAnswer solve_placement(const Subckt& cell, int columns, const Rules& rules, const std::string& folder,
                             const std::string& extra = "", int splits = -1) {
    Problem problem = placement_problem(cell, columns, rules, {}, splits);
    problem.text.insert(problem.text.find("(check-sat)"), extra + "\n");
    Scratch scratch(folder);
    std::string path = scratch.file("place.smt2");
    std::ofstream(path) << problem.text;
    return run_solver(SolverRun{cell.name, path, pinned_z3(), problem.symbols});
}

bool placement_sat(const Subckt& cell, int columns, const Rules& rules, const std::string& extra,
                   const std::string& folder) {
    return solve_placement(cell, columns, rules, folder, extra).sat;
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

TEST_CASE("placement: an NMOS and a PMOS with different gates share a split column", "[place]") {
    Rules rules = rule_file();
    Subckt cell = case_cell("split_gates.sp", "SPLIT_GATES", rules);
    SolverAnswer answer = solve_placement(cell, 1, rules, "split1");
    REQUIRE(answer.sat);
    Placement placement = read_placement(cell, 1, answer);
    CHECK(placement.column == std::vector<int>{0, 0});
}

TEST_CASE("placement: the latch's inverter pairs and stack nodes are found, its clock pairs are not", "[place]") {
    Rules rules = rule_file();
    Subckt latch = case_cell("latch.sp", "STDFF_ML", rules);
    // QM's and net21's NMOS and PMOS gates share no signal diffusion; net49 has two of each
    CHECK(paired_gates(latch) == std::vector<std::string>{"CP", "net013", "D"});
    const std::vector<std::pair<size_t, size_t>> stacks{{2, 3}, {5, 6}, {9, 10}, {12, 13}};
    CHECK(stack_pairs(latch) == stacks);   // net45, net47, net46, net48
}

TEST_CASE("placement: a gate pair on one signal diffusion shares a column", "[place]") {
    Rules rules = rule_file();
    // STDFF_ML at nine columns: D drives XMM0 and XMM2, both on net013;
    // QM drives XMM9 and XMM7, on no common net
    Subckt cell = case_cell("latch.sp", "STDFF_ML", rules);
    CHECK(placement_sat(cell, 9, rules, "(assert p_6_3)\n(assert p_12_3)", "pair_together"));
    CHECK_FALSE(placement_sat(cell, 9, rules, "(assert p_6_3)\n(assert p_12_4)", "pair_apart"));
    CHECK(placement_sat(cell, 9, rules, "(assert p_2_4)\n(assert p_10_3)", "unpaired_apart"));
}

TEST_CASE("placement: the inner node of a series stack is shared by its two devices", "[place]") {
    Rules rules = rule_file();
    // n1 joins XN1 and XN2 only; Y, XN1's drain, ends the row
    Subckt cell = case_cell("gates.sp", "CLK_INV", rules);
    CHECK(placement_sat(cell, 3, rules, "(assert p_1_0)\n(assert p_0_1)", "stack_beside"));
    CHECK_FALSE(placement_sat(cell, 3, rules, "(assert p_1_0)\n(assert p_0_2)", "stack_apart"));
}

TEST_CASE("placement: no device of a partition lies right of one of the next", "[place]") {
    Rules rules = rule_file();
    Subckt cell = case_cell("latch.sp", "STDFF_ML", rules);
    cell.partitions = {{1, 8}, {5, 6, 12, 13}};   // the CP inverter, then the input stage
    SolverAnswer answer = solve_placement(cell, 9, rules, "partitions");
    REQUIRE(answer.sat);
    Placement placement = read_placement(cell, 9, answer);
    for (size_t a : cell.partitions[0])
        for (size_t b : cell.partitions[1])
            CHECK(placement.column[a] <= placement.column[b]);
    // XMM3 of the input stage left of XMM20 of the CP inverter
    CHECK_FALSE(placement_sat(cell, 9, rules, "(assert p_5_2)\n(assert p_1_3)", "partitions_crossed"));
    CHECK(placement_sat(cell, 9, rules, "(assert p_5_3)\n(assert p_1_2)", "partitions_kept"));
}

TEST_CASE("placement: no row starts with an empty column", "[place]") {
    Rules rules = rule_file();
    Subckt cell = case_cell("nand2.sp", "NAND2", rules);
    CHECK(placement_sat(cell, 3, rules, "(assert (not p_0_0))", "one_first"));
    CHECK_FALSE(placement_sat(cell, 3, rules, "(assert (not p_0_0))\n(assert (not p_1_0))", "none_first"));
}

TEST_CASE("placement: without a wall the first device stays in the left half", "[place]") {
    Rules rules = rule_file();
    Subckt cell = case_cell("branches.sp", "BRANCH", rules);
    REQUIRE(wall_nets(cell).empty());
    CHECK(placement_sat(cell, 4, rules, "(assert p_0_1)", "left_half"));
    CHECK_FALSE(placement_sat(cell, 4, rules, "(assert p_0_2)", "right_half"));
}

TEST_CASE("placement: the density bound admits its own count and refuses one net past it", "[place]") {
    Subckt nand2 = case_cell("nand2.sp", "NAND2", rule_file());

    // VSS | B | n1 | A | Y over Y | B | VDD | A | Y: only Y crosses contact column 1
    Placement placement;
    placement.columns = 2;
    placement.column = {1, 0, 1, 0};
    placement.flip = {false, false, false, true};
    REQUIRE(channel_density(nand2, placement) == std::vector<int>{1});
    std::string fixed;
    for (size_t i = 0; i < placement.column.size(); ++i)
        fixed += "(assert p_" + std::to_string(i) + "_" + std::to_string(placement.column[i]) + ")\n(assert " +
                 (placement.flip[i] ? "" : "(not ") + "flip_" + std::to_string(i) + (placement.flip[i] ? "" : ")") +
                 ")\n";

    for (long density : {1L, 0L}) {
        Scratch scratch("density" + std::to_string(density));
        Rules rules = rules_with(scratch, "channel_density  = ", std::to_string(density));
        CHECK(placement_sat(nand2, 2, rules, fixed, "density_solve" + std::to_string(density)) == (density == 1));
    }
}

TEST_CASE("placement: the density count takes each net's span in both orders", "[place]") {
    Rules rules = rule_file();
    Subckt nand2 = case_cell("nand2.sp", "NAND2", rules);
    Placement placement;
    placement.columns = 2;
    placement.column = {1, 0, 1, 0};
    placement.flip = {false, false, false, true};
    Placement swapped = placement;   // A and B exchanged in the PMOS row: A then B cross
    swapped.column = {1, 0, 0, 1};
    swapped.flip = {false, false, true, false};
    CHECK(channel_density(nand2, placement) == std::vector<int>{1});
    CHECK(channel_density(nand2, swapped) == std::vector<int>{3});
}

TEST_CASE("placement: a wall net is the rightmost diffusion of both rows", "[place]") {
    Rules rules = rule_file();
    Subckt cell = case_cell("stdff.sp", "STDFF", rules);
    REQUIRE(wall_nets(cell) == std::vector<std::string>{"Q"});
    SolverAnswer answer = solve_placement(cell, 16, rules, "stdff16");
    REQUIRE(answer.sat);
    Placement placement = read_placement(cell, 16, answer);
    for (bool pmos : {false, true}) {
        int rightmost = -1, q_column = -1;
        for (size_t i = 0; i < cell.devices.size(); ++i) {
            const Device& device = cell.devices[i];
            if (device.pmos != pmos)
                continue;
            rightmost = std::max(rightmost, placement.column[i]);
            const std::string& right = placement.flip[i] ? device.source : device.drain;
            if (right == "Q")
                q_column = placement.column[i];
        }
        CHECK(q_column == rightmost);
    }
}

TEST_CASE("placement: no placement of the scaled STDFF puts a device right of Q", "[place]") {
    Rules rules = rule_file();
    Subckt cell = case_cell("stdff.sp", "STDFF", rules);
    const int columns = 13;
    for (const char* q_device : {"XMM28", "XMM29"}) {
        size_t q = 0;
        while (cell.devices[q].name != q_device)
            ++q;

        // Q on the left of its device, or a device of its row right of it
        std::string escape = "(assert (or flip_" + std::to_string(q);
        for (int k = 0; k < columns; ++k)
            for (size_t j = 0; j < cell.devices.size(); ++j)
                if (j != q && cell.devices[j].pmos == cell.devices[q].pmos)
                    escape += " (and p_" + std::to_string(q) + "_" + std::to_string(k) + " (not a_" +
                              std::to_string(j) + "_" + std::to_string(k) + "))";
        escape += "))";
        INFO(q_device);
        CHECK_FALSE(placement_sat(cell, columns, rules, escape, std::string("escape_") + q_device));
    }
}

TEST_CASE("placement: the scaled STDFF with Q forced mid-row has no placement", "[place]") {
    Rules rules = rule_file();
    Subckt cell = case_cell("stdff.sp", "STDFF", rules);
    size_t mm28 = 0;
    while (cell.devices[mm28].name != "XMM28")
        ++mm28;
    CHECK_FALSE(placement_sat(cell, 16, rules, "(assert p_" + std::to_string(mm28) + "_7)", "stdff_mid"));
}

TEST_CASE("placement: an excluded placement and its mirror image are not found again", "[place]") {
    Rules rules = rule_file();
    Subckt cell = case_cell("latch.sp", "STDFF_ML", rules);
    const int columns = 9;
    SolverAnswer first = solve_placement(cell, columns, rules, "exclude1");
    REQUIRE(first.sat);
    Placement excluded = read_placement(cell, columns, first);
    Placement mirror = excluded;
    for (size_t i = 0; i < mirror.column.size(); ++i) {
        mirror.column[i] = columns - 1 - mirror.column[i];
        mirror.flip[i] = !mirror.flip[i];
    }

    Problem problem = placement_problem(cell, columns, rules, {excluded});
    Scratch scratch("exclude2");
    std::string path = scratch.file("place.smt2");
    std::ofstream(path) << problem.text;
    SolverAnswer second = run_solver(SolverRun{cell.name, path, pinned_z3(), problem.symbols});
    REQUIRE(second.sat);
    Placement next = read_placement(cell, columns, second);
    CHECK_FALSE(next == excluded);
    CHECK_FALSE(next == mirror);
}

TEST_CASE("placement: the problem sets the rule file's resource limit and its first seed", "[place]") {
    Rules rules = rule_file();
    Problem problem = placement_problem(case_cell("nand2.sp", "NAND2", rules), 2, rules);
    CHECK_THAT(problem.text, ContainsSubstring("(set-option :rlimit " + std::to_string(rules.integer("solver.rlimit")) + ")"));
    const std::string seed = std::to_string(rules.numbers().solver.seeds.front());
    CHECK_THAT(problem.text, ContainsSubstring("(set-option :smt.random_seed " + seed + ")"));
    CHECK_THAT(problem.text, ContainsSubstring("(set-option :sat.random_seed " + seed + ")"));
    CHECK_THAT(problem.text, ContainsSubstring("(check-sat)\n(get-info :reason-unknown)"));
}

// ---- split columns ---------------------------------------------------------------

TEST_CASE("split columns: the gate nets force one for each pair of surplus gates", "[place]") {
    Rules rules = rule_file();
    CHECK(forced_splits(case_cell("gates.sp", "NAND3", rules)) == 0);
    CHECK(forced_splits(case_cell("gates.sp", "AOI21", rules)) == 0);
    CHECK(forced_splits(case_cell("gates.sp", "CLK_INV", rules)) == 1);
    CHECK(forced_splits(case_cell("gates.sp", "TGATE", rules)) == 1);
    CHECK(forced_splits(case_cell("split_gates.sp", "CROSSED", rules)) == 0);
    // two surplus gates in one row and one in the other, in both orders
    CHECK(forced_splits(case_cell("split_gates.sp", "SURPLUS_N", rules)) == 1);
    CHECK(forced_splits(case_cell("split_gates.sp", "SURPLUS_P", rules)) == 1);
    // the latch's clock nets net49 and net21 drive as many NMOS as PMOS gates
    CHECK(forced_splits(case_cell("latch.sp", "STDFF_ML", rules)) == 0);
}

TEST_CASE("split columns: the most a width can hold is its smaller row or its columns", "[place]") {
    Rules rules = rule_file();
    Subckt surplus = case_cell("split_gates.sp", "SURPLUS_N", rules);
    CHECK(split_limit(surplus, 3) == 1);
    CHECK(split_limit(case_cell("split_gates.sp", "SURPLUS_P", rules), 3) == 1);
    Subckt nand = case_cell("gates.sp", "NAND3", rules);
    CHECK(split_limit(nand, 2) == 2);
    CHECK(split_limit(nand, 4) == 3);
}

TEST_CASE("split columns: a NAND3 at 3 columns gets none, and a split asked for is refused", "[place]") {
    Rules rules = rule_file();
    Subckt cell = case_cell("gates.sp", "NAND3", rules);
    SolverAnswer answer = solve_placement(cell, 3, rules, "nand3_natural", "", forced_splits(cell));
    REQUIRE(answer.sat);
    CHECK(split_columns(cell, read_placement(cell, 3, answer)) == 0);
    // XN3 (gate C) under XP2 (gate B) at the left-hand end, as Y is a wall on the right: refused
    // with the bound, found without it
    const std::string crossed = "(assert (and p_2_0 p_4_0))";
    CHECK_FALSE(solve_placement(cell, 3, rules, "nand3_bound", crossed, 0).sat);
    CHECK(solve_placement(cell, 3, rules, "nand3_free", crossed).sat);
}

TEST_CASE("split columns: a clocked inverter still gets its forced split, and not one fewer", "[place]") {
    Rules rules = rule_file();
    Subckt cell = case_cell("gates.sp", "CLK_INV", rules);
    REQUIRE(forced_splits(cell) == 1);
    SolverAnswer answer = solve_placement(cell, 2, rules, "clocked_forced", "", 1);
    REQUIRE(answer.sat);
    CHECK(split_columns(cell, read_placement(cell, 2, answer)) == 1);
    CHECK_FALSE(solve_placement(cell, 2, rules, "clocked_fewer", "", 0).sat);
}

TEST_CASE("split columns: a bound at the limit writes no clause", "[place]") {
    Rules rules = rule_file();
    Subckt cell = case_cell("split_gates.sp", "CROSSED", rules);
    CHECK_THAT(placement_problem(cell, 2, rules, {}, 1).text, ContainsSubstring("(_ at-most 1) s_0 s_1"));
    CHECK_THAT(placement_problem(cell, 2, rules, {}, 2).text, !ContainsSubstring("s_0"));
    CHECK_THAT(placement_problem(cell, 2, rules, {}, -1).text, !ContainsSubstring("s_0"));
}

// ---- width search -------------------------------------------------------------

TEST_CASE("width search: each placement unsat raises the split bound at the same width", "[place][build]") {
    Rules rules = rule_file();
    Subckt cell = case_cell("split_gates.sp", "CROSSED", rules);
    Scratch scratch("crossed");
    BuiltCell built = search_cell(cell, rules, pinned_z3(), scratch.path());
    REQUIRE(built.attempts.size() >= 3);
    for (int k = 0; k < 3; ++k) {
        INFO("call " << k);
        CHECK(built.attempts[k].stage == "placement");
        CHECK(built.attempts[k].columns == 2);
        CHECK(built.attempts[k].placement == k + 1);
        CHECK(built.attempts[k].splits == k);
        CHECK(built.attempts[k].sat == (k == 2));
    }
}

TEST_CASE("width search: starts at the bound and steps up on unsat", "[place][build]") {
    Rules rules = rule_file();
    Subckt cell = case_cell("branches.sp", "WALL_MID", rules);
    Scratch scratch("search");
    BuiltCell built = search_cell(cell, rules, pinned_z3(), scratch.path());
    REQUIRE(built.bound == 2);
    REQUIRE(built.attempts.size() >= 2);
    CHECK(built.attempts[0].stage == "placement");
    CHECK(built.attempts[0].columns == 2);
    CHECK_FALSE(built.attempts[0].sat);
    CHECK(built.attempts[1].columns == 3);
    CHECK(built.columns >= 3);
}

TEST_CASE("width search: a routing unsat is followed by a new placement at the same width", "[place][build]") {
    Rules rules = rule_file();
    Subckt cell = case_cell("inverter_pair.sp", "INV_PAIR", rules);
    Scratch scratch("replace");
    BuiltCell built = search_cell(cell, rules, pinned_z3(), scratch.path());
    REQUIRE(built.attempts.size() >= 3);
    CHECK(built.attempts[0].stage == "placement");
    CHECK(built.attempts[0].sat);
    CHECK(built.attempts[1].stage == "routing");
    CHECK_FALSE(built.attempts[1].sat);
    CHECK(built.attempts[2].stage == "placement");
    CHECK(built.attempts[2].columns == built.attempts[1].columns);
    CHECK(built.attempts[2].placement == 2);
    CHECK(built.attempts[0].splits == 0);
    CHECK(built.attempts[2].splits == 1);
}

TEST_CASE("open search: an unknown answer stops the search instead of stepping", "[place][build]") {
    Scratch scratch("unknown");
    std::string folder = scratch.path();
    Rules rules = rules_with(scratch, "search_rlimit    = ", "1");
    Subckt cell = case_cell("nand2.sp", "NAND2", rules);
    REQUIRE_THROWS_WITH(search_cell(cell, rules, pinned_z3(), folder),
                        ContainsSubstring("NAND2: " + folder + "/place-2-1.smt2: solver answered unknown"));
}
