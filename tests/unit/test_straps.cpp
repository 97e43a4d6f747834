// ---------------------------------------------------------------------------
// test_straps.cpp : Metal2 straps and their Via1 in the routing problem
// ---------------------------------------------------------------------------
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

#include "check.h"
#include "frame.h"
#include "gen_helpers.h"
#include "geometry.h"
#include "lef.h"
#include "place.h"
#include "route.h"
#include "solver.h"

using namespace jutick;
using namespace jutick_test;
using Catch::Matchers::ContainsSubstring;

namespace {

Placement solved_placement(const Subckt& cell, int columns, const Rules& rules, const std::string& folder) {
    Problem problem = placement_problem(cell, columns, rules, {}, 0);
    Scratch scratch(folder);
    const std::string path = scratch.file("place.smt2");
    std::ofstream(path) << problem.text;
    SolverAnswer answer = run_solver(SolverRun{cell.name, path, pinned_z3(), problem.symbols});
    REQUIRE(answer.sat);
    return read_placement(cell, columns, answer);
}

// JU_DLY_TDC_X1 in two gate columns, Metal2 allowed: n1 is its only
// internal net.
struct Delay {
    Rules rules;
    Subckt cell;
    Frame frame;
    RoutingProblem problem;

    explicit Delay(const Rules& own, bool metal2 = true)
        : rules(own), cell(read_subckt(root + "/cells/JU_DLY_TDC_X1/JU_DLY_TDC_X1.sp", "JU_DLY_TDC_X1", rules)) {
        cell.options.metal2 = metal2;
        frame = make_frame(cell, solved_placement(cell, 2, rules, "straps_place"), rules);
        problem = routing_problem(cell, frame, rules);
    }

    std::string net(const std::string& name) const {
        const std::vector<std::string> nets = net_order(cell);
        return std::to_string(std::find(nets.begin(), nets.end(), name) - nets.begin());
    }

    bool declared(const std::string& symbol) const {
        const auto& symbols = problem.problem.symbols;
        return std::find(symbols.begin(), symbols.end(), symbol) != symbols.end();
    }

    // any declared symbol starting with `stem`, as a disjunction
    std::string any(const std::string& stem) const {
        std::string text = "(or false";
        for (const std::string& symbol : problem.problem.symbols)
            if (symbol.rfind(stem, 0) == 0)
                text += " " + symbol;
        return text + ")";
    }

    SolverAnswer solve(const std::string& folder, const std::string& extra) const {
        std::string text = problem.problem.text;
        text.insert(text.find("(check-sat)"), extra + "\n");
        Scratch scratch(folder);
        const std::string path = scratch.file("route.smt2");
        std::ofstream(path) << text;
        return run_solver(SolverRun{cell.name, path, pinned_z3(), problem.problem.symbols});
    }

    // a strap of n1 over tracks 3 and 4 on some Metal2 track
    std::string strap_of_n1() const {
        std::string text = "(assert (or false";
        for (size_t m = 0; m < frame.landing_x.size(); ++m)
            text += " (and (= os_" + std::to_string(m) + "_3 " + net("n1") + ") esv_" + std::to_string(m) + "_3)";
        return text + "))";
    }
};

size_t pairs_between(const RoutingProblem& problem, const std::string& layer, const std::string& first,
                     const std::string& second) {
    size_t count = 0;
    for (const SpacingPair& pair : problem.pairs) {
        const Candidate& a = problem.candidates[pair.first];
        const Candidate& c = problem.candidates[pair.second];
        if (a.layer != layer || c.layer != layer)
            continue;
        if ((a.active == first && c.active == second) || (a.active == second && c.active == first))
            ++count;
    }
    return count;
}

}  // namespace

TEST_CASE("straps: a cell without the option has no Metal2 or Via1 in its problem", "[straps]") {
    Delay plain(rule_file(), false);
    CHECK_FALSE(plain.declared("os_0_3"));
    CHECK(std::none_of(plain.problem.candidates.begin(), plain.problem.candidates.end(),
                       [](const Candidate& c) { return c.layer == "Metal2" || c.layer == "Via1"; }));
}

TEST_CASE("straps: a strap of an internal net is drawn with Via1 at each end, in the GDS shapes and as LEF OBS",
          "[straps]") {
    Delay delay(rule_file());
    SolverAnswer answer = delay.solve("strap_drawn", delay.strap_of_n1());
    REQUIRE(answer.sat);
    Routing routing = read_routing(delay.cell, delay.frame, delay.problem, answer);
    std::vector<Strap> runs = straps(routing);
    REQUIRE(!runs.empty());
    CellLayout layout = draw_cell(delay.cell, delay.frame, routing, delay.rules);

    std::vector<Rect> metal2, via1;
    for (const Shape& shape : layout.shapes) {
        if (shape.layer == "Metal2")
            metal2.push_back(shape.rect);
        if (shape.layer == "Via1")
            via1.push_back(shape.rect);
    }
    REQUIRE(!metal2.empty());
    const Coord half_via = delay.rules.nm("V1.a") / 2;
    for (const Strap& strap : runs) {
        Rect rect = strap_rect(delay.frame, delay.rules, strap.landing, strap.first, strap.last);
        CHECK(std::count(metal2.begin(), metal2.end(), rect) == 1);
        CHECK(rect.x1 - rect.x0 == delay.rules.nm("M2.a"));
        for (int end : {strap.first, strap.last}) {
            Rect at = via_rect(delay.frame, delay.rules, strap.landing, end);
            CHECK(at.x1 - at.x0 == 2 * half_via);
            CHECK(std::count(via1.begin(), via1.end(), at) == 1);
            CHECK(rect.y0 <= at.y0 - delay.rules.nm("M2.c1"));
            CHECK(rect.y1 >= at.y1 - (at.y1 - at.y0) - delay.rules.nm("M2.c1"));
        }
        CHECK(rect.y0 >= delay.rules.nm("routes.metal2_edge_keepout"));
        CHECK(rect.y1 <= delay.frame.height - delay.rules.nm("routes.metal2_edge_keepout"));
        CHECK(union_area({rect}) >= std::llround(delay.rules.um("M2.d") * 1e6));
    }

    // one rectangle for each strap, its bridges inside it left out
    CHECK(metal2.size() == runs.size());

    Scratch scratch("strap_lef");
    const std::string path = scratch.file("delay.lef");
    write_lef(path, layout, delay.rules);
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    CHECK_THAT(text.str(), ContainsSubstring("    LAYER Metal2 ;"));
}

TEST_CASE("straps: a strap never carries a port's net", "[straps]") {
    Delay delay(rule_file());
    std::string any_port = "(assert (or false";
    for (const char* port : {"A", "X", "VDD", "VSS"})
        for (size_t m = 0; m < delay.frame.landing_x.size(); ++m)
            any_port += " (= os_" + std::to_string(m) + "_3 " + delay.net(port) + ")";
    CHECK_FALSE(delay.solve("strap_port", any_port + "))").sat);
}

TEST_CASE("straps: no strap reaches track 1 or 6; the keep-out passes exactly at it and refuses 5 nm more",
          "[straps]") {
    Rules rules = rule_file();
    Delay delay(rules);
    CHECK_FALSE(strap_track(delay.frame, rules, 1));
    CHECK(strap_track(delay.frame, rules, 2));
    CHECK(strap_track(delay.frame, rules, 5));
    CHECK_FALSE(strap_track(delay.frame, rules, 6));
    CHECK_FALSE(delay.declared("os_0_1"));
    CHECK_FALSE(delay.declared("os_0_6"));

    // track 1's strap end lies 0.42 - 0.095 - 0.055 = 0.27 um from the edge
    Scratch at_scratch("keepout_at");
    Rules at = rules_with(at_scratch, "metal2_edge_keepout", "  = { value = 0.27 }");
    CHECK(strap_track(delay.frame, at, 1));
    CHECK(strap_track(delay.frame, at, 6));
    Scratch past_scratch("keepout_past");
    Rules past = rules_with(past_scratch, "metal2_edge_keepout", "  = { value = 0.275 }");
    CHECK_FALSE(strap_track(delay.frame, past, 1));
    CHECK_FALSE(strap_track(delay.frame, past, 6));
}

TEST_CASE("straps: a strap keeps off every pin landing, and off the tracks beside it", "[straps]") {
    Delay delay(rule_file());
    // A's landing on Metal2 track m, track 3, and n1's strap over tracks 3 to 5 or 4 to 5 there
    for (size_t m = 0; m < delay.frame.landing_x.size(); ++m) {
        const std::string track = std::to_string(m);
        const std::string landing = "(assert " + delay.any("l_" + delay.net("A") + "_" + track + "_3_") + ")\n";
        INFO("Metal2 track " << m);
        CHECK_FALSE(delay.solve("strap_on_landing",
                                landing + "(assert (= os_" + track + "_4 " + delay.net("n1") + "))").sat);
    }
    // the pair table holds the block router's pad against each strap shape
    size_t pin_pairs = 0;
    for (const SpacingPair& pair : delay.problem.pairs)
        pin_pairs += delay.problem.candidates[pair.first].owner == "pin" ||
                     delay.problem.candidates[pair.second].owner == "pin";
    CHECK(pin_pairs > 0);
}

TEST_CASE("pair table: straps on neighbouring Metal2 tracks pair only past M2.b, Via1 on neighbouring tracks only "
          "past V1.b",
          "[straps]") {
    // straps on Metal2 tracks 0.48 um apart are 0.28 um apart; Via1 one
    // track apart are 0.23 um apart
    auto strap_pairs = [](const Delay& delay) {
        return pairs_between(delay.problem, "Metal2", "(not (= os_0_3 -1))", "(not (= os_1_3 -1))");
    };
    auto via_pairs = [](const Delay& delay) {
        size_t count = 0;
        for (const SpacingPair& pair : delay.problem.pairs) {
            const Candidate& a = delay.problem.candidates[pair.first];
            const Candidate& c = delay.problem.candidates[pair.second];
            if (a.layer == "Via1" && c.layer == "Via1" && a.active.rfind("v_0_3_", 0) == 0 &&
                c.active.rfind("v_0_4_", 0) == 0)
                ++count;
            if (a.layer == "Via1" && c.layer == "Via1" && a.active.rfind("v_0_4_", 0) == 0 &&
                c.active.rfind("v_0_3_", 0) == 0)
                ++count;
        }
        return count;
    };
    Delay normal(rule_file());
    CHECK(strap_pairs(normal) == 0);
    CHECK(via_pairs(normal) == 0);

    Scratch at_m2("m2b_at");
    CHECK(strap_pairs(Delay(rules_with(at_m2, "\"M2.b\"", "  = 0.28"))) == 0);
    Scratch past_m2("m2b_past");
    CHECK(strap_pairs(Delay(rules_with(past_m2, "\"M2.b\"", "  = 0.285"))) > 0);
    Scratch at_v1("v1b_at");
    CHECK(via_pairs(Delay(rules_with(at_v1, "\"V1.b\"", "  = 0.23"))) == 0);
    Scratch past_v1("v1b_past");
    CHECK(via_pairs(Delay(rules_with(past_v1, "\"V1.b\"", "  = 0.235"))) > 0);

    // on one Metal2 track, neighbouring crossings are always near
    CHECK(pairs_between(normal.problem, "Metal2", "(not (= os_0_3 -1))", "(not (= os_0_4 -1))") == 1);
}

TEST_CASE("straps: one track step meets M2.d with the derived end cap and not with 5 nm less", "[straps]") {
    // 0.20 um wide: 0.42 + 0.19 + 2 x 0.055 = 0.72 um long is 0.144 um2
    Rules rules = rule_file();
    Delay delay(rules);
    Rect step = strap_rect(delay.frame, rules, 0, 3, 4);
    CHECK(union_area({step}) == std::llround(rules.um("M2.d") * 1e6));

    Scratch scratch("end_cap_short");
    Rules short_cap = rules_with(scratch, "metal2_end_cap", "  = { value = 0.050 }");
    Delay tight(short_cap);
    // a strap over one step: a step with none on either side of it
    std::string one_step = "(assert (or false";
    for (size_t m = 0; m < tight.frame.landing_x.size(); ++m)
        for (int t = 2; t < 5; ++t) {
            const std::string step = "esv_" + std::to_string(m) + "_";
            one_step += " (and " + step + std::to_string(t);
            if (t > 2)
                one_step += " (not " + step + std::to_string(t - 1) + ")";
            if (t < 4)
                one_step += " (not " + step + std::to_string(t + 1) + ")";
            one_step += ")";
        }
    SolverAnswer answer = tight.solve("end_cap_short", one_step + "))");
    REQUIRE(answer.sat);
    Routing routing = read_routing(tight.cell, tight.frame, tight.problem, answer);
    CHECK_THROWS_WITH(draw_cell(tight.cell, tight.frame, routing, tight.rules), ContainsSubstring("below M2.d"));
}

TEST_CASE("drawn check: Metal2 of two nets nearer than M2.b and Via1 nearer than V1.b are conflicts", "[straps]") {
    Rules rules = rule_file();
    const Coord m2b = rules.nm("M2.b"), v1b = rules.nm("V1.b");
    auto metal2 = [](Coord x, const char* net) { return Shape{"Metal2", {x, 1000, x + 200, 1720}, net}; };
    CHECK(spacing_conflicts({metal2(0, "a"), metal2(200 + m2b, "b")}, rules).empty());
    auto near = spacing_conflicts({metal2(0, "a"), metal2(200 + m2b - 5, "b")}, rules);
    REQUIRE(near.size() == 1);
    CHECK(near.front().rule == "M2.b");
    auto gap = spacing_conflicts({metal2(0, "a"), metal2(200 + m2b - 5, "a")}, rules);
    REQUIRE(gap.size() == 1);
    CHECK(gap.front().rule == "M2.b");
    CHECK(gap.front().notch);
    CHECK(spacing_conflicts({metal2(0, "a"), metal2(200 + m2b, "a")}, rules).empty());

    auto via = [](Coord y) { return Shape{"Via1", {0, y, 190, y + 190}, "a"}; };
    CHECK(spacing_conflicts({via(0), via(190 + v1b)}, rules).empty());
    auto close = spacing_conflicts({via(0), via(190 + v1b - 5)}, rules);
    REQUIRE(close.size() == 1);
    CHECK(close.front().rule == "V1.b");
}
