// ---------------------------------------------------------------------------
// test_lef.cpp : unit tests of the cell and site LEF writers
// ---------------------------------------------------------------------------
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <iterator>
#include <string>
#include <system_error>
#include <vector>

#include "lef.h"
#include "gen_helpers.h"
#include "rules.h"

using namespace jutick;
using namespace jutick_test;
using Catch::Matchers::ContainsSubstring;

namespace {

namespace fs = std::filesystem;

std::string read_text(const std::string& path) {
    std::ifstream in(path);
    REQUIRE(in);
    return {std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>()};
}

// text between the first line starting with `first` and the next line
// starting with `last`, both included
std::string block(const std::string& text, const std::string& first, const std::string& last) {
    auto begin = text.find(first);
    REQUIRE(begin != std::string::npos);
    auto end = text.find(last, begin + first.size());
    REQUIRE(end != std::string::npos);
    end = text.find('\n', end);
    REQUIRE(end != std::string::npos);
    return text.substr(begin, end + 1 - begin);
}

// an inverter-like cell: Y split over two rectangles, one internal net
CellLayout small_cell() {
    CellLayout cell;
    cell.name = "JU_TEST";
    cell.width = 1440;
    cell.height = 2940;
    cell.ports = {
        {"A", "INPUT", "SIGNAL"},
        {"Y", "OUTPUT", "SIGNAL"},
        {"VDD", "INOUT", "POWER"},
        {"VSS", "INOUT", "GROUND"},
    };
    cell.shapes = {
        {"prBoundary", {0, 0, 1440, 2940}, ""},
        {"Metal1", {0, -150, 1440, 150}, "VSS"},
        {"Metal1", {0, 2790, 1440, 3090}, "VDD"},
        {"Metal1", {1080, 1785, 1240, 2475}, "Y"},
        {"Metal1_pin", {1080, 1785, 1240, 2475}, "Y"},
        {"Activ", {1080, 300, 1240, 1040}, "Y"},
        {"Metal1", {360, 1155, 520, 1785}, "A"},
        {"Metal1", {600, 465, 760, 1155}, "n1"},
        {"Metal1", {1080, 465, 1240, 1155}, "Y"},
    };
    cell.labels = {{"Metal1_text", "A", 440, 1470}};
    return cell;
}

}  // namespace

TEST_CASE("lef: header, PIN and OBS blocks of a small cell", "[lef]") {
    Scratch scratch("blocks");
    std::string path = scratch.file("JU_TEST.lef");
    write_lef(path, small_cell(), rule_file());
    std::string text = read_text(path);

    CHECK(text.rfind("# written by jutick-gen from rules/jutick.toml; rebuilt by make, copied by make views\n"
                     "VERSION 5.8 ;\n"
                     "BUSBITCHARS \"[]\" ;\n"
                     "DIVIDERCHAR \"/\" ;\n"
                     "\n"
                     "MACRO JU_TEST\n"
                     "  CLASS CORE ;\n"
                     "  ORIGIN 0 0 ;\n"
                     "  FOREIGN JU_TEST 0 0 ;\n"
                     "  SIZE 1.44 BY 2.94 ;\n"
                     "  SYMMETRY X Y ;\n"
                     "  SITE jutick ;\n"
                     "  PIN A\n", 0) == 0);
    CHECK(text.find("UNITS") == std::string::npos);

    CHECK(block(text, "  PIN A\n", "  END A") ==
          "  PIN A\n"
          "    DIRECTION INPUT ;\n"
          "    USE SIGNAL ;\n"
          "    PORT\n"
          "      LAYER Metal1 ;\n"
          "        RECT 0.36 1.155 0.52 1.785 ;\n"
          "    END\n"
          "  END A\n");

    CHECK(block(text, "  PIN Y\n", "  END Y") ==
          "  PIN Y\n"
          "    DIRECTION OUTPUT ;\n"
          "    USE SIGNAL ;\n"
          "    PORT\n"
          "      LAYER Metal1 ;\n"
          "        RECT 1.08 1.785 1.24 2.475 ;\n"
          "        RECT 1.08 0.465 1.24 1.155 ;\n"
          "    END\n"
          "  END Y\n");

    CHECK(block(text, "  PIN VDD\n", "  END VDD") ==
          "  PIN VDD\n"
          "    DIRECTION INOUT ;\n"
          "    USE POWER ;\n"
          "    SHAPE ABUTMENT ;\n"
          "    PORT\n"
          "      LAYER Metal1 ;\n"
          "        RECT 0 2.79 1.44 3.09 ;\n"
          "    END\n"
          "  END VDD\n");

    CHECK(block(text, "  PIN VSS\n", "  END VSS") ==
          "  PIN VSS\n"
          "    DIRECTION INOUT ;\n"
          "    USE GROUND ;\n"
          "    SHAPE ABUTMENT ;\n"
          "    PORT\n"
          "      LAYER Metal1 ;\n"
          "        RECT 0 -0.15 1.44 0.15 ;\n"
          "    END\n"
          "  END VSS\n");

    CHECK(text.substr(text.find("  END VSS\n") + 10) ==
          "  OBS\n"
          "    LAYER Metal1 ;\n"
          "      RECT 0.6 0.465 0.76 1.155 ;\n"
          "  END\n"
          "END JU_TEST\n"
          "\n"
          "END LIBRARY\n");
}

TEST_CASE("lef: pins follow port order and skip other layers", "[lef]") {
    Scratch scratch("order");
    CellLayout cell = small_cell();
    std::swap(cell.ports[0], cell.ports[3]);
    write_lef(scratch.file("cell.lef"), cell, rule_file());
    std::string text = read_text(scratch.file("cell.lef"));

    auto vss = text.find("  PIN VSS");
    auto y = text.find("  PIN Y");
    auto vdd = text.find("  PIN VDD");
    auto a = text.find("  PIN A");
    CHECK(vss < y);
    CHECK(y < vdd);
    CHECK(vdd < a);

    CHECK(text.find("prBoundary") == std::string::npos);
    CHECK(text.find("Activ") == std::string::npos);
    CHECK(text.find("Metal1_pin") == std::string::npos);
    CHECK(text.find("RECT 1.08 0.3 ") == std::string::npos);
}

TEST_CASE("lef: no OBS block without internal Metal1", "[lef]") {
    Scratch scratch("no_obs");
    CellLayout cell = small_cell();
    cell.shapes.erase(cell.shapes.begin() + 7);
    write_lef(scratch.file("cell.lef"), cell, rule_file());
    std::string text = read_text(scratch.file("cell.lef"));
    CHECK(text.find("OBS") == std::string::npos);
    CHECK(text.find("  END VSS\nEND JU_TEST\n\nEND LIBRARY\n") != std::string::npos);
}

TEST_CASE("lef: class strings of the three cell classes", "[lef]") {
    Scratch scratch("classes");
    Rules rules = rule_file();
    const std::vector<std::pair<CellClass, std::string>> classes = {
        {CellClass::Core, "  CLASS CORE ;\n"},
        {CellClass::WellTap, "  CLASS CORE WELLTAP ;\n"},
        {CellClass::Spacer, "  CLASS CORE SPACER ;\n"},
    };
    for (const auto& [cls, line] : classes) {
        INFO(line);
        CellLayout cell = small_cell();
        cell.cls = cls;
        write_lef(scratch.file("cell.lef"), cell, rules);
        std::string text = read_text(scratch.file("cell.lef"));
        CHECK(text.find("MACRO JU_TEST\n" + line) != std::string::npos);
        CHECK(text.find("  CLASS ", text.find(line) + 1) == std::string::npos);
    }
}

TEST_CASE("lef: the site LEF", "[lef]") {
    Scratch scratch("site");
    write_site_lef(scratch.file("site.lef"), rule_file());
    CHECK(read_text(scratch.file("site.lef")) ==
          "# written by jutick-gen from rules/jutick.toml; rebuilt by make, copied by make views\n"
          "VERSION 5.8 ;\n"
          "BUSBITCHARS \"[]\" ;\n"
          "DIVIDERCHAR \"/\" ;\n"
          "\n"
          "SITE jutick\n"
          "  CLASS CORE ;\n"
          "  SYMMETRY Y ;\n"
          "  SIZE 0.48 BY 2.94 ;\n"
          "END jutick\n"
          "\n"
          "END LIBRARY\n");
}

TEST_CASE("lef: a site symmetry that LEF does not know throws", "[lef]") {
    Scratch scratch("bad_symmetry");
    Rules rules = Rules::load(root + "/tests/cases/writers/bad_symmetry.toml");
    REQUIRE_THROWS_WITH(write_site_lef(scratch.file("site.lef"), rules), ContainsSubstring("site.symmetry"));
    CHECK(fs::is_empty(scratch.folder));
}

TEST_CASE("lef: nm to um text", "[lef]") {
    Scratch scratch("microns");
    CellLayout cell = small_cell();
    cell.ports = {{"A", "INPUT", "SIGNAL"}};
    cell.shapes = {
        {"Metal1", {-150, 1155, 5, 12345}, "A"},
        {"Metal1", {-1005, -20, 0, 1000}, "A"},
        {"Metal1", {-2000, -995, 30, 10}, "A"},
    };
    write_lef(scratch.file("cell.lef"), cell, rule_file());
    CHECK(block(read_text(scratch.file("cell.lef")), "      LAYER Metal1", "    END") ==
          "      LAYER Metal1 ;\n"
          "        RECT -0.15 1.155 0.005 12.345 ;\n"
          "        RECT -1.005 -0.02 0 1 ;\n"
          "        RECT -2 -0.995 0.03 0.01 ;\n"
          "    END\n");
}

TEST_CASE("lef: garbled ports throw and leave no file", "[lef]") {
    Scratch scratch("ports");
    Rules rules = rule_file();
    std::string path = scratch.file("cell.lef");

    CellLayout cell = small_cell();
    cell.ports[0].direction = "IN";
    REQUIRE_THROWS_WITH(write_lef(path, cell, rules), ContainsSubstring("direction"));

    cell = small_cell();
    cell.ports[2].use = "CLOCK";
    REQUIRE_THROWS_WITH(write_lef(path, cell, rules), ContainsSubstring("CLOCK"));

    cell = small_cell();
    cell.ports.push_back({"A", "INPUT", "SIGNAL"});
    REQUIRE_THROWS_WITH(write_lef(path, cell, rules), ContainsSubstring("twice"));

    cell = small_cell();
    cell.ports.push_back({"B", "INPUT", "SIGNAL"});
    REQUIRE_THROWS_WITH(write_lef(path, cell, rules), ContainsSubstring("port B has no Metal1"));

    CHECK(fs::is_empty(scratch.folder));
}

TEST_CASE("lef: a bad Metal1 rectangle or cell size throws", "[lef]") {
    Scratch scratch("rects");
    Rules rules = rule_file();
    std::string path = scratch.file("cell.lef");

    const std::vector<Rect> degenerate = {
        {600, 465, 600, 1155},
        {760, 465, 600, 1155},
        {600, 465, 760, 465},
        {600, 1155, 760, 465},
    };
    for (const Rect& rect : degenerate) {
        INFO(rect.x0 << " " << rect.y0 << " " << rect.x1 << " " << rect.y1);
        CellLayout cell = small_cell();
        cell.shapes[7].rect = rect;
        REQUIRE_THROWS_WITH(write_lef(path, cell, rules), ContainsSubstring("degenerate"));
    }

    CellLayout cell = small_cell();
    cell.shapes[7].rect.x1 = 761;
    REQUIRE_THROWS_WITH(write_lef(path, cell, rules), ContainsSubstring("761"));

    cell = small_cell();
    cell.width = 1442;
    REQUIRE_THROWS_WITH(write_lef(path, cell, rules), ContainsSubstring("1442"));

    cell = small_cell();
    cell.height = 0;
    REQUIRE_THROWS(write_lef(path, cell, rules));
    CHECK(fs::is_empty(scratch.folder));

    cell = small_cell();
    cell.shapes[7].rect.x1 = 765;
    REQUIRE_NOTHROW(write_lef(path, cell, rules));
    CHECK(read_text(path).find("RECT 0.6 0.465 0.765 1.155 ;") != std::string::npos);
}

TEST_CASE("lef: a folder that does not exist throws", "[lef]") {
    Scratch scratch("no_folder");
    std::string path = scratch.file("missing/cell.lef");
    REQUIRE_THROWS_WITH(write_lef(path, small_cell(), rule_file()), ContainsSubstring("cannot open"));
    REQUIRE_THROWS_WITH(write_site_lef(path, rule_file()), ContainsSubstring("cannot open"));
    CHECK_FALSE(fs::exists(path));
}
