// ---------------------------------------------------------------------------
// test_route.cpp : exclusion clauses of the routing problem
// ---------------------------------------------------------------------------
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <set>

#include "check.h"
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
    return Placement{2, {0, 0, 1, 1}, {true, true, false, false}};
}

// SPLIT_GATES in two gate columns: NMOS (gate X) in the first, PMOS
// (gate Y) in the second.
Placement split_placement() {
    return Placement{2, {0, 1}, {false, false}};
}

// JU_INV_X1 as placed by its own build: VSS, VDD | A | Y.
Placement inverter_placement() {
    return Placement{1, {0, 0}, {false, false}};
}

// BAND_EDGE in three gate columns: MA (0.19 um, Z | G1 | X) alone at the
// gap edge, MB (0.49 um, VSS | G2 | Y) at the rail edge two columns on,
// MP (VDD | G2 | Y) above MB. Routing columns 0 to 6.
Placement band_placement() {
    return Placement{3, {0, 2, 2}, {false, false, false}};
}

// CLK_INV in two gate columns, the supply devices in the first
Placement clocked_placement() { return Placement{2, {1, 0, 1, 0}, {false, false, false, false}}; }

struct Case {
    Rules rules = rule_file();
    Subckt cell;
    Frame frame;
    RoutingProblem problem;

    Case(const std::string& path, const std::string& name, const Placement& placement)
        : cell(read_subckt(root + "/" + path, name, rules)),
          frame(make_frame(cell, placement, rules)),
          problem(routing_problem(cell, frame, rules)) {}
    Case(const Rules& own, const std::string& path, const std::string& name, const Placement& placement)
        : rules(own),
          cell(read_subckt(root + "/" + path, name, rules)),
          frame(make_frame(cell, placement, rules)),
          problem(routing_problem(cell, frame, rules)) {}

    // a net's number in the problem, as text
    std::string net(const std::string& name) const {
        const std::vector<std::string> nets = net_order(cell);
        const auto at = std::find(nets.begin(), nets.end(), name);
        if (at == nets.end())
            FAIL("no net " << name);
        return std::to_string(at - nets.begin());
    }

    // index of the contact option of (row, contact column) whose metal covers exactly `tracks`
    int option(int row, int column, const std::vector<int>& tracks) const {
        const auto& options = frame.terminal[row].at(column).options;
        for (size_t i = 0; i < options.size(); ++i)
            if (options[i].tracks == tracks)
                return static_cast<int>(i);
        FAIL("no contact option on those tracks");
        return -1;
    }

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
    const std::string x = split.net("X"), y = split.net("Y");
    CHECK_FALSE(split.solve("m1_side", "(assert (= om_1_4 " + x + "))\n(assert (= om_2_4 " + y + "))").sat);
    CHECK_FALSE(split.solve("m1_end", "(assert emh_1_4)\n(assert (= om_1_4 " + x + "))\n(assert (= om_3_4 " + y + "))").sat);
    CHECK(split.solve("m1_apart", "(assert (= om_1_4 " + x + "))\n(assert (= om_3_4 " + y + "))").sat);
}

TEST_CASE("routing: a gate pad blocks the gates of other nets beside it", "[route]") {
    Case split("tests/cases/gen/split_gates.sp", "SPLIT_GATES", split_placement());
    CHECK_FALSE(split.solve("pad_other_gate", "(assert c_2_0)\n(assert (= op_2_0 " + split.net("Y") + "))").sat);
    CHECK(split.solve("pad_own_gate", "(assert c_2_0)\n(assert (= op_2_0 " + split.net("X") + "))").sat);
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
    const std::string landing = "(assert l_" + split.net("X") + "_1_4_1)\n";
    CHECK_FALSE(split.solve("landing_near", landing + "(assert (= om_2_4 " + split.net("Y") + "))").sat);
    CHECK(split.solve("landing_far", landing + "(assert (= om_3_4 " + split.net("Y") + "))").sat);
}

TEST_CASE("routing: both gate-contact rows hold pads of two nets in one column", "[route]") {
    Case split("tests/cases/gen/split_gates.sp", "SPLIT_GATES", split_placement());
    SolverAnswer answer = split.solve("two_rows", "(assert c_2_0)\n(assert c_2_1)\n(assert (= op_2_0 " + split.net("X") +
                                                      "))\n(assert (= op_2_1 " + split.net("Y") + "))");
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

// SPLIT_GATES in one split column: A | X over Y | B.
Placement one_split_column() {
    return Placement{1, {0, 0}, {true, true}};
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
    const std::string alone = "(assert c_1_0)\n(assert l_" + split.net("X") +
                              "_1_3_1)\n(assert (not emh_0_3))\n(assert (not emh_1_3))\n";
    CHECK_FALSE(split.solve("pad_alone", alone + "(assert (not emv_1_2))\n(assert (not emv_1_3))").sat);
    CHECK(split.solve("pad_stub", alone + "(assert emv_1_3)").sat);
}

TEST_CASE("routing: a stub ends only a net on gates alone", "[route]") {
    Case split("tests/cases/gen/split_gates.sp", "SPLIT_GATES", split_placement());

    // A is the NMOS drain at routing column 2; a one-node stub beside it is refused
    const std::string stub = "(assert (= om_3_1 " + split.net("A") +
                             "))\n(assert (not emh_3_1))\n(assert (not emv_3_0))\n(assert (not emv_3_1))\n";
    CHECK_FALSE(split.solve("drain_stub", stub + "(assert emh_2_1)").sat);
}

// The rule that holds two candidates apart, or nullptr where none does:
// same layer, GatPoly to Activ, a contact on Activ to GatPoly, a contact on
// GatPoly to Activ.
const char* pair_rule(const Candidate& a, const Candidate& b) {
    auto on_activ = [](const Candidate& c) { return c.layer == "Cont" && c.owner == "diffusion"; };
    auto on_poly = [](const Candidate& c) { return c.layer == "Cont" && c.owner != "diffusion"; };
    if (a.layer == b.layer)
        return a.layer == "Metal1" ? "M1.b" : a.layer == "GatPoly" ? "Gat.b" : a.layer == "Cont" ? "Cnt.b" : nullptr;
    for (auto [p, q] : {std::make_pair(&a, &b), std::make_pair(&b, &a)}) {
        if (p->layer == "GatPoly" && q->layer == "Activ")
            return "Gat.d";
        if (on_activ(*p) && q->layer == "GatPoly")
            return "Cnt.f";
        if (on_poly(*p) && q->layer == "Activ")
            return "Cnt.e";
    }
    return nullptr;
}

TEST_CASE("pair table: every near pair of candidates that may both be drawn has a clause", "[route]") {
    struct Frame_case {
        const char* file;
        const char* cell;
        Placement placement;
    };
    const Frame_case cases[] = {{"cells/JU_INV_X1/JU_INV_X1.sp", "JU_INV_X1", inverter_placement()},
                                {"tests/cases/gen/gates.sp", "CLK_INV", clocked_placement()},
                                {"tests/cases/gen/gates.sp", "TGATE", Placement{2, {0, 0}, {true, true}}},
                                {"tests/cases/gen/band.sp", "BAND_EDGE", band_placement()}};
    for (const Frame_case& frame_case : cases) {
        Case routed(frame_case.file, frame_case.cell, frame_case.placement);
        const auto& candidates = routed.problem.candidates;
        std::set<std::pair<size_t, size_t>> table;
        for (const SpacingPair& pair : routed.problem.pairs)
            table.insert({pair.first, pair.second});

        std::map<std::string, size_t> conflicts, missing;
        for (size_t i = 0; i < candidates.size(); ++i)
            for (size_t k = i + 1; k < candidates.size(); ++k) {
                const Candidate& a = candidates[i];
                const Candidate& b = candidates[k];
                const char* rule = pair_rule(a, b);
                if (!rule || (a.active == "true" && b.active == "true"))
                    continue;
                double space = routed.rules.nm(rule);
                double dx = std::max({0.0, double(a.rect.x0 - b.rect.x1), double(b.rect.x0 - a.rect.x1)});
                double dy = std::max({0.0, double(a.rect.y0 - b.rect.y1), double(b.rect.y0 - a.rect.y1)});
                if (std::hypot(dx, dy) >= space)
                    continue;
                ++conflicts[rule];
                missing[rule] += !table.count({i, k}) && !table.count({k, i});
            }
        // the reported sizes, against a count by layer
        std::map<std::string, size_t> per_layer;
        for (const Candidate& candidate : candidates)
            if (candidate.layer != "Activ")
                per_layer[candidate.layer]++;
        size_t all_pairs = 0;
        for (const auto& [layer, count] : per_layer)
            all_pairs += count * (count - 1) / 2;

        INFO(frame_case.cell);
        for (const char* rule : {"M1.b", "Gat.b", "Cnt.b"})
            CHECK(conflicts[rule] > 0);
        for (const auto& [rule, count] : missing) {
            INFO(rule);
            CHECK(count == 0);
        }
        CHECK(routed.problem.size.all_pairs == all_pairs);
        CHECK(routed.problem.size.near_pairs == routed.problem.pairs.size());
        CHECK(routed.problem.size.near_pairs < all_pairs);
        // GatPoly nodes near Activ are closed, not paired with it
        CHECK(conflicts["Gat.d"] == 0);
    }

    // with Cnt.e 5 nm larger, gate contacts over a gap-edge diffusion meet
    // it while their pads still keep Gat.d, and each such pair has its clause
    Scratch scratch("pairs_cnt_e");
    Rules moved = rules_with(scratch, "\"Cnt.e\"", "  = 0.145");
    Case band(moved, "tests/cases/gen/band.sp", "BAND_EDGE", band_placement());
    std::set<std::pair<size_t, size_t>> table;
    for (const SpacingPair& pair : band.problem.pairs)
        table.insert({std::min(pair.first, pair.second), std::max(pair.first, pair.second)});
    size_t near = 0, missing = 0;
    const auto& candidates = band.problem.candidates;
    for (size_t i = 0; i < candidates.size(); ++i)
        for (size_t k = i + 1; k < candidates.size(); ++k) {
            const char* rule = pair_rule(candidates[i], candidates[k]);
            if (!rule || std::string(rule) != "Cnt.e")
                continue;
            Coord dx = std::max<Coord>({0, candidates[i].rect.x0 - candidates[k].rect.x1, candidates[k].rect.x0 - candidates[i].rect.x1});
            Coord dy = std::max<Coord>({0, candidates[i].rect.y0 - candidates[k].rect.y1, candidates[k].rect.y0 - candidates[i].rect.y1});
            if (std::hypot(double(dx), double(dy)) >= band.rules.nm("Cnt.e"))
                continue;
            ++near;
            missing += !table.count({i, k});
        }
    CHECK(near > 0);
    CHECK(missing == 0);
}

// ---- placed contacts, poly routes and the pairs across layers ---------------------

TEST_CASE("contact options: a wide drain may take either track or a stack, and exactly one", "[route]") {
    Case inverter("cells/JU_INV_X1/JU_INV_X1.sp", "JU_INV_X1", inverter_placement());
    // Y is the PMOS drain at contact column 1 (routing column 2)
    const int five = inverter.option(Pmos, 1, {5});
    const int six = inverter.option(Pmos, 1, {6});
    const int stack = inverter.option(Pmos, 1, {5, 6});
    const std::string d5 = "d_1_1_" + std::to_string(five), d6 = "d_1_1_" + std::to_string(six);
    const std::string ds = "d_1_1_" + std::to_string(stack);
    CHECK(inverter.solve("one_option", "(assert " + d5 + ")").sat);
    CHECK(inverter.solve("stack_option", "(assert " + ds + ")").sat);
    CHECK_FALSE(inverter.solve("two_options", "(assert " + d5 + ")\n(assert " + d6 + ")").sat);
    CHECK_FALSE(inverter.solve("no_option", "(assert (not " + d5 + "))\n(assert (not " + d6 + "))\n(assert (not " +
                                                ds + "))").sat);
}

TEST_CASE("contact options: the chosen pad holds its track for its own net only", "[route]") {
    Case inverter("cells/JU_INV_X1/JU_INV_X1.sp", "JU_INV_X1", inverter_placement());
    const std::string d5 = "(assert d_1_1_" + std::to_string(inverter.option(Pmos, 1, {5})) + ")\n";
    CHECK_FALSE(inverter.solve("pad_other_net", d5 + "(assert (= om_2_5 " + inverter.net("A") + "))").sat);
    CHECK(inverter.solve("pad_own_net", d5 + "(assert (= om_2_5 " + inverter.net("Y") + "))").sat);
}

TEST_CASE("contact options: a supply contact at the rail edge draws its step to the rail", "[route]") {
    Case inverter("cells/JU_INV_X1/JU_INV_X1.sp", "JU_INV_X1", inverter_placement());
    // VDD is the PMOS source at contact column 0; its single contact is at the rail edge
    const int single = inverter.option(Pmos, 0, {6});
    REQUIRE(inverter.frame.terminal[Pmos][0].options[single].rail);
    const std::string pick = "(assert d_1_0_" + std::to_string(single) + ")\n";
    CHECK(inverter.solve("rail_step", pick).sat);
    CHECK_FALSE(inverter.solve("no_rail_step", pick + "(assert (not emv_0_6))").sat);
}

TEST_CASE("device edges: a narrow device alone goes to the gap edge, one on a supply stays at the rail", "[route]") {
    Case band("tests/cases/gen/band.sp", "BAND_EDGE", band_placement());
    CHECK(band.frame.at_gap[0] == 1);   // MA
    CHECK(band.frame.at_gap[1] == 0);   // MB
    CHECK(band.frame.terminal[Nmos][1].at_gap);
    CHECK_FALSE(band.frame.terminal[Nmos][2].at_gap);
}

TEST_CASE("device edges: two devices on one diffusion at opposite edges are refused", "[route]") {
    Rules rules = rule_file();
    Subckt cell = case_cell("gates.sp", "CLK_INV", rules);
    Frame frame = make_frame(cell, clocked_placement(), rules);
    REQUIRE(frame.at_gap[0] == 0);
    REQUIRE(frame.at_gap[1] == 0);
    CHECK_NOTHROW(check_edges(cell, frame));
    frame.at_gap[0] = 1;   // N1 to the gap edge, N2 left at the rail edge, sharing n1
    REQUIRE_THROWS_WITH(routing_problem(cell, frame, rules),
                        Catch::Matchers::ContainsSubstring("CLK_INV: XN2 and XN1 share n1 at opposite edges"));
}

TEST_CASE("poly routes: BAND_EDGE routes without extra clauses", "[route]") {
    Case band("tests/cases/gen/band.sp", "BAND_EDGE", band_placement());
    CHECK(band.solve("band_free", "").sat);
}

namespace {

// MARGIN_ROW: gates G, H, G (X | VSS | Y | VSS)
// or G, G, H (X | VSS | Y | VSS), in routing columns 1, 3 and 5.
Placement margin_placement(bool gates_apart) {
    if (gates_apart)
        return Placement{3, {0, 1, 2}, {true, false, true}};
    return Placement{3, {0, 2, 1}, {true, true, false}};
}

// BAND_ROW and BAND_ROW_WIDE: X | Z1 | Z2 | W with gates G, H, G
Placement band_row_placement() {
    return Placement{3, {0, 1, 2}, {true, true, true}};
}

// a GatPoly line of routing row r from gate column `from` to gate column
// `to`, linked to both gates
std::string poly_line(int r, int from, int to) {
    std::string text = "(assert epg_" + std::to_string(from) + "_" + std::to_string(r) + ")\n(assert epg_" +
                       std::to_string(to) + "_" + std::to_string(r) + ")\n";
    for (int j = from; j < to; ++j)
        text += "(assert eph_" + std::to_string(j) + "_" + std::to_string(r) + ")\n";
    return text;
}

}  // namespace

TEST_CASE("poly routes: a margin line joins two gates of its net past a diffusion, never past another gate", "[route]") {
    Case together("tests/cases/gen/band.sp", "MARGIN_ROW", margin_placement(false));
    CHECK(together.solve("margin_own", poly_line(2, 1, 3)).sat);
    Case apart("tests/cases/gen/band.sp", "MARGIN_ROW", margin_placement(true));
    CHECK(apart.solve("margin_free", "").sat);
    CHECK_FALSE(apart.solve("margin_other", poly_line(2, 1, 5)).sat);
}

TEST_CASE("poly routes: a gate's link carries its own net only", "[route]") {
    Case row("tests/cases/gen/band.sp", "BAND_ROW", band_row_placement());
    CHECK_FALSE(row.solve("link_other", "(assert epg_3_3)\n(assert (= op_3_3 " + row.net("G") + "))").sat);
}

TEST_CASE("poly routes: a band line passes a gap-edge gate of another net, never a rail-edge device", "[route]") {
    Case row("tests/cases/gen/band.sp", "BAND_ROW", band_row_placement());
    REQUIRE(row.frame.at_gap == std::vector<char>{1, 1, 1});
    CHECK(row.solve("band_past_gate", poly_line(3, 1, 5)).sat);
    // a band node is admitted column by column against the drawn Activ
    auto declared = [](const Case& routed, const std::string& symbol) {
        const auto& symbols = routed.problem.problem.symbols;
        return std::find(symbols.begin(), symbols.end(), symbol) != symbols.end();
    };
    Case wide("tests/cases/gen/band.sp", "BAND_ROW_WIDE", band_row_placement());
    REQUIRE(wide.frame.at_gap == std::vector<char>{0, 0, 0});
    CHECK(wide.solve("wide_free", "").sat);
    for (int j = 0; j <= 6; ++j)
        CHECK_FALSE(declared(wide, "op_" + std::to_string(j) + "_3"));
    CHECK_FALSE(declared(wide, "epg_1_3"));
    Case band("tests/cases/gen/band.sp", "BAND_EDGE", band_placement());
    CHECK(declared(band, "op_1_3"));         // MA's gate end, at the gap edge
    CHECK(declared(band, "op_2_3"));         // X, at the gap edge
    CHECK_FALSE(declared(band, "op_4_3"));   // VSS, at the rail edge
    CHECK_FALSE(declared(band, "op_5_3"));   // MB's gate over its Activ
    CHECK_FALSE(declared(band, "op_6_3"));   // Y, at the rail edge
}

TEST_CASE("poly routes: a gap-edge pad with end caps left and right keeps M1.b from a lower-row gate pad", "[route]") {
    Case band("tests/cases/gen/band.sp", "BAND_EDGE", band_placement());
    const Terminal& x = band.frame.terminal[Nmos][1];
    REQUIRE(x.net == "X");
    REQUIRE(x.at_gap);
    REQUIRE(x.options.size() == 1);
    REQUIRE(x.options[0].tracks == std::vector<int>{2});
    CHECK(band.solve("pad_beside_gate_pad", "(assert c_3_0)").sat);

    // the same pad with its end caps up and down comes within M1.b of the gate pad
    Frame tall = band.frame;
    Rect& pad = tall.terminal[Nmos][1].options[0].metal.front();
    const Coord half_line = band.rules.nm("M1.a") / 2, cap = band.rules.nm("M1.c1");
    pad = Rect{-half_line, pad.y0 - cap, half_line, pad.y1 + cap};
    tall.terminal[Nmos][1].options[0].metal.back().y1 = pad.y1;
    RoutingProblem problem = routing_problem(band.cell, tall, band.rules);
    std::string text = problem.problem.text;
    text.insert(text.find("(check-sat)"), "(assert c_3_0)\n");
    Scratch scratch("pad_capped_up");
    std::ofstream(scratch.file("route.smt2")) << text;
    CHECK_FALSE(run_solver(SolverRun{"BAND_EDGE", scratch.file("route.smt2"), pinned_z3(), problem.problem.symbols}).sat);
}

TEST_CASE("pairs across layers: a gate contact 5 nm nearer than Cnt.e to a diffusion is refused", "[route]") {
    // Cnt.e raised by 5 nm: the contact is then too near MA's Activ at the
    // gap edge under routing column 1, while its pad still keeps Gat.d
    Scratch scratch("cnt_e");
    Rules moved = rules_with(scratch, "\"Cnt.e\"", "  = 0.145");
    Case band(moved, "tests/cases/gen/band.sp", "BAND_EDGE", band_placement());
    CHECK_FALSE(band.solve("cnt_e_near", "(assert c_1_0)").sat);
    Case kept("tests/cases/gen/band.sp", "BAND_EDGE", band_placement());
    CHECK(kept.solve("cnt_e_kept", "(assert c_1_0)").sat);
}

TEST_CASE("connectivity: both forms route the cases and refuse a dangling node or a cut terminal", "[route]") {
    for (const char* form : {"rank", "flow"}) {
        INFO(form);
        Scratch scratch(std::string("form_") + form);
        Rules rules = rules_with(scratch, "connectivity", std::string(" = \"") + form + "\"");
        Case inverter(rules, "cells/JU_INV_X1/JU_INV_X1.sp", "JU_INV_X1", inverter_placement());
        CHECK(inverter.solve(std::string("free_") + form, "").sat);
        // Y owns track 2 at routing column 0 with every edge there cut
        CHECK_FALSE(inverter.solve(std::string("dangling_") + form,
                                   "(assert (= om_0_2 " + inverter.net("Y") +
                                       "))\n(assert (not emv_0_1))\n(assert (not emv_0_2))\n"
                                   "(assert (not emh_0_2))").sat);
        // the NMOS drain Y (contact column 1, track 1) with every edge cut but its pad
        CHECK_FALSE(inverter.solve(std::string("cut_") + form,
                                   "(assert (not emv_2_1))\n(assert (not emh_1_1))").sat);
        Case split(rules, "tests/cases/gen/split_gates.sp", "SPLIT_GATES", split_placement());
        CHECK(split.solve(std::string("split_") + form, "").sat);
    }
}

TEST_CASE("connectivity: an unknown form is refused", "[route]") {
    Scratch scratch("form_unknown");
    Rules rules = rules_with(scratch, "connectivity", " = \"nokit\"");
    Subckt cell = read_subckt(root + "/cells/JU_INV_X1/JU_INV_X1.sp", "JU_INV_X1", rules);
    Frame frame = make_frame(cell, inverter_placement(), rules);
    REQUIRE_THROWS_WITH(routing_problem(cell, frame, rules),
                        Catch::Matchers::ContainsSubstring("solver.connectivity is 'nokit', not rank or flow"));
}

TEST_CASE("connectivity: a closed loop joined to no terminal is refused in both forms", "[route]") {
    // a ring of G on Metal1 nodes (2, 5), (3, 5), (2, 6) and (3, 6), cut
    // from everything else
    for (const char* form : {"rank", "flow"}) {
        INFO(form);
        Scratch scratch(std::string("ring_") + form);
        Rules rules = rules_with(scratch, "connectivity", std::string(" = \"") + form + "\"");
        Case row(rules, "tests/cases/gen/band.sp", "BAND_ROW", band_row_placement());
        const std::string g = row.net("G");
        std::string extra;
        for (std::string term : {"(= om_2_5 G)", "(= om_3_5 G)", "(= om_2_6 G)", "(= om_3_6 G)", "emh_2_5", "emh_2_6",
                                 "emv_2_5", "emv_3_5", "(not emh_1_5)", "(not emh_3_5)", "(not emh_1_6)",
                                 "(not emh_3_6)", "(not emv_2_4)", "(not emv_3_4)", "(not emv_2_6)", "(not emv_3_6)"}) {
            if (term.find(" G)") != std::string::npos)
                term.replace(term.find(" G)"), 3, " " + g + ")");
            extra += "(assert " + term + ")\n";
        }
        for (const std::string& symbol : row.problem.problem.symbols)
            if (symbol.rfind("l_" + g + "_", 0) == 0 &&
                (symbol.size() > 4 && (symbol.substr(symbol.size() - 4) == "_5_2" || symbol.substr(symbol.size() - 4) == "_5_3")))
                extra += "(assert (not " + symbol + "))\n";
        SolverAnswer answer = row.solve(std::string("ring_") + form, extra);
        if (std::string(form) == "rank") {
            CHECK_FALSE(answer.sat);
            continue;
        }
        // the flow form admits the loop; the reader refuses it
        REQUIRE(answer.sat);
        REQUIRE_THROWS_WITH(read_routing(row.cell, row.frame, row.problem, answer),
                            Catch::Matchers::ContainsSubstring("the routing of G at Metal1 column 2, track 5 joins no terminal"));
    }
}

TEST_CASE("landings: a Via1 landing is drawn whole, as the spacing model sees it", "[route]") {
    Case split("tests/cases/gen/split_gates.sp", "SPLIT_GATES", split_placement());
    SolverAnswer answer = split.solve("landing_drawn", "");
    REQUIRE(answer.sat);
    Routing routing = read_routing(split.cell, split.frame, split.problem, answer);
    CellLayout layout = draw_cell(split.cell, split.frame, routing, split.rules);
    REQUIRE_FALSE(routing.landings.empty());
    for (const Landing& landing : routing.landings) {
        Rect whole = landing_rect(split.frame, split.rules, landing.landing, landing.track, landing.column);
        bool drawn = std::any_of(layout.shapes.begin(), layout.shapes.end(), [&](const Shape& shape) {
            return shape.layer == "Metal1" && shape.rect == whole;
        });
        CHECK(drawn);
        bool modelled = std::any_of(split.problem.candidates.begin(), split.problem.candidates.end(),
                                    [&](const Candidate& candidate) { return candidate.rect == whole; });
        CHECK(modelled);
    }
}

// ---- gate contacts off their gates -----------------------------------------------

namespace {

// NAND3 in three gate columns with no split column (C, B, A from the left,
// Y a wall on the right), as the search places it
Placement nand3_placement(const Rules& rules) {
    Subckt cell = case_cell("gates.sp", "NAND3", rules);
    Problem problem = placement_problem(cell, 3, rules, {}, 0);
    Scratch scratch("nand3_place");
    const std::string path = scratch.file("place.smt2");
    std::ofstream(path) << problem.text;
    SolverAnswer answer = run_solver(SolverRun{cell.name, path, pinned_z3(), problem.symbols});
    REQUIRE(answer.sat);
    return read_placement(cell, 3, answer);
}

// whether the pair table holds a pair of candidates matching the two tests
template <typename First, typename Second>
bool in_table(const RoutingProblem& problem, First first, Second second) {
    for (const SpacingPair& pair : problem.pairs) {
        const Candidate& a = problem.candidates[pair.first];
        const Candidate& b = problem.candidates[pair.second];
        if ((first(a) && second(b)) || (first(b) && second(a)))
            return true;
    }
    return false;
}

}  // namespace

TEST_CASE("gate contacts: a shifted pad joins the contact column's line and keeps M1.b from the other", "[route]") {
    Rules rules = rule_file();
    REQUIRE(rules.nm("routes.gate_contact_shift") == 85);
    Case nand(rules, "tests/cases/gen/gates.sp", "NAND3", nand3_placement(rules));
    GateContactShapes right = gate_contact_shapes(nand.frame, rules, {3, 0, 1});
    REQUIRE(right.metal.size() == 2);
    CHECK(right.metal_column == 4);
    CHECK(right.metal[0].width() == rules.nm("M1.a"));
    CHECK(right.metal[0].height() == rules.nm("Cnt.a") + 2 * rules.nm("M1.c1"));
    CHECK(right.metal[1].x1 == nand.frame.x[4] + rules.nm("M1.a") / 2);
    // to the line on contact column 2: exactly M1.b
    CHECK(right.metal[0].x0 - (nand.frame.x[2] + rules.nm("M1.a") / 2) == rules.nm("M1.b"));
    // the GatPoly pad is centred on the contact
    CHECK(right.poly.x0 + right.poly.x1 == 2 * (nand.frame.x[3] + 85));
    CHECK_THROWS(gate_contact_shapes(nand.frame, rules, {2, 0, 1}));   // a contact column shifts no contact
}

TEST_CASE("pair table: a shifted pad 5 nm nearer than M1.b to a contact-column line conflicts, at M1.b not", "[route]") {
    auto shifted_pad = [](const Candidate& c) { return c.layer == "Metal1" && c.active == "cs_3_0_1"; };
    auto left_line = [](const Candidate& c) { return c.layer == "Metal1" && c.active == "(not (= om_2_3 -1))"; };
    Rules rules = rule_file();
    const Placement placement = nand3_placement(rules);
    Case at_space(rules, "tests/cases/gen/gates.sp", "NAND3", placement);
    CHECK_FALSE(in_table(at_space.problem, shifted_pad, left_line));
    const std::string beside = "(assert cs_3_0_1)\n(assert (= om_2_3 " + at_space.net("Y") + "))";
    CHECK(at_space.solve("shift_at_space", beside).sat);

    Scratch scratch("shift_near");
    Rules near = rules_with(scratch, "gate_contact_shift", "   = { value = 0.080 }");
    Case closer(near, "tests/cases/gen/gates.sp", "NAND3", placement);
    CHECK(in_table(closer.problem, shifted_pad, left_line));
    // and the clause holds: C's pad beside a line of Y is refused
    CHECK_FALSE(closer.solve("shift_near", beside).sat);
}

TEST_CASE("pair table: a shifted GatPoly pad at Gat.b from the next gate passes, 5 nm nearer conflicts", "[route]") {
    // the gate of the device in gate column 2 (routing column 5), lower row
    auto shifted_pad = [](const Candidate& c) { return c.layer == "GatPoly" && c.active == "cs_3_0_1"; };
    Rules rules = rule_file();
    const Placement placement = nand3_placement(rules);
    Case nand(rules, "tests/cases/gen/gates.sp", "NAND3", placement);
    const Rect next_gate = gate_rect(nand.frame, rules, Nmos, 2);
    auto gate = [&](const Candidate& c) { return c.layer == "GatPoly" && c.active == "true" && c.rect == next_gate; };

    // at_most of the rule file: pitch - Gat.a / 2 - Gat.b - gate_pad / 2
    Scratch at("shift_at_gat_b");
    Case at_space(rules_with(at, "gate_contact_shift", "   = { value = 0.115 }"), "tests/cases/gen/gates.sp", "NAND3",
                  placement);
    REQUIRE(next_gate.x0 - gate_contact_shapes(at_space.frame, at_space.rules, {3, 0, 1}).poly.x1 == rules.nm("Gat.b"));
    CHECK_FALSE(in_table(at_space.problem, shifted_pad, gate));

    Scratch under("shift_under_gat_b");
    Case closer(rules_with(under, "gate_contact_shift", "   = { value = 0.120 }"), "tests/cases/gen/gates.sp", "NAND3",
                placement);
    CHECK(in_table(closer.problem, shifted_pad, gate));
    CHECK_FALSE(closer.solve("shift_gat_b", "(assert cs_3_0_1)").sat);
}

TEST_CASE("routing: a NAND3 at 3 columns routes, and not with its gate contacts centred", "[route]") {
    Rules rules = rule_file();
    Case nand(rules, "tests/cases/gen/gates.sp", "NAND3", nand3_placement(rules));
    SolverAnswer answer = nand.solve("nand3_free", "");
    REQUIRE(answer.sat);
    Routing routing = read_routing(nand.cell, nand.frame, nand.problem, answer);
    CHECK(std::any_of(routing.contacts.begin(), routing.contacts.end(),
                      [](const GateContact& contact) { return contact.shift != 0; }));
    // the same problem with every shifted contact refused
    std::string centred;
    for (const std::string& symbol : nand.problem.problem.symbols)
        if (symbol.rfind("cs_", 0) == 0)
            centred += "(assert (not " + symbol + "))\n";
    CHECK_FALSE(nand.solve("nand3_centred", centred).sat);
}

TEST_CASE("pair table: every shape near a bridge of another owner has a clause or is near one of its ends", "[route]") {
    Rules rules = rule_file();
    Case nand(rules, "tests/cases/gen/gates.sp", "NAND3", nand3_placement(rules));
    const RoutingProblem& problem = nand.problem;
    const std::string& text = problem.problem.text;
    size_t direct = 0, by_end = 0;
    for (const Bridge& bridge : problem.bridges) {
        if (bridge.layer != "Metal1" || bridge.symbol == "true")
            continue;
        for (size_t i = 0; i < problem.candidates.size(); ++i) {
            const Candidate& item = problem.candidates[i];
            if (item.layer != "Metal1" || item.owner == bridge.owner ||
                !rect_near(bridge.rect, item.rect, rules.nm("M1.b")))
                continue;
            const std::string clause = "(=> (and " + bridge.symbol + " " + item.active + ") (= " + bridge.owner + " " +
                                       item.owner + "))";
            if (text.find(clause) != std::string::npos) {
                ++direct;
                continue;
            }
            bool near_end = false;
            for (size_t end : {bridge.first, bridge.second}) {
                const Candidate& joined = problem.candidates[end];
                near_end = near_end || end == i || rect_near(joined.rect, item.rect, rules.nm("M1.b"));
            }
            INFO(bridge.symbol << " and " << item.active);
            CHECK(near_end);
            by_end += near_end;
        }
    }
    // on this frame every such shape is near an end, so no clause is written
    CHECK(direct == 0);
    CHECK(by_end > 0);
}
