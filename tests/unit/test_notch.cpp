// ---------------------------------------------------------------------------
// test_notch.cpp : notches within one net, wide metal and notch fills
// ---------------------------------------------------------------------------
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <fstream>

#include "check.h"
#include "gen_helpers.h"
#include "geometry.h"
#include "listing.h"

using namespace jutick;
using namespace jutick_test;
using Catch::Matchers::ContainsSubstring;

namespace {

size_t count_of(const std::vector<Edge>& edges, bool horizontal, int outward) {
    return std::count_if(edges.begin(), edges.end(),
                         [&](const Edge& e) { return e.horizontal == horizontal && e.outward == outward; });
}

// Net C of the three-input NOR as the generator drew it before notches were
// filled: a gate contact pad that steps 50 nm out of C's vertical line, under
// a bridge to the pin landing whose lower edge is `pad_top` + 175 nm away.
std::vector<Shape> nor3_net_c(Coord pad_top) {
    return {{"Metal1", {610, 1600, 770, 2180}, "C"},
            {"Metal1", {560, 1600, 820, pad_top}, "C"},
            {"Metal1", {515, 1995, 610, 2180}, "C"},
            {"Metal1", {95, 1995, 515, 2205}, "C"}};
}

// VDD's rail and a block of net A below it: `height` tall, `length` long,
// `space` under the rail
std::vector<Shape> band_block(Coord height, Coord length, Coord space) {
    const Coord top = 2790 - space;
    return {{"Metal1", {0, 2790, 2400, 3090}, "VDD"}, {"Metal1", {200, top - height, 200 + length, top}, "A"}};
}

// two pieces of net C staggered 100 nm apart, overlapping by 50 nm
std::vector<Shape> staggered() { return {{"Metal1", {0, 0, 300, 160}, "C"}, {"Metal1", {250, 260, 600, 420}, "C"}}; }

}  // namespace

// ---- boundary and facing edges ----------------------------------------------------

TEST_CASE("boundary: a rectangle has four edges, an L six, overlaps merge", "[notch]") {
    auto box = boundary({{0, 0, 100, 200}});
    REQUIRE(box.size() == 4);
    CHECK(count_of(box, true, 1) == 1);
    CHECK(count_of(box, true, -1) == 1);
    CHECK(count_of(box, false, 1) == 1);
    CHECK(count_of(box, false, -1) == 1);

    auto ell = boundary({{0, 0, 300, 100}, {0, 0, 100, 300}});
    CHECK(ell.size() == 6);
    auto same = boundary({{0, 0, 100, 300}, {0, 0, 300, 100}, {0, 0, 100, 100}});
    CHECK(same.size() == 6);

    auto merged = boundary({{0, 0, 100, 100}, {50, 0, 200, 100}});
    REQUIRE(merged.size() == 4);
    for (const Edge& e : merged)
        if (e.horizontal)
            CHECK((e.low == 0 && e.high == 200));
}

TEST_CASE("facing edges: a notch is found across the outside, not across the inside", "[notch]") {
    // a U: two arms 175 apart above a base
    auto u = boundary({{0, 0, 160, 1000}, {335, 0, 495, 1000}, {0, 0, 495, 160}});
    auto pairs = facing_edges(u, u, 180, -1, true);
    REQUIRE(pairs.size() == 1);
    CHECK(pairs[0].distance == 175);
    CHECK(pairs[0].run == 840);

    // the same arms 180 apart face each other at no less than the space
    auto wide = boundary({{0, 0, 160, 1000}, {340, 0, 500, 1000}, {0, 0, 500, 160}});
    CHECK(facing_edges(wide, wide, 180, -1, true).empty());

    // a bar 175 thick has edges 175 apart across its inside only
    auto bar = boundary({{0, 0, 1000, 175}});
    CHECK(facing_edges(bar, bar, 180, -1, true).empty());
}

TEST_CASE("facing edges: corners count by Euclidean distance, in either order", "[notch]") {
    // 125 by 125 nm is 176.8 nm, 130 by 130 is 183.8
    for (auto [step, near] : {std::pair<Coord, bool>{125, true}, {130, false}}) {
        Rect a{0, 0, 100, 100}, b{100 + step, 100 + step, 300, 300};
        auto forward = boundary({a, b});
        auto backward = boundary({b, a});
        CHECK(facing_edges(forward, forward, 180, -1, true).size() == (near ? 2u : 0u));
        CHECK(facing_edges(backward, backward, 180, -1, true).size() == (near ? 2u : 0u));
    }

    // corners that touch are 0 apart; collinear edges with a gap face nothing
    auto touch = boundary({{0, 0, 100, 100}, {100, 100, 200, 200}});
    auto pairs = facing_edges(touch, touch, 180, -1, true);
    REQUIRE_FALSE(pairs.empty());
    CHECK(std::all_of(pairs.begin(), pairs.end(), [](const FacingEdges& p) { return p.distance == 0; }));
}

TEST_CASE("facing edges: a run counts only past its least", "[notch]") {
    auto below = boundary({{0, 0, 1000, 300}});
    auto above = boundary({{0, 520, 1000, 800}});
    CHECK(facing_edges(below, above, 220, -1, false).empty());
    auto near = boundary({{0, 490, 1000, 800}});
    CHECK(facing_edges(below, near, 220, 999, false).size() == 1);
    CHECK(facing_edges(below, near, 220, 1000, false).empty());
    CHECK(facing_edges(near, below, 220, 999, false).size() == 1);
}

TEST_CASE("wide parts: wider than twice the half in both directions, exactly that is not", "[notch]") {
    CHECK(wide_parts({{0, 0, 2000, 300}}, 150).empty());
    auto wide = wide_parts({{0, 0, 2000, 305}}, 150);
    REQUIRE_FALSE(wide.empty());
    CHECK(union_area(wide) == 2000 * 305);

    // a 160 nm line off a 400 nm block: only the block is wide
    auto block = wide_parts({{0, 0, 400, 400}, {400, 120, 2000, 280}}, 150);
    CHECK(union_area(block) == 400 * 400);
}

// ---- the drawn check -----------------------------------------------------------------

TEST_CASE("drawn check: the NOR3 notch of 175 nm within net C fails, 180 nm passes", "[notch]") {
    Rules rules = rule_file();
    auto notched = spacing_conflicts(nor3_net_c(1820), rules);
    REQUIRE(notched.size() == 1);
    CHECK(notched[0].rule == "M1.b");
    CHECK(notched[0].notch);
    CHECK(notched[0].distance == 175);
    CHECK_THAT(describe(notched[0]), ContainsSubstring("a notch or gap of 175 nm within Metal1 of C"));
    CHECK(spacing_conflicts(nor3_net_c(1815), rules).empty());
}

TEST_CASE("drawn check: notches of GatPoly and Metal2 within one net", "[notch]") {
    Rules rules = rule_file();
    const Coord gat_b = rules.nm("Gat.b"), m2b = rules.nm("M2.b");
    auto poly = [](Coord gap) {
        return std::vector<Shape>{{"GatPoly", {0, 0, 130, 1000}, "A"},
                                  {"GatPoly", {130 + gap, 0, 260 + gap, 1000}, "A"},
                                  {"GatPoly", {0, 0, 260 + gap, 130}, "A"}};
    };
    CHECK(spacing_conflicts(poly(gat_b), rules).empty());
    auto near = spacing_conflicts(poly(gat_b - 5), rules);
    REQUIRE(near.size() == 1);
    CHECK(near[0].rule == "Gat.b");

    auto straps = [](Coord gap) {
        return std::vector<Shape>{{"Metal2", {0, 0, 200, 600}, "A"}, {"Metal2", {0, 600 + gap, 200, 1200}, "A"}};
    };
    CHECK(spacing_conflicts(straps(m2b), rules).empty());
    REQUIRE(spacing_conflicts(straps(m2b - 5), rules).size() == 1);
}

TEST_CASE("drawn check: a block over 0.30 um wide 190 nm under VDD breaks M1.e", "[notch]") {
    Rules rules = rule_file();
    auto forced = spacing_conflicts(band_block(305, 1500, 190), rules);
    REQUIRE(forced.size() == 1);
    CHECK(forced[0].rule == "M1.e");
    CHECK(forced[0].distance == 190);
    CHECK(forced[0].run == 1500);
    CHECK_THAT(describe(forced[0]), ContainsSubstring("M1.e: Metal1 of VDD 190 nm from a wide line of A"));

    // each limit just met passes, and just past it fails
    CHECK(spacing_conflicts(band_block(300, 1500, 190), rules).empty());
    CHECK(spacing_conflicts(band_block(305, 1000, 190), rules).empty());
    CHECK(spacing_conflicts(band_block(305, 1005, 190), rules).size() == 1);
    CHECK(spacing_conflicts(band_block(305, 1500, 220), rules).empty());
    CHECK(spacing_conflicts(band_block(305, 1500, 215), rules).size() == 1);
}

// ---- notch fills -----------------------------------------------------------------

TEST_CASE("notch fill: the NOR3 notch is filled with C's own metal and the check passes", "[notch]") {
    Rules rules = rule_file();
    std::vector<Shape> shapes = nor3_net_c(1820);
    auto fills = notch_fills(shapes, rules);
    REQUIRE(fills.size() == 1);
    CHECK(fills[0].net == "C");
    CHECK(fills[0].layer == "Metal1");
    // between the pad's top and the bridge's lower edge, M1.a wide
    CHECK(fills[0].rect.y0 == 1820);
    CHECK(fills[0].rect.y1 == 1995);
    CHECK(fills[0].rect.width() == rules.nm("M1.a"));
    shapes.insert(shapes.end(), fills.begin(), fills.end());
    CHECK(spacing_conflicts(shapes, rules).empty());
    CHECK(notch_fills(nor3_net_c(1815), rules).empty());
}

TEST_CASE("notch fill: staggered pieces are joined at least M1.a wide", "[notch]") {
    Rules rules = rule_file();
    std::vector<Shape> shapes = staggered();
    auto fills = notch_fills(shapes, rules);
    REQUIRE(fills.size() == 1);
    CHECK(fills[0].rect == Rect{195, 160, 355, 260});
    shapes.insert(shapes.end(), fills.begin(), fills.end());
    CHECK(spacing_conflicts(shapes, rules).empty());
}

TEST_CASE("notch fill: refused where the fill would come within M1.b of another net", "[notch]") {
    Rules rules = rule_file();
    // X is exactly M1.b from both pieces; its corner is 180 nm from the
    // fill's corner (144 by 108), and 5 nm to the right 176 nm
    std::vector<Shape> clear = staggered();
    clear.push_back({"Metal1", {-109, 368, 51, 528}, "X"});
    REQUIRE(spacing_conflicts(clear, rules).size() == 1);   // the gap itself
    CHECK(notch_fills(clear, rules).size() == 1);

    std::vector<Shape> near = staggered();
    near.push_back({"Metal1", {-104, 368, 56, 528}, "X"});
    REQUIRE(net_spacing_conflicts(near, rules).empty());
    CHECK_THROWS_AS(notch_fills(near, rules), DrawingRefused);
    CHECK_THROWS_WITH(notch_fills(near, rules), ContainsSubstring("would come within M1.b of X"));
}

TEST_CASE("notch fill: the fills of two nets keep M1.b from each other", "[notch]") {
    Rules rules = rule_file();
    // two U shapes side by side whose arms are 180 nm apart; each notch
    // is closed within its own net, so their fills keep that space
    auto u = [](Coord x, const char* net) {
        return std::vector<Shape>{{"Metal1", {x, 0, x + 160, 1000}, net},
                                  {"Metal1", {x + 335, 0, x + 495, 1000}, net},
                                  {"Metal1", {x, 0, x + 495, 160}, net}};
    };
    std::vector<Shape> shapes = u(0, "A");
    for (const Shape& shape : u(675, "B"))
        shapes.push_back(shape);
    REQUIRE(net_spacing_conflicts(shapes, rules).empty());
    auto fills = notch_fills(shapes, rules);
    REQUIRE(fills.size() == 2);
    shapes.insert(shapes.end(), fills.begin(), fills.end());
    CHECK(spacing_conflicts(shapes, rules).empty());
}

TEST_CASE("notch fill: GatPoly is never filled onto Activ, Metal2 never at all", "[notch]") {
    Rules rules = rule_file();
    std::vector<Shape> poly{{"GatPoly", {0, 0, 130, 1000}, "A"},
                            {"GatPoly", {300, 0, 430, 1000}, "A"},
                            {"GatPoly", {0, 0, 430, 130}, "A"}};
    CHECK(notch_fills(poly, rules).size() == 1);
    poly.push_back({"Activ", {150, 700, 280, 900}, ""});
    CHECK_THROWS_WITH(notch_fills(poly, rules), ContainsSubstring("within Gat.d of Activ"));

    std::vector<Shape> straps{{"Metal2", {0, 0, 200, 600}, "A"}, {"Metal2", {0, 700, 200, 1200}, "A"}};
    CHECK_THROWS_WITH(notch_fills(straps, rules), ContainsSubstring("a strap is never filled"));
}

// ---- listings -----------------------------------------------------------------------

TEST_CASE("listing: the check cases read back, fail and pass as their names say", "[notch]") {
    Rules rules = rule_file();
    const std::string cases = root + "/tests/cases/check/";
    for (const char* name : {"notch_180", "band_300"})
        CHECK_NOTHROW(check_drawn(read_listing(cases + name + ".json", rules.layer_names()), rules, false));
    CHECK_THROWS_WITH(check_drawn(read_listing(cases + "notch_175.json", rules.layer_names()), rules, false),
                      ContainsSubstring("a notch or gap of 175 nm within Metal1 of C"));
    CHECK_THROWS_WITH(check_drawn(read_listing(cases + "band_305.json", rules.layer_names()), rules, false),
                      ContainsSubstring("M1.e"));
    // a routed cell's notch is refused, a template cell's is an error
    CHECK_THROWS_AS(check_drawn(read_listing(cases + "notch_175.json", rules.layer_names()), rules, true),
                    DrawingRefused);
}

TEST_CASE("listing: a missing, garbled or ill-typed listing fails", "[notch]") {
    Rules rules = rule_file();
    Scratch scratch("listing");
    CHECK_THROWS_WITH(read_listing(scratch.file("none.json"), rules.layer_names()), ContainsSubstring("no such listing"));

    std::ifstream in(root + "/tests/cases/check/notch_180.json");
    const std::string text(std::istreambuf_iterator<char>(in), {});
    auto written = [&](const std::string& body) {
        std::ofstream(scratch.file("cell.json")) << body;
        return scratch.file("cell.json");
    };
    CHECK_THROWS_WITH(read_listing(written(text.substr(0, text.size() / 2)), rules.layer_names()),
                      ContainsSubstring("garbled JSON listing"));

    auto edited = [&](const std::string& from, const std::string& to) {
        std::string body = text;
        const size_t at = body.find(from);
        REQUIRE(at != std::string::npos);
        return written(body.replace(at, from.size(), to));
    };
    const struct {
        const char *from, *to, *phrase;
    } edits[] = {
        {"[610, 1600, 770, 2180]", "[610, 1600, 610, 2180]", "is empty or inverted"},
        {"[610, 1600, 770, 2180]", "[610, 1600, 770, 1600]", "is empty or inverted"},
        {"[610, 1600, 770, 2180]", "[610, 1600, 770]", "rect is not four integers"},
        {"[610, 1600, 770, 2180]", "[610, false, 770, 2180]", "rect is not four integers"},
        {"\"layer\": \"Metal1\"", "\"layer\": \"Metal9\"", "layer Metal9 is not in the rule file"},
        {"\"width_nm\": 2400", "\"width_nm\": \"2400\"", "width_nm is not an integer"},
        {"\"net\": \"C\"", "\"net\": 3", "net is not a string"},
    };
    for (const auto& edit : edits) {
        INFO(edit.to);
        CHECK_THROWS_WITH(read_listing(edited(edit.from, edit.to), rules.layer_names()), ContainsSubstring(edit.phrase));
    }
}
