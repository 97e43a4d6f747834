// ---------------------------------------------------------------------------
// test_netlist.cpp : unit tests of the SPICE subcircuit reader
// ---------------------------------------------------------------------------
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <fstream>

#include "gen_helpers.h"
#include "netlist.h"
#include "rules.h"

using namespace jutick;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;

namespace {

const std::string cases = jutick_test::root + "/tests/cases/netlist/";

const Rules& rules()
{
    static const Rules loaded = Rules::load(jutick_test::root + "/rules/jutick.toml");
    return loaded;
}

}  // namespace

TEST_CASE("netlist: correct inverter", "[netlist]")
{
    const Subckt cell = read_subckt(cases + "inv.spice", "JU_INV_X1", rules());
    CHECK(cell.name == "JU_INV_X1");
    CHECK(cell.ports == std::vector<std::string>{"A", "Y", "VDD", "VSS"});
    REQUIRE(cell.devices.size() == 2);

    const Device& n = cell.devices[0];
    CHECK(n.name == "XMN1");
    CHECK(n.model == "sg13_lv_nmos");
    CHECK_FALSE(n.pmos);
    CHECK(n.drain == "Y");
    CHECK(n.gate == "A");
    CHECK(n.source == "VSS");
    CHECK(n.bulk == "VSS");
    CHECK_THAT(n.w_um, WithinAbs(0.30, 1e-12));
    CHECK_THAT(n.l_um, WithinAbs(0.13, 1e-12));

    const Device& p = cell.devices[1];
    CHECK(p.name == "XMP1");
    CHECK(p.pmos);
    CHECK(p.bulk == "VDD");
    CHECK_THAT(p.w_um, WithinAbs(0.45, 1e-12));
}

TEST_CASE("netlist: continuation lines, comments and SI suffixes", "[netlist]")
{
    const Subckt cell = read_subckt(cases + "continuation.spice", "JU_NAND2_X1", rules());
    CHECK(cell.ports == std::vector<std::string>{"A", "B", "Y", "VDD", "VSS"});
    REQUIRE(cell.devices.size() == 4);

    const std::vector<std::string> names = {"MN1", "MN2", "mP1", "XMP2"};
    const std::vector<bool> pmos = {false, false, true, true};
    const std::vector<double> widths = {0.5, 0.5, 0.45, 0.45};
    for (std::size_t i = 0; i < names.size(); ++i) {
        CHECK(cell.devices[i].name == names[i]);
        CHECK(cell.devices[i].pmos == pmos[i]);
        CHECK(cell.devices[i].w_um == widths[i]);
        CHECK(cell.devices[i].l_um == 0.13);
    }
    CHECK(cell.devices[1].drain == "N1");

    const Subckt buffer = read_subckt(cases + "continuation.spice", "JU_BUF_X1", rules());
    CHECK(buffer.devices.size() == 1);
}

TEST_CASE("netlist: garbled subcircuits fail with line and fault", "[netlist]")
{
    const std::string path = cases + "garbled.spice";
    auto read = [&](const std::string& name) { return read_subckt(path, name, rules()); };

    REQUIRE_THROWS_AS(read("SHORT_LINE"), NetlistError);
    REQUIRE_THROWS_WITH(read("SHORT_LINE"), ContainsSubstring(path + ":5: garbled device line"));
    REQUIRE_THROWS_WITH(read("NO_EQUALS"),
                        ContainsSubstring(path + ":9: garbled parameter w of XMN1"));
    REQUIRE_THROWS_WITH(read("BAD_NUMBER"),
                        ContainsSubstring(path + ":13: bad number 0.3q for w of XMN1"));
    REQUIRE_THROWS_WITH(read("PARAMS_LINE"),
                        ContainsSubstring(path + ":16: parameters on the .subckt line"));
    REQUIRE_THROWS_WITH(read("DUPLICATE_INSTANCE"),
                        ContainsSubstring(path + ":22: duplicate instance name XMN1"));
    REQUIRE_THROWS_WITH(read("DUPLICATE_PORT"), ContainsSubstring(path + ":25: duplicate port A"));
    REQUIRE_THROWS_WITH(read("UNKNOWN_PARAMETER"),
                        ContainsSubstring(path + ":30: unknown parameter nf of XMN1"));
    REQUIRE_THROWS_WITH(read("NO_LENGTH"), ContainsSubstring(path + ":34: XMN1 has no l"));
    REQUIRE_THROWS_WITH(read("RESISTOR"), ContainsSubstring(path + ":38: unsupported line R1"));
    REQUIRE_THROWS_WITH(read("TWO_MULTIPLIERS"),
                        ContainsSubstring(path + ":46: m=2 of XMN1 is not supported"));
}

TEST_CASE("netlist: garbled text outside a subcircuit fails", "[netlist]")
{
    const std::string text = "* title\n"
                             "stray words\n"
                             ".subckt JU_INV_X1 A Y VDD VSS\n"
                             ".ends\n";
    REQUIRE_THROWS_WITH(parse_subckt(text, "memory.spice", "JU_INV_X1", rules()),
                        ContainsSubstring("memory.spice:2: unexpected line outside a subcircuit"));

    const std::string nested = ".subckt A X\n.subckt B Y\n.ends\n.ends\n";
    REQUIRE_THROWS_WITH(parse_subckt(nested, "memory.spice", "A", rules()),
                        ContainsSubstring("memory.spice:2: nested .subckt"));

    const std::string dangling = "+ w=1u\n.subckt A X\n.ends\n";
    REQUIRE_THROWS_WITH(parse_subckt("* title\n" + dangling, "memory.spice", "A", rules()),
                        ContainsSubstring("memory.spice:2: continuation line"));
}

TEST_CASE("netlist: unknown device model fails", "[netlist]")
{
    const std::string path = cases + "unknown_model.spice";
    REQUIRE_THROWS_AS(read_subckt(path, "JU_INV_X1", rules()), NetlistError);
    REQUIRE_THROWS_WITH(read_subckt(path, "JU_INV_X1", rules()),
                        ContainsSubstring(path + ":5: unknown device model nokit_nmos of XMN1"));
}

TEST_CASE("netlist: missing subcircuit fails", "[netlist]")
{
    const std::string path = cases + "inv.spice";
    REQUIRE_THROWS_AS(read_subckt(path, "JU_NOR2_X1", rules()), NetlistError);
    REQUIRE_THROWS_WITH(read_subckt(path, "JU_NOR2_X1", rules()),
                        ContainsSubstring(path + ": no subcircuit JU_NOR2_X1"));
}

TEST_CASE("netlist: missing .ends fails", "[netlist]")
{
    const std::string path = cases + "missing_ends.spice";
    REQUIRE_THROWS_AS(read_subckt(path, "JU_INV_X1", rules()), NetlistError);
    REQUIRE_THROWS_WITH(read_subckt(path, "JU_INV_X1", rules()),
                        ContainsSubstring(path + ":4: subcircuit JU_INV_X1 has no .ends"));
}

TEST_CASE("netlist: ng=2 refused", "[netlist]")
{
    const std::string path = cases + "garbled.spice";
    REQUIRE_THROWS_AS(read_subckt(path, "TWO_FINGERS", rules()), NetlistError);
    REQUIRE_THROWS_WITH(read_subckt(path, "TWO_FINGERS", rules()),
                        ContainsSubstring(path + ":42: ng=2 of XMN1 is not supported, only 1"));
}

// devices.nmos_max is 0.74 um and devices.pmos_max 0.68 um
TEST_CASE("netlist: a device wider than one finger is refused as it is read", "[netlist]")
{
    const std::string path = cases + "finger.spice";
    const Subckt at_limit = read_subckt(path, "AT_LIMIT", rules());
    CHECK_THAT(at_limit.devices[0].w_um, WithinAbs(0.74, 1e-12));
    CHECK_THAT(at_limit.devices[1].w_um, WithinAbs(0.68, 1e-12));

    REQUIRE_THROWS_AS(read_subckt(path, "WIDE_NMOS", rules()), NetlistError);
    CHECK_THROWS_WITH(read_subckt(path, "WIDE_NMOS", rules()),
                      ContainsSubstring(path + ":10: XMN1 is 0.745 um wide, wider than one finger allows "
                                               "(devices.nmos_max = 0.74 um)"));
    CHECK_THROWS_WITH(read_subckt(path, "WIDE_PMOS", rules()),
                      ContainsSubstring(path + ":16: XMP1 is 0.685 um wide, wider than one finger allows "
                                               "(devices.pmos_max = 0.68 um)"));
}

TEST_CASE("netlist: missing file fails", "[netlist]")
{
    const std::string path = cases + "nokit.spice";
    REQUIRE_THROWS_WITH(read_subckt(path, "JU_INV_X1", rules()),
                        ContainsSubstring(path + ": cannot read the netlist"));
}

// ---- placement partitions ------------------------------------------------

TEST_CASE("partitions: read in order, by device name", "[netlist]")
{
    Subckt cell = read_subckt(cases + "inv.spice", "JU_INV_X1", rules());
    read_partitions(cases + "inv.partitions", cell);
    const std::vector<std::vector<size_t>> expected{{1}, {0}};
    CHECK(cell.partitions == expected);
}

TEST_CASE("partitions: an unknown or repeated device, a bare name or a missing file is refused", "[netlist]")
{
    Subckt cell = read_subckt(cases + "inv.spice", "JU_INV_X1", rules());
    CHECK_THROWS_WITH(read_partitions(cases + "inv_unknown.partitions", cell),
                      ContainsSubstring("inv_unknown.partitions:2") && ContainsSubstring("no device XMN9"));
    cell.partitions.clear();
    CHECK_THROWS_WITH(read_partitions(cases + "inv_twice.partitions", cell),
                      ContainsSubstring("inv_twice.partitions:2") && ContainsSubstring("XMP1 is in two partitions"));
    cell.partitions.clear();
    CHECK_THROWS_WITH(read_partitions(cases + "inv_empty.partitions", cell),
                      ContainsSubstring("partition down names no device"));
    CHECK_THROWS_WITH(read_partitions(cases + "none.partitions", cell), ContainsSubstring("cannot read the partitions"));
}

// ===========================================================================
// Cell options
// ===========================================================================
namespace {

// the options of the inverter from `text`, written to `name` in `scratch`
Subckt with_options(const jutick_test::Scratch& scratch, const std::string& name, const std::string& text)
{
    const std::string path = scratch.file(name);
    std::ofstream(path) << text;
    Subckt cell = read_subckt(cases + "inv.spice", "JU_INV_X1", rules());
    read_options(path, cell);
    return cell;
}

}  // namespace

TEST_CASE("options: Metal2 and a start width, each with its basis", "[netlist]")
{
    jutick_test::Scratch scratch("options_good");
    const Subckt cell = with_options(scratch, "good.options",
                                     "# beside the schematic\n"
                                     "[metal2]\n"
                                     "basis = \"routing at 12 columns, attempt 1, seed 7: unsat at 5.78e8\"\n"
                                     "\n"
                                     "[start]\n"
                                     "columns = 12\n"
                                     "basis = \"routing at 11 columns, attempt 1, seed 7: unknown (canceled) at 2e9\"\n");
    CHECK(cell.options.metal2);
    CHECK(cell.options.metal2_basis == "routing at 12 columns, attempt 1, seed 7: unsat at 5.78e8");
    CHECK(cell.options.start_columns == 12);
    CHECK(cell.options.start_basis == "routing at 11 columns, attempt 1, seed 7: unknown (canceled) at 2e9");

    const Subckt start_only = with_options(scratch, "start.options", "[start]\ncolumns = 1\nbasis = \"b\"\n");
    CHECK_FALSE(start_only.options.metal2);
    CHECK(start_only.options.start_columns == 1);

    const Subckt metal2_only = with_options(scratch, "metal2.options", "[metal2]\nbasis = \"b\"\n");
    CHECK(metal2_only.options.metal2);
    CHECK(metal2_only.options.start_columns == 0);

    const Subckt none = with_options(scratch, "empty.options", "# nothing stated\n");
    CHECK_FALSE(none.options.metal2);
    CHECK(none.options.start_columns == 0);
}

TEST_CASE("options: an unknown or garbled entry, or a missing file, fails naming the file and the key", "[netlist]")
{
    jutick_test::Scratch scratch("options_bad");
    struct Case {
        const char* what;
        std::string text;
        std::string says;
    };
    const std::vector<Case> bad = {
        {"unknown table", "[route]\nbasis = \"b\"\n", "route is no option"},
        {"key at the top", "columns = 3\n", "columns is no option"},
        {"table as a key", "start = 3\n", "start is not a table"},
        {"unknown key of start", "[start]\ncolumns = 3\nbasis = \"b\"\nwidth = 4\n", "start.width is no option"},
        {"columns under metal2", "[metal2]\nbasis = \"b\"\ncolumns = 3\n", "metal2.columns is no option"},
        {"metal2 without basis", "[metal2]\n", "metal2.basis is missing"},
        {"metal2 basis empty", "[metal2]\nbasis = \"\"\n", "metal2.basis is empty"},
        {"metal2 basis blank", "[metal2]\nbasis = \"  \"\n", "metal2.basis is empty"},
        {"metal2 basis a number", "[metal2]\nbasis = 3\n", "metal2.basis is not a string"},
        {"start without columns", "[start]\nbasis = \"b\"\n", "start.columns is missing"},
        {"start without basis", "[start]\ncolumns = 3\n", "start.basis is missing"},
        {"start basis empty", "[start]\ncolumns = 3\nbasis = \"\"\n", "start.basis is empty"},
        {"columns a string", "[start]\ncolumns = \"12\"\nbasis = \"b\"\n", "start.columns is not an integer"},
        {"columns a float", "[start]\ncolumns = 12.0\nbasis = \"b\"\n", "start.columns is not an integer"},
        {"columns zero", "[start]\ncolumns = 0\nbasis = \"b\"\n", "start.columns = 0 is out of range"},
        {"columns negative", "[start]\ncolumns = -3\nbasis = \"b\"\n", "start.columns = -3 is out of range"},
        {"columns just past 1000", "[start]\ncolumns = 1001\nbasis = \"b\"\n", "start.columns = 1001 is out of range"},
        {"garbled TOML", "[start\ncolumns = 3\n", ":1: garbled options"},
    };
    for (const Case& c : bad) {
        INFO(c.what);
        const std::string name = std::string(c.what) + ".options";
        REQUIRE_THROWS_AS(with_options(scratch, name, c.text), NetlistError);
        CHECK_THROWS_WITH(with_options(scratch, name, c.text),
                          ContainsSubstring(scratch.file(name)) && ContainsSubstring(c.says));
    }

    // columns at the edges of its range
    CHECK(with_options(scratch, "edge.options", "[start]\ncolumns = 1000\nbasis = \"b\"\n").options.start_columns == 1000);

    Subckt cell = read_subckt(cases + "inv.spice", "JU_INV_X1", rules());
    const std::string absent = scratch.file("absent.options");
    REQUIRE_THROWS_AS(read_options(absent, cell), NetlistError);
    CHECK_THROWS_WITH(read_options(absent, cell), ContainsSubstring(absent + ": cannot read the options"));
}
