// ---------------------------------------------------------------------------
// test_check.cpp : spacing table, drawn-shape spacing and fixed shapes
// ---------------------------------------------------------------------------
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cmath>
#include <random>

#include "build.h"
#include "check.h"
#include "frame.h"
#include "gen_helpers.h"
#include "route.h"

using namespace jutick;
using namespace jutick_test;
using Catch::Matchers::ContainsSubstring;

// ---- pair table ---------------------------------------------------------------

TEST_CASE("pair table: the sweep finds every pair that a plain comparison finds", "[check]") {
    std::mt19937 random(20261220);
    std::uniform_int_distribution<Coord> place(0, 3000), size(10, 600);
    std::vector<Rect> rects;
    for (int i = 0; i < 300; ++i) {
        Coord x = place(random), y = place(random);
        rects.push_back({x, y, x + size(random), y + size(random)});
    }
    const Coord space = 180;
    std::vector<std::pair<size_t, size_t>> expected;
    for (size_t i = 0; i < rects.size(); ++i)
        for (size_t k = i + 1; k < rects.size(); ++k) {
            // nearest points by clamping, in floating point
            const Rect& a = rects[i];
            const Rect& b = rects[k];
            double dx = std::max({0.0, double(a.x0 - b.x1), double(b.x0 - a.x1)});
            double dy = std::max({0.0, double(a.y0 - b.y1), double(b.y0 - a.y1)});
            if (std::hypot(dx, dy) < space)
                expected.emplace_back(i, k);
        }
    REQUIRE(expected.size() > 100);
    CHECK(near_pairs(rects, space) == expected);
}

TEST_CASE("pair table: exactly the space apart is no pair, 5 nm closer is, in either order", "[check]") {
    Rect left{0, 0, 160, 160};
    Rect right{340, 0, 500, 160};
    Rect closer{335, 0, 495, 160};
    CHECK(near_pairs({left, right}, 180).empty());
    CHECK(near_pairs({right, left}, 180).empty());
    CHECK(near_pairs({left, closer}, 180).size() == 1);
    CHECK(near_pairs({closer, left}, 180).size() == 1);

    // corners: 130 by 130 nm is 183.8 nm apart, 125 by 125 is 176.8
    CHECK(near_pairs({left, Rect{290, 290, 400, 400}}, 180).empty());
    CHECK(near_pairs({left, Rect{285, 285, 400, 400}}, 180).size() == 1);
}

TEST_CASE("union area: overlaps count once, against a hand count", "[check]") {
    // two 100 nm squares offset by 50 nm in x and y: 2 * 10000 - 50 * 50
    CHECK(union_area({{0, 0, 100, 100}, {50, 50, 150, 150}}) == 17500);
    CHECK(union_area({{50, 50, 150, 150}, {0, 0, 100, 100}}) == 17500);
    CHECK(union_area({{0, 0, 100, 100}, {0, 0, 100, 100}}) == 10000);
}

// ---- drawn-shape spacing ----------------------------------------------------------

TEST_CASE("spacing: Metal1 of two nets exactly M1.b apart passes, 5 nm closer fails", "[check]") {
    Rules rules = rule_file();
    Shape a{"Metal1", {0, 0, 160, 160}, "A"};
    Shape b{"Metal1", {340, 0, 500, 160}, "B"};
    Shape near{"Metal1", {335, 0, 495, 160}, "B"};
    CHECK(spacing_conflicts({a, b}, rules).empty());
    auto conflicts = spacing_conflicts({near, a}, rules);
    REQUIRE(conflicts.size() == 1);
    CHECK(conflicts[0].rule == "M1.b");
    CHECK(conflicts[0].distance == 175);
    CHECK_THAT(describe(conflicts[0]), ContainsSubstring("M1.b: Metal1 of B and A 175 nm apart"));
}

TEST_CASE("spacing: two pieces of one net nearer than M1.b are a gap, two nets may not touch", "[check]") {
    Rules rules = rule_file();
    Shape a{"Metal1", {0, 0, 160, 160}, "A"};
    auto gap = spacing_conflicts({a, Shape{"Metal1", {200, 0, 360, 160}, "A"}}, rules);
    REQUIRE(gap.size() == 1);
    CHECK(gap[0].notch);
    CHECK(gap[0].distance == 40);
    CHECK(spacing_conflicts({a, Shape{"Metal1", {340, 0, 500, 160}, "A"}}, rules).empty());
    CHECK(spacing_conflicts({a, Shape{"Metal1", {160, 0, 320, 160}, "A"}}, rules).empty());
    auto touching = spacing_conflicts({a, Shape{"Metal1", {160, 0, 320, 160}, "B"}}, rules);
    REQUIRE(touching.size() == 1);
    CHECK(touching[0].distance == 0);
}

TEST_CASE("spacing: contacts keep Cnt.b whatever their nets, GatPoly keeps Gat.b", "[check]") {
    Rules rules = rule_file();
    Shape c1{"Cont", {0, 0, 160, 160}, ""};
    CHECK(spacing_conflicts({c1, Shape{"Cont", {340, 0, 500, 160}, ""}}, rules).empty());
    CHECK(spacing_conflicts({c1, Shape{"Cont", {335, 0, 495, 160}, ""}}, rules).size() == 1);
    Shape p1{"GatPoly", {0, 0, 130, 1000}, "A"};
    CHECK(spacing_conflicts({p1, Shape{"GatPoly", {310, 0, 440, 1000}, "B"}}, rules).empty());
    auto poly = spacing_conflicts({p1, Shape{"GatPoly", {305, 0, 435, 1000}, "B"}}, rules);
    REQUIRE(poly.size() == 1);
    CHECK(poly[0].rule == "Gat.b");
}

// ---- fixed shapes of narrow devices -------------------------------------------------

namespace {

// the fixed shapes of a routing problem, with their net names
std::vector<Shape> fixed_shapes(const RoutingProblem& problem, const std::vector<std::string>& nets) {
    std::vector<Shape> shapes;
    for (const Candidate& candidate : problem.candidates) {
        if (candidate.active != "true")
            continue;
        bool net = !candidate.owner.empty() && std::isdigit(static_cast<unsigned char>(candidate.owner[0]));
        shapes.push_back({candidate.layer, candidate.rect, net ? nets.at(std::stoul(candidate.owner)) : ""});
    }
    return shapes;
}

struct NarrowCase {
    Rules rules = rule_file();
    Subckt cell;
    Frame frame;

    NarrowCase(const std::string& name, const Placement& placement)
        : cell(case_cell("gates.sp", name, rules)), frame(make_frame(cell, placement, rules)) {}

    // the strap of `net` at contact column `column` in `row`
    Terminal& terminal(int row, size_t column) {
        Terminal& found = frame.terminal[row].at(column);
        REQUIRE(found.contacted);
        return found;
    }
};

// NOR2_N30 in two columns: Y | B | VSS | A | Y over VDD | B | p1 | A | Y
Placement nor2_placement() {
    Placement placement;
    placement.columns = 2;
    placement.column = {1, 0, 1, 0};
    placement.flip = {false, true, false, false};
    return placement;
}

// CLK_INV in two columns, the second split: VSS | A | n1 | C | Y over VDD | A | p1 | CB | Y
Placement clocked_placement() {
    Placement placement;
    placement.columns = 2;
    placement.column = {1, 0, 1, 0};
    placement.flip = {false, false, false, false};
    return placement;
}

}  // namespace

// the metal of the only contact option of a diffusion: pads, then the strap
Rect& only_strap(Terminal& terminal) {
    REQUIRE(terminal.options.size() == 1);
    return terminal.options.front().metal.back();
}

TEST_CASE("fixed shapes: the NOR2 drain pad keeps M1.b from VSS, 5 nm closer than M1.b fails", "[check][route]") {
    NarrowCase nor2("NOR2_N30", nor2_placement());
    const Coord rail_top = nor2.rules.nm("template.rail_width") / 2;
    const Coord space = nor2.rules.nm("M1.b");
    Terminal& drain = nor2.terminal(Nmos, 2);
    REQUIRE(drain.net == "Y");
    Rect& strap = only_strap(drain);
    CHECK(strap.y0 - rail_top >= space);

    RoutingProblem problem = routing_problem(nor2.cell, nor2.frame, nor2.rules);
    CHECK(spacing_conflicts(fixed_shapes(problem, net_order(nor2.cell)), nor2.rules).empty());

    strap.y0 = rail_top + space - 5;
    REQUIRE_THROWS_WITH(routing_problem(nor2.cell, nor2.frame, nor2.rules),
                        ContainsSubstring("NOR2_N30: fixed shapes too near, M1.b: Metal1 of") &&
                            ContainsSubstring("175 nm apart"));
}

TEST_CASE("drawn shapes: the built NOR2 passes the generator's check and fails 5 nm closer than M1.b", "[check][build]") {
    Rules rules = rule_file();
    Subckt cell = case_cell("gates.sp", "NOR2_N30", rules);
    Scratch scratch("nor2_drawn");
    BuiltCell built = search_cell(cell, rules, pinned_z3(), scratch.path());
    CHECK(spacing_conflicts(built.layout.shapes, rules).empty());

    // the lowest Y shape, moved down to 5 nm inside M1.b from the VSS rail
    const Coord clear = rules.nm("template.rail_width") / 2 + rules.nm("M1.b");
    std::vector<Shape> moved = built.layout.shapes;
    Shape* lowest = nullptr;
    for (Shape& shape : moved)
        if (shape.layer == "Metal1" && shape.net == "Y" && (!lowest || shape.rect.y0 < lowest->rect.y0))
            lowest = &shape;
    REQUIRE(lowest != nullptr);
    REQUIRE(lowest->rect.y0 >= clear);
    lowest->rect.y0 = clear - 5;
    auto conflicts = spacing_conflicts(moved, rules);
    REQUIRE(conflicts.size() == 1);
    CHECK_THAT(describe(conflicts.front()), ContainsSubstring("M1.b") && ContainsSubstring("175 nm apart"));
}

TEST_CASE("fixed shapes: the clocked inverter's narrow drains keep M1.b from both rails", "[check][route]") {
    NarrowCase clocked("CLK_INV", clocked_placement());
    const Rules& rules = clocked.rules;
    const Coord rail_half = rules.nm("template.rail_width") / 2;
    const Coord space = rules.nm("M1.b");
    Terminal& nmos = clocked.terminal(Nmos, 2);
    Terminal& pmos = clocked.terminal(Pmos, 2);
    REQUIRE(nmos.net == "Y");
    REQUIRE(pmos.net == "Y");
    CHECK(only_strap(nmos).y0 - rail_half >= space);
    CHECK((clocked.frame.height - rail_half) - only_strap(pmos).y1 >= space);

    RoutingProblem problem = routing_problem(clocked.cell, clocked.frame, rules);
    CHECK(spacing_conflicts(fixed_shapes(problem, net_order(clocked.cell)), rules).empty());

    only_strap(pmos).y1 = clocked.frame.height - rail_half - space + 5;
    REQUIRE_THROWS_WITH(routing_problem(clocked.cell, clocked.frame, rules),
                        ContainsSubstring("CLK_INV: fixed shapes too near, M1.b"));
}
