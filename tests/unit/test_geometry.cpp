// ---------------------------------------------------------------------------
// test_geometry.cpp : narrow devices, least areas and port directions
// ---------------------------------------------------------------------------
#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <cmath>

#include "build.h"
#include "frame.h"
#include "gen_helpers.h"
#include "geometry.h"

using namespace jutick;
using namespace jutick_test;

namespace {

Coord distance(const Rect& a, const Rect& b) {
    Coord dx = std::max<Coord>(0, std::max(a.x0 - b.x1, b.x0 - a.x1));
    Coord dy = std::max<Coord>(0, std::max(a.y0 - b.y1, b.y0 - a.y1));
    return static_cast<Coord>(std::floor(std::sqrt(static_cast<double>(dx * dx + dy * dy))));
}

bool overlaps(const Rect& a, const Rect& b) {
    return a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1;
}

}  // namespace

TEST_CASE("narrow device: its contact sits Gat.d of widened Activ from the gate", "[geometry]") {
    Rules rules = rule_file();
    Subckt cell = case_cell("narrow_inverter.sp", "NARROW_INV", rules);
    Scratch scratch("narrow");
    BuiltCell built = search_cell(cell, rules, pinned_z3(), scratch.path());

    // Both landings hold exactly a whole contact's Activ: the pads take
    // their end caps left and right, so the output's contact keeps M1.b
    // from the rail without moving up and its landing grows no taller.
    const Coord landing = rules.nm("pitch.narrow_width");
    const Coord bottom = rules.nm("template.nmos_activ_bottom");
    int widened = 0, taller = 0;
    for (const Shape& shape : built.layout.shapes) {
        if (shape.layer != "Activ" || shape.rect.y0 != bottom || shape.rect.height() < landing)
            continue;
        ++widened;
        taller += shape.rect.height() > landing;
    }
    CHECK(widened == 2);
    CHECK(taller == 0);

    // no Activ beside a gate comes closer than Gat.d
    const Coord least = rules.nm("Gat.d");
    Coord closest = 1000000;
    for (const Shape& gate : built.layout.shapes) {
        if (gate.layer != "GatPoly")
            continue;
        for (const Shape& activ : built.layout.shapes)
            if (activ.layer == "Activ" && !overlaps(gate.rect, activ.rect))
                closest = std::min(closest, distance(gate.rect, activ.rect));
    }
    CHECK(closest == least);
}

TEST_CASE("narrow device: its columns take the wider contact-to-gate distance", "[geometry]") {
    Rules rules = rule_file();
    Subckt cell = case_cell("narrow_inverter.sp", "NARROW_INV", rules);
    Placement placement;
    placement.columns = 1;
    placement.column = {0, 0};
    placement.flip = {false, false};
    Frame frame = make_frame(cell, placement, rules);
    CHECK(frame.x[1] - frame.x[0] == rules.nm("pitch.contact_to_gate_narrow"));
    CHECK(frame.x[2] - frame.x[1] == rules.nm("pitch.contact_to_gate_narrow"));

    Subckt wide = read_subckt(root + "/cells/JU_INV_X1/JU_INV_X1.sp", "JU_INV_X1", rules);
    Frame normal = make_frame(wide, placement, rules);
    CHECK(normal.x[1] - normal.x[0] == rules.nm("pitch.contact_to_gate"));
}

TEST_CASE("least area: a piece exactly M1.d passes and 5 nm short fails", "[geometry]") {
    const Coord least = 90000;   // 0.09 um2 in nm2
    std::vector<Shape> exact = {{"Metal1", {0, 0, 300, 300}, "A"}};
    CHECK(small_pieces(exact, "Metal1", least).empty());
    std::vector<Shape> short_piece = {{"Metal1", {0, 0, 300, 295}, "A"}};
    CHECK(small_pieces(short_piece, "Metal1", least).size() == 1);
}

TEST_CASE("least area: overlapping rectangles count once, in either order", "[geometry]") {
    const Coord least = 90000;
    Shape lower{"Metal1", {0, 0, 300, 200}, "A"};
    Shape upper{"Metal1", {0, 100, 300, 295}, "A"};
    CHECK(small_pieces({lower, upper}, "Metal1", least).size() == 1);
    CHECK(small_pieces({upper, lower}, "Metal1", least).size() == 1);
    Shape taller{"Metal1", {0, 100, 300, 300}, "A"};
    CHECK(small_pieces({lower, taller}, "Metal1", least).empty());
    CHECK(small_pieces({taller, lower}, "Metal1", least).empty());
}

TEST_CASE("least area: pieces apart are judged apart, the small one in either order", "[geometry]") {
    const Coord least = 90000;
    Shape big{"Metal1", {0, 0, 400, 400}, "A"};
    Shape small{"Metal1", {1000, 0, 1100, 100}, "B"};
    auto found = small_pieces({big, small}, "Metal1", least);
    REQUIRE(found.size() == 1);
    CHECK(found[0] == small.rect);
    found = small_pieces({small, big}, "Metal1", least);
    REQUIRE(found.size() == 1);
    CHECK(found[0] == small.rect);
    CHECK(small_pieces({big, small}, "GatPoly", least).empty());
}

TEST_CASE("ports: drains make outputs, gates inputs, and the rails supplies", "[geometry]") {
    Rules rules = rule_file();
    Subckt cell = read_subckt(root + "/cells/JU_INV_X1/JU_INV_X1.sp", "JU_INV_X1", rules);
    auto ports = port_list(cell);
    REQUIRE(ports.size() == 4);
    CHECK(ports[0].name == "A");
    CHECK(ports[0].direction == "INPUT");
    CHECK(ports[1].direction == "OUTPUT");
    CHECK(ports[2].use == "POWER");
    CHECK(ports[3].use == "GROUND");
}

TEST_CASE("template cells: a tap or spacer with devices is refused", "[geometry]") {
    Rules rules = rule_file();
    Subckt cell = read_subckt(root + "/cells/JU_INV_X1/JU_INV_X1.sp", "JU_INV_X1", rules);
    CHECK_THROWS(draw_template_cell(cell, CellClass::WellTap, rules));
    CHECK_THROWS(draw_template_cell(cell, CellClass::Spacer, rules));
}

TEST_CASE("pieces: shapes that overlap or share an edge are one piece, a corner joins nothing", "[geometry]") {
    std::vector<Shape> shapes;
    auto add = [&](const std::string& layer, Rect rect) { shapes.push_back({layer, rect, "n"}); };
    CHECK(pieces(shapes, "Metal2").empty());
    add("Metal2", {0, 0, 200, 1000});
    add("Metal2", {0, 900, 200, 1500});      // overlaps the first
    add("Metal2", {200, 1400, 400, 1600});   // shares an edge with the second
    add("Metal2", {400, 1600, 600, 2000});   // meets the third at a corner only
    add("Metal2", {1000, 0, 1200, 500});     // apart
    add("Metal1", {0, 0, 1200, 2000});       // another layer joins nothing
    CHECK(pieces(shapes, "Metal2").size() == 3);
    // the same shapes in the other order
    std::reverse(shapes.begin(), shapes.end());
    std::vector<size_t> sizes;
    for (const auto& piece : pieces(shapes, "Metal2"))
        sizes.push_back(piece.size());
    std::sort(sizes.begin(), sizes.end());
    CHECK(sizes == std::vector<size_t>{1, 1, 3});
}
