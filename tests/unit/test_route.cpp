// ---------------------------------------------------------------------------
// test_route.cpp : exclusion clauses of the routing problem
// ---------------------------------------------------------------------------
#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <set>

#include "frame.h"
#include "gen_helpers.h"
#include "geometry.h"
#include "place.h"
#include "route.h"
#include "solver.h"

using namespace jutick;
using namespace jutick_test;

namespace {

// INV_PAIR in two gate columns: Y | A | VSS, VDD | B | Z, the outputs
// outside. Routing columns 0 to 4.
Placement pair_placement() {
    Placement placement;
    placement.columns = 2;
    placement.column = {0, 0, 1, 1};
    placement.flip = {true, true, false, false};
    return placement;
}

// SPLIT_GATES in two gate columns: NMOS (gate X) in the first, PMOS
// (gate Y) in the second. Nets X 0, Y 1, A 2, B 3, VDD 4, VSS 5.
Placement split_placement() {
    Placement placement;
    placement.columns = 2;
    placement.column = {0, 1};
    placement.flip = {false, false};
    return placement;
}

// JU_INV_X1 as placed by its own build: VSS, VDD | A | Y. Nets A 0, Y 1.
Placement inverter_placement() {
    Placement placement;
    placement.columns = 1;
    placement.column = {0, 0};
    placement.flip = {false, false};
    return placement;
}

struct Case {
    Rules rules = rule_file();
    Subckt cell;
    Frame frame;
    RoutingProblem problem;

    Case(const std::string& path, const std::string& name, const Placement& placement)
        : cell(read_subckt(root + "/" + path, name, rules)),
          frame(make_frame(cell, placement, rules)),
          problem(routing_problem(cell, frame, rules)) {}

    // the routing problem with `extra` assertions, solved
    SolverAnswer solve(const std::string& folder, const std::string& extra) const {
        std::string text = problem.problem.text;
        text.insert(text.find("(check-sat)"), extra + "\n");
        Scratch scratch(folder);
        std::string path = scratch.file("route.smt2");
        std::ofstream(path) << text;
        return run_solver(SolverRun{cell.name, path, pinned_z3(), problem.problem.symbols});
    }
};

}  // namespace

TEST_CASE("routing: the cases route without extra clauses", "[route]") {
    Case split("tests/cases/gen/split_gates.sp", "SPLIT_GATES", split_placement());
    CHECK(split.solve("split_free", "").sat);
    Case inverter("cells/JU_INV_X1/JU_INV_X1.sp", "JU_INV_X1", inverter_placement());
    CHECK(inverter.solve("inverter_free", "").sat);
}

TEST_CASE("routing: a gate contact on the gate column beside the output strap is refused", "[route]") {
    Case inverter("cells/JU_INV_X1/JU_INV_X1.sp", "JU_INV_X1", inverter_placement());
    CHECK_FALSE(inverter.solve("gate_column_pad", "(assert c_1_0)").sat);
    CHECK(inverter.solve("source_column_pad", "(assert c_0_0)").sat);
}

TEST_CASE("routing: a gate boxed in by a neighbour's output column finds no contact", "[route]") {
    Case pair("tests/cases/gen/inverter_pair.sp", "INV_PAIR", pair_placement());
    CHECK_FALSE(pair.solve("boxed_in", "").sat);
}

TEST_CASE("routing: Metal1 of two nets on neighbouring columns may not overlap in y", "[route]") {
    Case split("tests/cases/gen/split_gates.sp", "SPLIT_GATES", split_placement());
    CHECK_FALSE(split.solve("m1_side", "(assert (= om_1_4 0))\n(assert (= om_2_4 1))").sat);
    CHECK_FALSE(split.solve("m1_end", "(assert emh_1_4)\n(assert (= om_1_4 0))\n(assert (= om_3_4 1))").sat);
    CHECK(split.solve("m1_apart", "(assert (= om_1_4 0))\n(assert (= om_3_4 1))").sat);
}

TEST_CASE("routing: a gate pad blocks the gates of other nets beside it", "[route]") {
    Case split("tests/cases/gen/split_gates.sp", "SPLIT_GATES", split_placement());
    CHECK_FALSE(split.solve("pad_other_gate", "(assert c_2_0)\n(assert (= op_2_0 1))").sat);
    CHECK(split.solve("pad_own_gate", "(assert c_2_0)\n(assert (= op_2_0 0))").sat);
}

TEST_CASE("routing: gate contacts in neighbouring columns of one row keep Cnt.b", "[route]") {
    Case split("tests/cases/gen/split_gates.sp", "SPLIT_GATES", split_placement());
    CHECK_FALSE(split.solve("cont_side", "(assert c_1_0)\n(assert c_2_0)").sat);
    CHECK(split.solve("cont_diagonal", "(assert c_1_0)\n(assert c_2_1)").sat);
}

TEST_CASE("routing: a Via1 landing keeps other nets' Metal1 away", "[route]") {
    Case split("tests/cases/gen/split_gates.sp", "SPLIT_GATES", split_placement());
    REQUIRE(split.frame.landing_x.at(1) == 720);
    REQUIRE(split.frame.x.at(1) == 705);
    CHECK_FALSE(split.solve("landing_near", "(assert l_0_1_4_1)\n(assert (= om_2_4 1))").sat);
    CHECK(split.solve("landing_far", "(assert l_0_1_4_1)\n(assert (= om_3_4 1))").sat);
}

TEST_CASE("routing: both gate-contact rows hold pads of two nets in one column", "[route]") {
    Case split("tests/cases/gen/split_gates.sp", "SPLIT_GATES", split_placement());
    SolverAnswer answer = split.solve("two_rows", "(assert c_2_0)\n(assert c_2_1)\n(assert (= op_2_0 0))\n(assert (= op_2_1 1))");
    REQUIRE(answer.sat);

    // the two pads are drawn exactly Gat.b apart
    Routing routing = read_routing(split.cell, split.frame, split.problem, answer);
    CellLayout layout = draw_cell(split.cell, split.frame, routing, split.rules);
    Coord lower_top = -1, upper_bottom = -1;
    const Coord pad = split.rules.nm("template.gate_pad");
    for (const Shape& shape : layout.shapes) {
        if (shape.layer != "GatPoly" || shape.rect.width() != pad || shape.rect.x0 != split.frame.x[2] - pad / 2)
            continue;
        if (shape.net == "X")
            lower_top = shape.rect.y1;
        if (shape.net == "Y")
            upper_bottom = shape.rect.y0;
    }
    REQUIRE(lower_top > 0);
    REQUIRE(upper_bottom > 0);
    CHECK(upper_bottom - lower_top == split.rules.nm("Gat.b"));
}

// ---- split columns, stubs and least area -------------------------------------------

namespace {

// SPLIT_GATES in one split column: A | X over Y | B. Nets X 0, Y 1, A 2, B 3.
Placement one_split_column() {
    Placement placement;
    placement.columns = 1;
    placement.column = {0, 0};
    placement.flip = {true, true};
    return placement;
}

}  // namespace

TEST_CASE("routing: a split column routes, and never joins its two gates", "[route]") {
    Case split("tests/cases/gen/split_gates.sp", "SPLIT_GATES", one_split_column());
    CHECK(split.solve("split_free", "").sat);
    CHECK_FALSE(split.solve("split_joined", "(assert epv_1)").sat);
}

TEST_CASE("routing: a gate-only pin's pad and near landing alone are below M1.d", "[route]") {
    Case split("tests/cases/gen/split_gates.sp", "SPLIT_GATES", split_placement());
    REQUIRE(split.frame.landing_x.at(1) - split.frame.x.at(1) == 15);
    const std::string alone = "(assert c_1_0)\n(assert l_0_1_3_1)\n(assert (not emh_0_3))\n(assert (not emh_1_3))\n";
    CHECK_FALSE(split.solve("pad_alone", alone + "(assert (not emv_1_2))\n(assert (not emv_1_3))").sat);
    CHECK(split.solve("pad_stub", alone + "(assert emv_1_3)").sat);
}

TEST_CASE("routing: a stub ends only a net on gates alone", "[route]") {
    Case split("tests/cases/gen/split_gates.sp", "SPLIT_GATES", split_placement());

    // A is the NMOS drain at routing column 2; a one-node stub beside it is refused
    const std::string stub = "(assert (= om_3_1 2))\n(assert (not emh_3_1))\n(assert (not emv_3_0))\n(assert (not emv_3_1))\n";
    CHECK_FALSE(split.solve("drain_stub", stub + "(assert emh_2_1)").sat);
}

TEST_CASE("pair table: every near pair of candidates that may both be drawn has a clause", "[route]") {
    struct Frame_case {
        const char* file;
        const char* cell;
        Placement placement;
    };
    Placement tgate;
    tgate.columns = 2;
    tgate.column = {0, 0};
    tgate.flip = {true, true};
    Placement clocked;
    clocked.columns = 2;
    clocked.column = {1, 0, 1, 0};
    clocked.flip = {false, false, false, false};
    const Frame_case cases[] = {{"cells/JU_INV_X1/JU_INV_X1.sp", "JU_INV_X1", inverter_placement()},
                                {"tests/cases/gen/gates.sp", "CLK_INV", clocked},
                                {"tests/cases/gen/gates.sp", "TGATE", tgate}};
    for (const Frame_case& frame_case : cases) {
        Case routed(frame_case.file, frame_case.cell, frame_case.placement);
        const auto& candidates = routed.problem.candidates;
        std::set<std::pair<size_t, size_t>> table;
        for (const SpacingPair& pair : routed.problem.pairs)
            table.insert({pair.first, pair.second});

        size_t conflicts = 0, missing = 0;
        for (size_t i = 0; i < candidates.size(); ++i)
            for (size_t k = i + 1; k < candidates.size(); ++k) {
                const Candidate& a = candidates[i];
                const Candidate& b = candidates[k];
                if (a.layer != b.layer || (a.active == "true" && b.active == "true"))
                    continue;
                const char* rule = a.layer == "Metal1" ? "M1.b" : a.layer == "GatPoly" ? "Gat.b" : "Cnt.b";
                double space = routed.rules.nm(rule);
                double dx = std::max({0.0, double(a.rect.x0 - b.rect.x1), double(b.rect.x0 - a.rect.x1)});
                double dy = std::max({0.0, double(a.rect.y0 - b.rect.y1), double(b.rect.y0 - a.rect.y1)});
                if (std::hypot(dx, dy) >= space)
                    continue;
                ++conflicts;
                missing += !table.count({i, k});
            }
        // the reported sizes, against a count by layer
        std::map<std::string, size_t> per_layer;
        for (const Candidate& candidate : candidates)
            per_layer[candidate.layer]++;
        size_t all_pairs = 0;
        for (const auto& [layer, count] : per_layer)
            all_pairs += count * (count - 1) / 2;

        INFO(frame_case.cell);
        CHECK(conflicts > 0);
        CHECK(missing == 0);
        CHECK(routed.problem.size.all_pairs == all_pairs);
        CHECK(routed.problem.size.near_pairs == routed.problem.pairs.size());
        CHECK(routed.problem.size.near_pairs < all_pairs);
    }
}
