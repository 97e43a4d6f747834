// ---------------------------------------------------------------------------
// test_gds.cpp : unit tests of the GDSII stream writer
// ---------------------------------------------------------------------------
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <unistd.h>

#include <cmath>
#include <cstdint>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <sstream>
#include <string>
#include <system_error>
#include <vector>

#include "gds.h"
#include "gen_helpers.h"
#include "rules.h"

using namespace jutick;
using namespace jutick_test;
using Catch::Matchers::ContainsSubstring;

namespace {

namespace fs = std::filesystem;

std::vector<std::uint8_t> read_bytes(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    REQUIRE(in);
    return {std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>()};
}

struct Record {
    std::size_t length = 0;
    int type = 0;
    int data = 0;
    std::vector<std::uint8_t> payload;

    int int2(std::size_t index) const {
        return static_cast<std::int16_t>((payload.at(2 * index) << 8) | payload.at(2 * index + 1));
    }
    std::int32_t int4(std::size_t index) const {
        std::uint32_t bits = 0;
        for (std::size_t byte = 0; byte < 4; ++byte) bits = (bits << 8) | payload.at(4 * index + byte);
        return static_cast<std::int32_t>(bits);
    }
    std::uint64_t real8(std::size_t index) const {
        std::uint64_t bits = 0;
        for (std::size_t byte = 0; byte < 8; ++byte) bits = (bits << 8) | payload.at(8 * index + byte);
        return bits;
    }
    std::string text() const { return std::string(payload.begin(), payload.end()); }
};

std::vector<Record> walk(const std::vector<std::uint8_t>& bytes) {
    std::vector<Record> records;
    std::size_t offset = 0;
    while (offset < bytes.size()) {
        REQUIRE(offset + 4 <= bytes.size());
        Record record;
        record.length = (std::size_t{bytes[offset]} << 8) | bytes[offset + 1];
        record.type = bytes[offset + 2];
        record.data = bytes[offset + 3];
        REQUIRE(record.length >= 4);
        REQUIRE(record.length % 2 == 0);
        REQUIRE(offset + record.length <= bytes.size());
        record.payload.assign(bytes.begin() + offset + 4, bytes.begin() + offset + record.length);
        records.push_back(record);
        offset += record.length;
    }
    return records;
}

// sign, excess-64 base-16 exponent, 56-bit fraction
double decode_real(std::uint64_t bits) {
    double fraction = std::ldexp(static_cast<double>(bits & 0x00ffffffffffffffULL), -56);
    int exponent = static_cast<int>((bits >> 56) & 0x7f) - 64;
    double value = std::ldexp(fraction, 4 * exponent);
    return (bits >> 63) ? -value : value;
}

CellLayout small_cell() {
    CellLayout cell;
    cell.name = "JU_TEST";
    cell.width = 480;
    cell.height = 2940;
    cell.ports = {{"VSS", "INOUT", "GROUND"}};
    cell.shapes = {
        {"prBoundary", {0, 0, 480, 2940}, ""},
        {"Metal1", {0, -150, 480, 150}, "VSS"},
        {"Activ", {105, 300, 375, 1040}, ""},
        {"Metal1", {160, 465, 320, 1155}, "VSS"},
    };
    cell.labels = {{"Metal1_text", "VSS", 240, 0}};
    return cell;
}

// ---- record names ----------------------------------------------------------
constexpr int kHeader   = 0x00;
constexpr int kBgnLib   = 0x01;
constexpr int kLibName  = 0x02;
constexpr int kUnits    = 0x03;
constexpr int kEndLib   = 0x04;
constexpr int kBgnStr   = 0x05;
constexpr int kStrName  = 0x06;
constexpr int kEndStr   = 0x07;
constexpr int kBoundary = 0x08;
constexpr int kText     = 0x0c;
constexpr int kLayer    = 0x0d;
constexpr int kDatatype = 0x0e;
constexpr int kXY       = 0x10;
constexpr int kEndEl    = 0x11;
constexpr int kTextType = 0x16;
constexpr int kString   = 0x19;

}  // namespace

TEST_CASE("gds: a rebuild is byte-identical", "[gds]") {
    Scratch scratch("rebuild");
    Rules rules = rule_file();
    write_gds(scratch.file("first.gds"), small_cell(), rules);
    write_gds(scratch.file("second.gds"), small_cell(), rules);

    auto first = read_bytes(scratch.file("first.gds"));
    auto second = read_bytes(scratch.file("second.gds"));
    REQUIRE(!first.empty());
    CHECK(first == second);
}

TEST_CASE("gds: UNITS holds 1e-3 and 1e-9 as excess-64 reals", "[gds]") {
    Scratch scratch("units");
    write_gds(scratch.file("cell.gds"), small_cell(), rule_file());
    auto records = walk(read_bytes(scratch.file("cell.gds")));

    REQUIRE(records.size() > 3);
    const Record& units = records[3];
    REQUIRE(units.type == kUnits);
    REQUIRE(units.data == 0x05);
    REQUIRE(units.length == 20);
    CHECK(units.real8(0) == 0x3E4189374BC6A7F0ULL);
    CHECK(units.real8(1) == 0x3944B82FA09B5A54ULL);
    CHECK(decode_real(units.real8(0)) == 1e-3);
    CHECK(decode_real(units.real8(1)) == 1e-9);
}

TEST_CASE("gds: record walk of a small file", "[gds]") {
    Scratch scratch("walk");
    write_gds(scratch.file("cell.gds"), small_cell(), rule_file());
    auto bytes = read_bytes(scratch.file("cell.gds"));
    auto records = walk(bytes);

    // library and cell header
    struct Expected { int type; int data; std::size_t length; };
    const std::vector<Expected> head = {
        {kHeader,  0x02, 6},
        {kBgnLib,  0x02, 28},
        {kLibName, 0x06, 16},
        {kUnits,   0x05, 20},
        {kBgnStr,  0x02, 28},
        {kStrName, 0x06, 12},
    };
    REQUIRE(records.size() == head.size() + 4 * 5 + 6 + 2);
    for (std::size_t index = 0; index < head.size(); ++index) {
        INFO("record " << index);
        CHECK(records[index].type == head[index].type);
        CHECK(records[index].data == head[index].data);
        CHECK(records[index].length == head[index].length);
    }
    CHECK(records[0].int2(0) == 600);
    CHECK(records[2].text() == "juniper_tick");
    CHECK(records[5].text() == std::string("JU_TEST\0", 8));

    // fixed timestamp in BGNLIB and BGNSTR
    const std::vector<int> stamp = {2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0};
    for (std::size_t field = 0; field < stamp.size(); ++field) {
        CHECK(records[1].int2(field) == stamp[field]);
        CHECK(records[4].int2(field) == stamp[field]);
    }

    // boundaries in vector order: prBoundary, Metal1, Activ, Metal1
    const std::vector<std::pair<int, int>> layers = {{189, 4}, {8, 0}, {1, 0}, {8, 0}};
    for (std::size_t shape = 0; shape < layers.size(); ++shape) {
        std::size_t base = head.size() + 5 * shape;
        INFO("shape " << shape);
        CHECK(records[base].type == kBoundary);
        CHECK(records[base].length == 4);
        CHECK(records[base + 1].type == kLayer);
        CHECK(records[base + 1].length == 6);
        CHECK(records[base + 1].int2(0) == layers[shape].first);
        CHECK(records[base + 2].type == kDatatype);
        CHECK(records[base + 2].int2(0) == layers[shape].second);
        CHECK(records[base + 3].type == kXY);
        CHECK(records[base + 3].data == 0x03);
        CHECK(records[base + 3].length == 44);
        CHECK(records[base + 4].type == kEndEl);
        CHECK(records[base + 4].length == 4);
    }

    // the second boundary is the VSS rail, closed counter-clockwise
    const Record& rail = records[head.size() + 5 + 3];
    const std::vector<std::int32_t> rail_xy = {0, -150, 480, -150, 480, 150, 0, 150, 0, -150};
    for (std::size_t index = 0; index < rail_xy.size(); ++index) CHECK(rail.int4(index) == rail_xy[index]);

    // the label
    std::size_t text = head.size() + 5 * 4;
    CHECK(records[text].type == kText);
    CHECK(records[text + 1].type == kLayer);
    CHECK(records[text + 1].int2(0) == 8);
    CHECK(records[text + 2].type == kTextType);
    CHECK(records[text + 2].int2(0) == 25);
    CHECK(records[text + 3].type == kXY);
    CHECK(records[text + 3].length == 12);
    CHECK(records[text + 3].int4(0) == 240);
    CHECK(records[text + 3].int4(1) == 0);
    CHECK(records[text + 4].type == kString);
    CHECK(records[text + 4].length == 8);
    CHECK(records[text + 4].text() == std::string("VSS\0", 4));
    CHECK(records[text + 5].type == kEndEl);

    // closing records end the file exactly
    CHECK(records[records.size() - 2].type == kEndStr);
    CHECK(records.back().type == kEndLib);
    CHECK(records.back().length == 4);
}

TEST_CASE("gds: an odd-length cell name is padded with one NUL", "[gds]") {
    Scratch scratch("padding");
    CellLayout cell = small_cell();
    cell.name = "JU_TEST1";
    write_gds(scratch.file("even.gds"), cell, rule_file());
    CHECK(walk(read_bytes(scratch.file("even.gds")))[5].text() == "JU_TEST1");

    cell.name = "JU_TEST12";
    write_gds(scratch.file("odd.gds"), cell, rule_file());
    auto name = walk(read_bytes(scratch.file("odd.gds")))[5];
    CHECK(name.length == 14);
    CHECK(name.text() == std::string("JU_TEST12\0", 10));
}

TEST_CASE("gds: a shape on an unknown layer throws and leaves no file", "[gds]") {
    Scratch scratch("unknown_layer");
    CellLayout cell = small_cell();
    cell.shapes.push_back({"Metal9", {0, 0, 480, 480}, ""});
    std::string path = scratch.file("cell.gds");

    REQUIRE_THROWS_WITH(write_gds(path, cell, rule_file()), ContainsSubstring("Metal9"));
    CHECK(fs::is_empty(scratch.folder));
}

TEST_CASE("gds: a label on an unknown layer throws", "[gds]") {
    Scratch scratch("unknown_label_layer");
    CellLayout cell = small_cell();
    cell.labels.push_back({"Metal9_text", "A", 240, 1470});
    REQUIRE_THROWS_WITH(write_gds(scratch.file("cell.gds"), cell, rule_file()),
                        ContainsSubstring("Metal9_text"));
}

TEST_CASE("gds: an off-grid coordinate throws", "[gds]") {
    Scratch scratch("grid");
    Rules rules = rule_file();

    CellLayout cell = small_cell();
    cell.shapes[2].rect.x1 = 376;
    REQUIRE_THROWS_WITH(write_gds(scratch.file("x1.gds"), cell, rules), ContainsSubstring("376"));

    cell = small_cell();
    cell.shapes[2].rect.y0 = 299;
    REQUIRE_THROWS_WITH(write_gds(scratch.file("y0.gds"), cell, rules), ContainsSubstring("299"));

    cell = small_cell();
    cell.labels[0].x = 241;
    REQUIRE_THROWS_WITH(write_gds(scratch.file("label.gds"), cell, rules), ContainsSubstring("241"));

    cell = small_cell();
    cell.shapes[2].rect.x1 = 380;
    cell.labels[0].x = 245;
    REQUIRE_NOTHROW(write_gds(scratch.file("on_grid.gds"), cell, rules));
    CHECK(fs::exists(scratch.file("on_grid.gds")));
}

TEST_CASE("gds: a coordinate beyond 32 bits throws", "[gds]") {
    Scratch scratch("range");
    Rules rules = rule_file();
    CellLayout cell = small_cell();

    cell.shapes[2].rect.x1 = 2147483645;
    REQUIRE_NOTHROW(write_gds(scratch.file("inside.gds"), cell, rules));

    cell.shapes[2].rect.x1 = 2147483650;
    REQUIRE_THROWS_WITH(write_gds(scratch.file("outside.gds"), cell, rules), ContainsSubstring("range"));

    cell = small_cell();
    cell.shapes[2].rect.x0 = -2147483650;
    REQUIRE_THROWS_WITH(write_gds(scratch.file("below.gds"), cell, rules), ContainsSubstring("range"));
}

TEST_CASE("gds: a degenerate rectangle throws", "[gds]") {
    Scratch scratch("degenerate");
    Rules rules = rule_file();
    const std::vector<Rect> bad = {
        {105, 300, 105, 1040},   // zero width
        {375, 300, 105, 1040},   // x reversed
        {105, 300, 375, 300},    // zero height
        {105, 1040, 375, 300},   // y reversed
    };
    for (const Rect& rect : bad) {
        INFO(rect.x0 << " " << rect.y0 << " " << rect.x1 << " " << rect.y1);
        CellLayout cell = small_cell();
        cell.shapes[2].rect = rect;
        REQUIRE_THROWS_WITH(write_gds(scratch.file("cell.gds"), cell, rules),
                            ContainsSubstring("degenerate"));
    }
    CHECK(fs::is_empty(scratch.folder));
}

TEST_CASE("gds: an empty cell name or label text throws", "[gds]") {
    Scratch scratch("names");
    Rules rules = rule_file();

    CellLayout cell = small_cell();
    cell.name.clear();
    REQUIRE_THROWS(write_gds(scratch.file("cell.gds"), cell, rules));

    cell = small_cell();
    cell.labels[0].text.clear();
    REQUIRE_THROWS_WITH(write_gds(scratch.file("cell.gds"), cell, rules), ContainsSubstring("no text"));
    CHECK(fs::is_empty(scratch.folder));
}

TEST_CASE("gds: a database unit other than 1 nm throws", "[gds]") {
    Scratch scratch("dbu");
    Rules rules = Rules::load(root + "/tests/cases/writers/coarse_dbu.toml");
    REQUIRE_THROWS_WITH(write_gds(scratch.file("cell.gds"), small_cell(), rules),
                        ContainsSubstring("dbu_um"));
    CHECK(fs::is_empty(scratch.folder));
}

TEST_CASE("gds: a folder that does not exist throws", "[gds]") {
    Scratch scratch("no_folder");
    std::string path = scratch.file("missing/cell.gds");
    REQUIRE_THROWS_WITH(write_gds(path, small_cell(), rule_file()), ContainsSubstring("cannot open"));
    CHECK_FALSE(fs::exists(path));
}

TEST_CASE("gds: a new write replaces the old file whole", "[gds]") {
    Scratch scratch("replace");
    Rules rules = rule_file();
    std::string path = scratch.file("cell.gds");

    CellLayout cell = small_cell();
    write_gds(path, cell, rules);
    auto before = read_bytes(path);

    cell.shapes.push_back({"Metal9", {0, 0, 480, 480}, ""});
    REQUIRE_THROWS(write_gds(path, cell, rules));
    CHECK(read_bytes(path) == before);
    CHECK_FALSE(fs::exists(path + ".part"));
}

TEST_CASE("gds: KLayout reads the file", "[gds][klayout]") {
    const char* python = std::getenv("PYTHON_EXE");
    if (python == nullptr || *python == '\0')
        FAIL("PYTHON_EXE is not set; it must name a Python that has the klayout module");
    REQUIRE(fs::exists(python));

    Scratch scratch("klayout");
    std::string gds = scratch.file("cell.gds");
    std::string report = scratch.file("report.txt");
    write_gds(gds, small_cell(), rule_file());

    // Double quotes only inside the script, because the shell gets it in single quotes.
    const std::string script =
        "import sys\n"
        "import klayout.db as db\n"
        "layout = db.Layout()\n"
        "layout.read(sys.argv[1])\n"
        "tops = layout.top_cells()\n"
        "print(len(tops), tops[0].name, layout.dbu)\n"
        "box = tops[0].bbox()\n"
        "print(box.left, box.bottom, box.right, box.top)\n"
        "counts = []\n"
        "for index in layout.layer_indexes():\n"
        "    info = layout.get_info(index)\n"
        "    counts.append((info.layer, info.datatype, tops[0].shapes(index).size()))\n"
        "for layer, datatype, count in sorted(counts):\n"
        "    print(\"%d/%d %d\" % (layer, datatype, count))\n";
    std::string command = "'" + std::string(python) + "' -c '" + script + "' '" + gds + "' > '" +
                          report + "' 2>&1";
    int status = std::system(command.c_str());

    std::ifstream in(report);
    std::string output((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    INFO(output);
    REQUIRE(status == 0);
    CHECK(output ==
          "1 JU_TEST 0.001\n"
          "0 -150 480 2940\n"
          "1/0 1\n"
          "8/0 2\n"
          "8/25 1\n"
          "189/4 1\n");
}
