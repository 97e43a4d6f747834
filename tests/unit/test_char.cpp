// ---------------------------------------------------------------------------
// test_char.cpp : unit tests of the characteriser without ngspice
// ---------------------------------------------------------------------------
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <filesystem>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "char_helpers.h"
#include "config.h"
#include "deck.h"
#include "liberty.h"
#include "logic.h"
#include "ngspice.h"
#include "tables.h"
#include "views.h"

using namespace jutick::character;
using namespace jutick_test;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;
using Catch::Matchers::WithinRel;

namespace {

const std::string typical = "typ_1p20V_25C";

// ---- setup reader ----------------------------------------------------------

void require_setup_fails(const std::string& path, const std::string& message)
{
    REQUIRE_THROWS_WITH(CharConfig::load(path), ContainsSubstring(path) && ContainsSubstring(message));
}

// ---- functions ---------------------------------------------------------------

// the function's value in every state of `inputs`, in all_states order
std::string truth(const std::string& text, const std::vector<std::string>& inputs)
{
    const Function function = Function::parse(text);
    std::string bits;
    for (const Levels& levels : all_states(inputs))
        bits += function.eval(levels) ? '1' : '0';
    return bits;
}

std::vector<Arc> arcs_of(const std::vector<std::string>& inputs, const std::string& output, const std::string& text)
{
    return combinational_arcs(inputs, {{output, Function::parse(text)}});
}

// ---- decks -------------------------------------------------------------------

std::size_t lines_starting(const std::string& text, const std::string& start)
{
    std::istringstream lines(text);
    std::string line;
    std::size_t count = 0;
    while (std::getline(lines, line))
        if (line.rfind(start, 0) == 0)
            ++count;
    return count;
}

// ---- reduction ---------------------------------------------------------------

// A cell of small.toml at the typical corner, with a plausible value for
// every key of its deck. Tests change single values before reducing.
struct Measured {
    CharConfig config = small_setup();
    Corner corner;
    CellSetup cell;
    std::map<std::string, double> values;

    Measured(const std::string& name, const std::string& netlist)
    {
        corner = config.corner(typical);
        cell = CellSetup::read(config, name, netlist);
        for (const std::string& key : combinational_deck(config, corner, cell).keys)
            values[key] = 0;

        for (std::size_t state = 0; state < all_states(cell.inputs).size(); ++state) {
            values.at(leakage_key(state)) = 30e-12;
            values.at(supply_leakage_key(state)) = 20e-12;
        }

        const double vdd = corner.vdd;
        for (std::size_t a = 0; a < cell.arcs.size(); ++a) {
            for (std::size_t c = 0; c < cell.arcs[a].cases.size(); ++c) {
                const bool high = cell.arcs[a].cases[c].output_high_after_rise;
                for (std::size_t point = 0; point < points(); ++point) {
                    set(a, c, point, "d1", 20e-12);
                    set(a, c, point, "s1", 30e-12);
                    set(a, c, point, "v1", high ? vdd : 0);
                    set(a, c, point, "qs1", high ? -12e-15 : -1e-15);
                    set(a, c, point, "ql1", high ? 10e-15 : -10e-15);
                    set(a, c, point, "qi1", -2e-15);
                    set(a, c, point, "d2", 22e-12);
                    set(a, c, point, "s2", 33e-12);
                    set(a, c, point, "v2", high ? 0 : vdd);
                    set(a, c, point, "qs2", high ? -1e-15 : -12e-15);
                    set(a, c, point, "ql2", high ? -10e-15 : 10e-15);
                    set(a, c, point, "qi2", 2e-15);
                }
            }
        }
    }

    std::size_t points() const { return config.slew_ns.size() * config.load_pf.size(); }

    void set(std::size_t arc, std::size_t arc_case, std::size_t point, const std::string& name, double value)
    {
        values.at(point_key(arc, arc_case, point, name)) = value;
    }

    CellResult reduced() const { return reduce(config, corner, cell, values); }
};

Measured inverter() { return Measured("JU_INV_X1", char_cases + "inv.spice"); }
Measured buffer() { return Measured("JU_BUF_X1", char_cases + "ports.spice"); }
Measured xnor2() { return Measured("JU_XNOR2_X1", char_cases + "ports.spice"); }

// ---- Liberty -----------------------------------------------------------------

// an inverter on the grid of small.toml, with values of more than six digits
CellResult inverter_result()
{
    CellResult result;
    result.cell = "JU_INV_X1";
    result.corner = typical;
    result.slew_ns = {0.02, 0.1};
    result.load_pf = {0.001, 0.01};
    result.inputs = {{"A", 0.00163012345, 0.00161987654, 0.00160123456, 0.00164987654, 0.00159876543,
                      0.00162345678}};
    result.outputs = {{"Y", "!A"}};

    ArcResult arc;
    arc.type = "combinational";
    arc.input = "A";
    arc.output = "Y";
    arc.sense = "negative_unate";
    arc.cell_rise = {{0.0201654321, 0.0615643219}, {0.0416865432, 0.0963491234}};
    arc.rise_transition = {{0.0263456789, 0.0987654321}, {0.0576543219, 0.121234567}};
    arc.cell_fall = {{0.0189399876, 0.0531104321}, {0.0411289012, 0.0893991234}};
    arc.fall_transition = {{0.0171234567, 0.0712345678}, {0.0498765432, 0.0923456789}};
    arc.rise_energy = {{0.00123456789, 0.00134567891}, {0.00145678912, 0.00156789123}};
    arc.fall_energy = {{0.000987654321, 0.000876543219}, {0.000765432198, 0.000654321987}};
    result.arcs = {arc};
    result.leakage = {{"!A", 20.4763123}, {"A", 48.6146789}};
    return result;
}

LibGroup inverter_library(const CharConfig& config)
{
    LibraryCell cell;
    cell.spec = config.cell("JU_INV_X1");
    cell.area = 4.2336;
    cell.result = inverter_result();
    const std::string text = write_liberty(config, config.corner(typical), {cell}, "unit test");
    return parse_liberty(text, "inverter.lib");
}

const LibGroup& only(const LibGroup& group, const std::string& type)
{
    const std::vector<const LibGroup*> found = group.children(type);
    REQUIRE(found.size() == 1);
    return *found[0];
}

double number_of(const LibGroup& group, const std::string& name)
{
    const std::string* text = group.attribute(name);
    REQUIRE(text);
    return parse_list(*text, name).at(0);
}

void check_table(const LibGroup& group, const std::string& type, const Table& written)
{
    const LibTable table = read_table(only(group, type), type);
    REQUIRE(table.values.size() == written.size());
    for (std::size_t i = 0; i < written.size(); ++i) {
        REQUIRE(table.values[i].size() == written[i].size());
        for (std::size_t j = 0; j < written[i].size(); ++j)
            CHECK_THAT(table.values[i][j], WithinRel(written[i][j], 5e-6));
    }
}

}  // namespace

// ---- setup reader ----------------------------------------------------------

TEST_CASE("char config: the small setup loads", "[char]")
{
    const CharConfig config = small_setup();
    CHECK(config.library == "jutest");
    CHECK(config.osdi.size() == 2);
    CHECK(config.corners.size() == 2);
    CHECK(config.corner("slow_1p08V_125C").process == "ss");
    CHECK(config.corner(typical).vdd == 1.2);
    CHECK(config.slew_ns == std::vector<double>{0.02, 0.1});
    CHECK(config.load_pf == std::vector<double>{0.001, 0.01});
    CHECK(config.capacitance_at == std::pair<std::size_t, std::size_t>(1, 0));
    CHECK(config.specify_at == std::pair<std::size_t, std::size_t>(0, 1));
    CHECK(config.window.settle_tolerance == 0.01);
    CHECK(config.cells.size() == 5);
    CHECK(config.cell("JU_INV_X1").outputs.at(0).function == "!A");
    CHECK(config.cell("JU_FILL1").physical == "filler");
    CHECK(config.cell("JU_FILL1").outputs.empty());
    CHECK(config.section_of(config.corner(typical)) == "mos_tt");
    CHECK_THROWS_WITH(config.cell("JU_NONE"), ContainsSubstring("no cell JU_NONE"));
}

TEST_CASE("char config: a missing or garbled file fails", "[char]")
{
    require_setup_fails(char_cases + "no_such.toml", "not readable as TOML");
    require_setup_fails(char_cases + "garbled.toml", "not readable as TOML");
}

TEST_CASE("char config: a grid must rise through two positive points", "[char]")
{
    const std::string folder = char_folder("config_grid");
    require_setup_fails(setup_with(folder, {{"slew_ns", "[0.02, 0.02]"}}), "grid.slew_ns does not rise at [1]");
    require_setup_fails(setup_with(folder, {{"load_pf", "[0.01, 0.001]"}}), "grid.load_pf does not rise at [1]");
    require_setup_fails(setup_with(folder, {{"slew_ns", "[0.02]"}}), "grid.slew_ns needs at least two points");
    require_setup_fails(setup_with(folder, {{"load_pf", "[-0.001, 0.01]"}}),
                        "grid.load_pf[0] is not a positive number");
    require_setup_fails(setup_with(folder, {{"slew_ns", "[0, 0.1]"}}), "grid.slew_ns[0] is not a positive number");
}

TEST_CASE("char config: index pairs must lie inside the grid", "[char]")
{
    const std::string folder = char_folder("config_index");
    require_setup_fails(setup_with(folder, {{"capacitance_at", "[2, 0]"}}), "grid.capacitance_at lies outside the grid");
    require_setup_fails(setup_with(folder, {{"specify_at", "[0, 2]"}}), "grid.specify_at lies outside the grid");

    const CharConfig config = CharConfig::load(setup_with(folder, {{"capacitance_at", "[1, 1]"},
                                                                   {"specify_at", "[1, 1]"}}));
    CHECK(config.capacitance_at == std::pair<std::size_t, std::size_t>(1, 1));
    CHECK(config.specify_at == std::pair<std::size_t, std::size_t>(1, 1));
}

TEST_CASE("char config: settle_tolerance must stay below half of vdd", "[char]")
{
    const std::string folder = char_folder("config_tolerance");
    require_setup_fails(setup_with(folder, {{"settle_tolerance", "0.5"}}),
                        "window.settle_tolerance must lie between 0 and 0.5 of vdd");
    CHECK(CharConfig::load(setup_with(folder, {{"settle_tolerance", "0.49"}})).window.settle_tolerance == 0.49);
}

TEST_CASE("char config: a physical cell with outputs fails", "[char]")
{
    const std::string folder = char_folder("config_physical");
    const std::string path = setup_with(folder, {}, "\n[[cell]]\nname = \"JU_FILL2\"\nphysical = \"filler\"\n"
                                                    "outputs = { Y = \"1\" }\n");
    require_setup_fails(path, "cell JU_FILL2 is physical and has outputs");
}

TEST_CASE("char config: a cell listed twice fails", "[char]")
{
    const std::string folder = char_folder("config_twice");
    const std::string path = setup_with(folder, {}, "\n[[cell]]\nname = \"JU_INV_X1\"\noutputs = { Y = \"!A\" }\n");
    require_setup_fails(path, "cell JU_INV_X1 is listed twice");
}

// ---- functions and arcs ----------------------------------------------------

TEST_CASE("char function: operators, precedence and constants", "[char]")
{
    CHECK(truth("!A", {"A"}) == "10");
    CHECK(truth("A", {"A"}) == "01");
    CHECK(truth("A'", {"A"}) == "10");
    CHECK(truth("!(A&B)", {"A", "B"}) == "1110");
    CHECK(truth("A^B", {"A", "B"}) == "0110");
    CHECK(truth("A B", {"A", "B"}) == "0001");
    CHECK(truth("A|B&C", {"A", "B", "C"}) == "00011111");
    CHECK(truth("0", {}) == "0");
    CHECK(truth("1", {}) == "1");
    CHECK(Function::parse("A|B&C").names() == std::set<std::string>{"A", "B", "C"});
    CHECK(Function::parse("1").names().empty());
}

TEST_CASE("char function: garbled text fails with the reason", "[char]")
{
    CHECK_THROWS_WITH(Function::parse("A&"), ContainsSubstring("function 'A&': ends early"));
    CHECK_THROWS_WITH(Function::parse("(A"), ContainsSubstring("function '(A': missing ')'"));
    CHECK_THROWS_WITH(Function::parse("A)"), ContainsSubstring("function 'A)': unexpected ')'"));
    CHECK_THROWS_WITH(Function::parse("1A"), ContainsSubstring("function '1A': '1A' is no name"));
    CHECK_THROWS_WITH(Function::parse(""), ContainsSubstring("function '': ends early"));
}

TEST_CASE("char function: eval without a level throws", "[char]")
{
    const Function function = Function::parse("A&B");
    CHECK_THROWS_WITH(function.eval({{"A", true}}), ContainsSubstring("function 'A&B': no level for B"));
    CHECK(function.eval({{"A", true}, {"B", true}}));
}

TEST_CASE("char function: eval without a level throws wherever the name stands", "[char]")
{
    CHECK_THROWS(Function::parse("A&B").eval({{"A", false}}));
    CHECK_THROWS(Function::parse("A|B").eval({{"A", true}}));
}

TEST_CASE("char arcs: inverter and buffer give one unate arc", "[char]")
{
    const std::vector<Arc> inverter = arcs_of({"A"}, "Y", "!A");
    REQUIRE(inverter.size() == 1);
    CHECK(inverter[0].input == "A");
    CHECK(inverter[0].output == "Y");
    CHECK(inverter[0].type == "combinational");
    CHECK(inverter[0].sense == "negative_unate");
    REQUIRE(inverter[0].cases.size() == 1);
    CHECK(inverter[0].cases[0].side.empty());
    CHECK_FALSE(inverter[0].cases[0].output_high_after_rise);

    const std::vector<Arc> buffer = arcs_of({"A"}, "X", "A");
    REQUIRE(buffer.size() == 1);
    CHECK(buffer[0].sense == "positive_unate");
    REQUIRE(buffer[0].cases.size() == 1);
    CHECK(buffer[0].cases[0].output_high_after_rise);
}

TEST_CASE("char arcs: NAND2 has one case per arc, XOR2 two", "[char]")
{
    const std::vector<Arc> nand = arcs_of({"A", "B"}, "Y", "!(A&B)");
    REQUIRE(nand.size() == 2);
    for (const Arc& arc : nand) {
        CHECK(arc.sense == "negative_unate");
        REQUIRE(arc.cases.size() == 1);
        const std::string side = arc.input == "A" ? "B" : "A";
        CHECK(arc.cases[0].side == Levels{{side, true}});
    }

    const std::vector<Arc> exclusive = arcs_of({"A", "B"}, "Y", "A^B");
    REQUIRE(exclusive.size() == 2);
    for (const Arc& arc : exclusive) {
        CHECK(arc.sense == "non_unate");
        REQUIRE(arc.cases.size() == 2);
        CHECK(arc.cases[0].output_high_after_rise != arc.cases[1].output_high_after_rise);
    }
}

TEST_CASE("char arcs: unknown names throw and idle inputs give no arc", "[char]")
{
    CHECK_THROWS_WITH(arcs_of({"A"}, "Y", "A&C"),
                      ContainsSubstring("output Y: function 'A&C' names C, which is no input of the cell"));

    const std::vector<Arc> arcs = arcs_of({"A", "B"}, "Y", "!A");
    REQUIRE(arcs.size() == 1);
    CHECK(arcs[0].input == "A");
    CHECK(arcs[0].cases.size() == 2);
}

TEST_CASE("char arcs: state order and when text", "[char]")
{
    const std::vector<Levels> states = all_states({"A", "B"});
    REQUIRE(states.size() == 4);
    CHECK(states[0] == Levels{{"A", false}, {"B", false}});
    CHECK(states[1] == Levels{{"A", false}, {"B", true}});
    CHECK(states[2] == Levels{{"A", true}, {"B", false}});
    CHECK(states[3] == Levels{{"A", true}, {"B", true}});

    CHECK(when_of({{"A", true}, {"B", false}}, {"A", "B"}) == "A&!B");
    CHECK(when_of({{"A", true}, {"B", false}}, {"B", "A"}) == "!B&A");
    CHECK(when_of({}, {"A"}).empty());
}

// ---- netlist ports ---------------------------------------------------------

TEST_CASE("char ports: continuations, case and parameters", "[char]")
{
    const std::string path = char_cases + "ports.spice";
    CHECK(read_ports(path, "JU_XNOR2_X1") == std::vector<std::string>{"A", "B", "Y", "VDD", "VSS"});
    CHECK(read_ports(path, "JU_NOR2_X1") == std::vector<std::string>{"A", "B", "Y", "VDD", "VSS"});
    CHECK(read_ports(path, "JU_SIZED_X1") == std::vector<std::string>{"A", "Y", "VDD", "VSS"});
}

TEST_CASE("char ports: a missing file or subcircuit fails", "[char]")
{
    const std::string missing = char_cases + "JU_NONE_X1.spice";
    CHECK_THROWS_WITH(read_ports(missing, "JU_NONE_X1"),
                      ContainsSubstring("no netlist " + missing + " for JU_NONE_X1 (signoff extract writes it)"));
    CHECK_THROWS_WITH(read_ports(char_cases + "inv.spice", "JU_BUF_X1"),
                      ContainsSubstring(char_cases + "inv.spice: no subcircuit JU_BUF_X1"));
}

// ---- point timing ----------------------------------------------------------

TEST_CASE("char timing: ramp, window and stop", "[char]")
{
    Window window;
    window.start_ns = 0.05;
    window.settle_ns = 1.0;
    window.settle_ns_per_pf = 20.0;
    window.step_fraction = 15;
    window.step_min_ps = 1;
    window.step_max_ps = 20;

    const PointTiming unloaded = point_timing(window, 0.06, 0);
    CHECK_THAT(unloaded.start, WithinRel(0.05e-9, 1e-12));
    CHECK_THAT(unloaded.ramp, WithinRel(0.1e-9, 1e-12));
    CHECK_THAT(unloaded.window, WithinRel(1.1e-9, 1e-12));

    const PointTiming loaded = point_timing(window, 0.06, 0.01);
    CHECK_THAT(loaded.window, WithinRel(1.3e-9, 1e-12));
    CHECK_THAT(loaded.stop, WithinRel(0.05e-9 + 2 * 1.3e-9 + 10 * loaded.step, 1e-12));
}

TEST_CASE("char timing: the step clamps at both ends of its range", "[char]")
{
    Window window;
    window.step_fraction = 15;
    window.step_ps_per_pf = 100;
    window.step_min_ps = 1;
    window.step_max_ps = 20;

    // ramp over 15 meets 1 ps at a 9 ps slew and 20 ps at a 180 ps slew; a
    // 1 pF load lets the ramp decide
    CHECK_THAT(point_timing(window, 0.0089, 1).step, WithinRel(1e-12, 1e-12));
    CHECK_THAT(point_timing(window, 0.0091, 1).step, WithinRel(0.0091 / 0.6 / 15 * 1e-9, 1e-12));
    CHECK_THAT(point_timing(window, 0.179, 1).step, WithinRel(0.179 / 0.6 / 15 * 1e-9, 1e-12));
    CHECK_THAT(point_timing(window, 0.181, 1).step, WithinRel(20e-12, 1e-12));
}

TEST_CASE("char timing: a small load bounds the step", "[char]")
{
    Window window;
    window.step_fraction = 15;
    window.step_ps_per_pf = 100;
    window.step_min_ps = 1;
    window.step_max_ps = 20;

    // at a 179 ps slew the ramp gives 19.89 ps, which 1 ps plus 100 ps/pF meets at 0.1889 pF
    CHECK_THAT(point_timing(window, 0.179, 0.188).step, WithinRel(19.8e-12, 1e-12));
    CHECK_THAT(point_timing(window, 0.179, 0.190).step, WithinRel(0.179 / 0.6 / 15 * 1e-9, 1e-12));
    CHECK_THAT(point_timing(window, 2.5, 0.001).step, WithinRel(1.1e-12, 1e-12));
    CHECK_THAT(point_timing(window, 2.5, 0).step, WithinRel(1e-12, 1e-12));
}

// ---- decks -------------------------------------------------------------------

TEST_CASE("char deck: corner, netlist, analyses and keys", "[char]")
{
    const CharConfig config = small_setup();
    const Corner& corner = config.corner(typical);
    const CellSetup cell = CellSetup::read(config, "JU_XNOR2_X1", char_cases + "ports.spice");
    CHECK(cell.inputs == std::vector<std::string>{"A", "B"});
    REQUIRE(cell.arcs.size() == 2);
    const Deck deck = combinational_deck(config, corner, cell);

    const std::string netlist = std::filesystem::absolute(char_cases + "ports.spice").lexically_normal().string();
    CHECK_THAT(deck.text, ContainsSubstring("cornerMOSlv.lib mos_tt\n"));
    CHECK_THAT(deck.text, !ContainsSubstring("mos_ss"));
    CHECK_THAT(deck.text, ContainsSubstring("\n.temp 25\n"));
    CHECK_THAT(deck.text, ContainsSubstring("\n.include " + netlist + "\n"));
    CHECK_THAT(deck.text, ContainsSubstring("\nxdut A B Y VDD VSS JU_XNOR2_X1\n"));

    const std::size_t states = 4, points = 4, cases = 2;
    CHECK(lines_starting(deck.text, "op") == states);
    CHECK(lines_starting(deck.text, "tran ") == cell.arcs.size() * cases * points);

    CHECK(deck.keys.size() == 2 * states + cell.arcs.size() * cases * points * point_names.size());
    auto has_key = [&](const std::string& key) {
        return std::find(deck.keys.begin(), deck.keys.end(), key) != deck.keys.end();
    };
    for (std::size_t state = 0; state < states; ++state) {
        CHECK(has_key(leakage_key(state)));
        CHECK(has_key(supply_leakage_key(state)));
    }
    for (std::size_t a = 0; a < cell.arcs.size(); ++a)
        for (std::size_t c = 0; c < cases; ++c)
            for (std::size_t point = 0; point < points; ++point)
                for (const std::string& name : point_names)
                    CHECK(has_key(point_key(a, c, point, name)));
}

TEST_CASE("char deck: each point's transient has its own slew and load", "[char]")
{
    const CharConfig config = small_setup();
    const CellSetup cell = CellSetup::read(config, "JU_INV_X1", char_cases + "inv.spice");
    const std::string text = combinational_deck(config, config.corner(typical), cell).text;

    // the last value given to a parameter before the point's first echo
    auto setting = [&](std::size_t point, const std::string& parameter) {
        const std::size_t echo = text.find("echo \"jc " + point_key(0, 0, point, "d1") + " ");
        REQUIRE(echo != std::string::npos);
        const std::string assignment = "alterparam " + parameter + "=";
        const std::size_t at = text.rfind(assignment, echo);
        REQUIRE(at != std::string::npos);
        return std::stod(text.substr(at + assignment.size()));
    };
    for (std::size_t i = 0; i < 2; ++i) {
        for (std::size_t j = 0; j < 2; ++j) {
            CHECK_THAT(setting(i * 2 + j, "ramp"), WithinRel(config.slew_ns[i] / 0.6 * 1e-9, 1e-9));
            CHECK_THAT(setting(i * 2 + j, "cl_Y"), WithinRel(config.load_pf[j] * 1e-12, 1e-9));
        }
    }
}

TEST_CASE("char deck: the slow corner takes its own section and temperature", "[char]")
{
    const CharConfig config = small_setup();
    const CellSetup cell = CellSetup::read(config, "JU_INV_X1", char_cases + "inv.spice");
    const Deck deck = combinational_deck(config, config.corner("slow_1p08V_125C"), cell);
    CHECK_THAT(deck.text, ContainsSubstring("cornerMOSlv.lib mos_ss\n"));
    CHECK_THAT(deck.text, ContainsSubstring("\n.temp 125\n"));
    CHECK_THAT(deck.text, ContainsSubstring("\nvsupply_VDD VDD 0 1.08\n"));
    CHECK(lines_starting(deck.text, "op") == 2);
    CHECK(lines_starting(deck.text, "tran ") == 4);
}

TEST_CASE("char deck: a netlist without a supply port or file fails", "[char]")
{
    const CharConfig config = small_setup();
    CHECK_THROWS_WITH(CellSetup::read(config, "JU_INV_X1", char_cases + "no_ground.spice"),
                      ContainsSubstring("JU_INV_X1 has no supply port VSS"));

    const std::string missing = char_cases + "JU_NONE_X1.spice";
    CHECK_THROWS_WITH(CellSetup::read(config, "JU_INV_X1", missing),
                      ContainsSubstring("no netlist " + missing + " for JU_INV_X1 (signoff extract writes it)"));
    CHECK_THROWS_WITH(CellSetup::read(config, "JU_FILL1", char_cases + "inv.spice"),
                      ContainsSubstring("JU_FILL1 is a physical cell"));
}

// ---- ngspice output --------------------------------------------------------

namespace {

const std::vector<std::string> two_keys = {"a0.0.0.d1", "leak.0"};
const std::string good_output = "Circuit: * jutick-char ju_inv_x1 at typ_1p20v_25c\n"
                                "No. of Data Rows : 1\n"
                                "jc leak.0 2.04763E-11\n"
                                "jc a0.0.0.d1 2.0165E-11\n";

void require_refused(const std::string& output, int status, const std::string& message)
{
    CHECK_THROWS_WITH(read_values(output, status, two_keys, "run.log"),
                      ContainsSubstring(message) && ContainsSubstring("run.log"));
}

}  // namespace

TEST_CASE("char output: good output gives every value", "[char]")
{
    const std::map<std::string, double> values = read_values(good_output, 0, two_keys, "run.log");
    REQUIRE(values.size() == 2);
    CHECK(values.at("leak.0") == 2.04763e-11);
    CHECK(values.at("a0.0.0.d1") == 2.0165e-11);
}

TEST_CASE("char output: error lines and failed measurements fail", "[char]")
{
    require_refused("Error: unknown subckt: xdut.x1\n" + good_output, 0, "ngspice: Error: unknown subckt: xdut.x1");
    require_refused(good_output + " meas tran d1 trig v(a) val=0.6 rise=1 failed!\n", 0,
                    "ngspice:  meas tran d1 trig v(a) val=0.6 rise=1 failed!");
}

TEST_CASE("char output: empty, repeated and unasked keys fail", "[char]")
{
    require_refused("jc leak.0 2e-11\njc a0.0.0.d1 \n", 0, "missing measurement a0.0.0.d1");
    require_refused(good_output + "jc leak.0 2e-11\n", 0, "ngspice printed leak.0 twice");
    require_refused(good_output + "jc a0.0.0.d2 2e-11\n", 0, "ngspice printed a0.0.0.d2, which the deck does not measure");
    require_refused("jc leak.0 2e-11\n", 0, "missing measurement a0.0.0.d1");
}

TEST_CASE("char output: values that are no numbers fail", "[char]")
{
    require_refused("jc leak.0 1.2.3\njc a0.0.0.d1 2e-11\n", 0, "value of leak.0 is not a number: '1.2.3'");
    require_refused("jc leak.0 nan\njc a0.0.0.d1 2e-11\n", 0, "value of leak.0 is not a number: 'nan'");
}

TEST_CASE("char output: a non-zero exit fails with every value there", "[char]")
{
    require_refused(good_output, 1, "ngspice exited with status 1");
}

// ---- reduction ---------------------------------------------------------------

TEST_CASE("char reduce: delays and slews go to the output's edge, in ns", "[char]")
{
    for (Measured measured : {inverter(), buffer()}) {
        for (std::size_t point = 0; point < measured.points(); ++point) {
            measured.set(0, 0, point, "d1", (25 + point) * 1e-12);
            measured.set(0, 0, point, "s1", (31 + point) * 1e-12);
            measured.set(0, 0, point, "d2", (40 + point) * 1e-12);
            measured.set(0, 0, point, "s2", (47 + point) * 1e-12);
        }
        const CellResult result = measured.reduced();
        REQUIRE(result.arcs.size() == 1);
        const ArcResult& arc = result.arcs[0];

        // input rising gives the inverter's fall and the buffer's rise
        const bool inverting = measured.cell.spec.name == "JU_INV_X1";
        CHECK(arc.sense == (inverting ? "negative_unate" : "positive_unate"));
        const Table& first_delay = inverting ? arc.cell_fall : arc.cell_rise;
        const Table& first_slew = inverting ? arc.fall_transition : arc.rise_transition;
        const Table& second_delay = inverting ? arc.cell_rise : arc.cell_fall;
        const Table& second_slew = inverting ? arc.rise_transition : arc.fall_transition;
        for (std::size_t i = 0; i < 2; ++i) {
            for (std::size_t j = 0; j < 2; ++j) {
                const double point = static_cast<double>(i * 2 + j);
                CHECK_THAT(first_delay[i][j], WithinRel(0.025 + 0.001 * point, 1e-12));
                CHECK_THAT(first_slew[i][j], WithinRel(0.031 + 0.001 * point, 1e-12));
                CHECK_THAT(second_delay[i][j], WithinRel(0.040 + 0.001 * point, 1e-12));
                CHECK_THAT(second_slew[i][j], WithinRel(0.047 + 0.001 * point, 1e-12));
            }
        }
        CHECK(result.transients == 4);
    }
}

TEST_CASE("char reduce: the output must settle to within the tolerance", "[char]")
{
    // 1% of 1.2 V; the inverter's output falls on edge 1 and rises on edge 2
    const double tolerance = 0.012, vdd = 1.2;

    Measured measured = inverter();
    measured.set(0, 0, 3, "v1", tolerance - 1e-6);
    measured.set(0, 0, 3, "v2", vdd - tolerance + 1e-6);
    CHECK_NOTHROW(measured.reduced());

    measured.set(0, 0, 3, "v1", tolerance + 1e-6);
    CHECK_THROWS_WITH(measured.reduced(),
                      ContainsSubstring("JU_INV_X1 at typ_1p20V_25C: Y has not settled at the window's end") &&
                          ContainsSubstring("slew 0.1 ns, load 0.01 pF"));

    measured.set(0, 0, 3, "v1", 0);
    measured.set(0, 0, 3, "v2", vdd - tolerance - 1e-6);
    CHECK_THROWS_WITH(measured.reduced(), ContainsSubstring("Y has not settled at the window's end"));
}

TEST_CASE("char reduce: energy subtracts the load on the rise and supply leakage on both", "[char]")
{
    // the last point: 0.1 ns slew and 0.01 pF load, with settle_ns 0.5 and 40 ns per pF
    const double vdd = 1.2;
    const double ramp = 0.1 / 0.6 * 1e-9, window = ramp + (0.5 + 40 * 0.01) * 1e-9;
    const double leak_low = 1e-6, leak_high = 3e-6;

    auto measure = [&](Measured measured, double qs1, double ql1, double qs2, double ql2) {
        measured.values.at(supply_leakage_key(0)) = leak_low;
        measured.values.at(supply_leakage_key(1)) = leak_high;
        measured.values.at(leakage_key(0)) = 1.5e-6;
        measured.values.at(leakage_key(1)) = 4e-6;
        measured.set(0, 0, 3, "qs1", qs1);
        measured.set(0, 0, 3, "ql1", ql1);
        measured.set(0, 0, 3, "qs2", qs2);
        measured.set(0, 0, 3, "ql2", ql2);
        return measured.reduced();
    };

    // inverter: the output rises on edge 2, with the input falling from high
    const CellResult inverted = measure(inverter(), -3e-15, -11e-15, -14e-15, 12e-15);
    const double inverter_rise =
        (14e-15 * vdd - 12e-15 * vdd - leak_high * ramp / 2 - leak_low * (window - ramp / 2)) * 1e12;
    const double inverter_fall = (3e-15 * vdd - leak_low * ramp / 2 - leak_high * (window - ramp / 2)) * 1e12;
    CHECK_THAT(inverted.arcs[0].rise_energy[1][1], WithinRel(inverter_rise, 1e-9));
    CHECK_THAT(inverted.arcs[0].fall_energy[1][1], WithinRel(inverter_fall, 1e-9));

    // buffer: the output rises on edge 1, with the input rising from low
    const CellResult buffered = measure(buffer(), -14e-15, 12e-15, -3e-15, -11e-15);
    const double buffer_rise =
        (14e-15 * vdd - 12e-15 * vdd - leak_low * ramp / 2 - leak_high * (window - ramp / 2)) * 1e12;
    const double buffer_fall = (3e-15 * vdd - leak_high * ramp / 2 - leak_low * (window - ramp / 2)) * 1e12;
    CHECK_THAT(buffered.arcs[0].rise_energy[1][1], WithinRel(buffer_rise, 1e-9));
    CHECK_THAT(buffered.arcs[0].fall_energy[1][1], WithinRel(buffer_fall, 1e-9));

    // Liberty leakage comes from every source, in pW
    REQUIRE(inverted.leakage.size() == 2);
    CHECK(inverted.leakage[0].when == "!A");
    CHECK_THAT(inverted.leakage[0].pw, WithinRel(1.5e6, 1e-12));
    CHECK(inverted.leakage[1].when == "A");
    CHECK_THAT(inverted.leakage[1].pw, WithinRel(4e6, 1e-12));
}

TEST_CASE("char reduce: input capacitance is charge over vdd, and its sign is checked", "[char]")
{
    Measured measured = inverter();
    measured.set(0, 0, 2, "qi1", -2.4e-15);
    measured.set(0, 0, 2, "qi2", 3.6e-15);
    const CellResult result = measured.reduced();
    REQUIRE(result.inputs.size() == 1);
    CHECK(result.inputs[0].name == "A");
    CHECK_THAT(result.inputs[0].rise, WithinRel(0.002, 1e-12));
    CHECK_THAT(result.inputs[0].fall, WithinRel(0.003, 1e-12));

    measured.set(0, 0, 1, "qi1", 2e-15);
    CHECK_THROWS_WITH(measured.reduced(), ContainsSubstring("input A took no charge at slew 0.02 ns, load 0.01 pF"));
    measured.set(0, 0, 1, "qi1", -2e-15);
    measured.set(0, 0, 1, "qi2", -2e-15);
    CHECK_THROWS_WITH(measured.reduced(), ContainsSubstring("input A took no charge"));
}

TEST_CASE("char reduce: negative leakage fails", "[char]")
{
    Measured measured = inverter();
    measured.values.at(leakage_key(1)) = -1e-12;
    CHECK_THROWS_WITH(measured.reduced(), ContainsSubstring("JU_INV_X1 at typ_1p20V_25C: negative leakage in state A"));

    measured.values.at(leakage_key(1)) = 1e-12;
    measured.values.at(supply_leakage_key(0)) = -1e-12;
    CHECK_THROWS_WITH(measured.reduced(), ContainsSubstring("negative leakage in state !A"));
}

TEST_CASE("char reduce: the tables hold the worse of two side states", "[char]")
{
    Measured measured = xnor2();
    REQUIRE(measured.cell.arcs.size() == 2);
    const Arc& arc = measured.cell.arcs[0];
    CHECK(arc.sense == "non_unate");
    REQUIRE(arc.cases.size() == 2);
    REQUIRE_FALSE(arc.cases[0].output_high_after_rise);
    REQUIRE(arc.cases[1].output_high_after_rise);

    // case 0 is the worse at the first point and case 1 at the second
    measured.set(0, 0, 0, "d1", 50e-12);
    measured.set(0, 0, 0, "d2", 60e-12);
    measured.set(0, 1, 0, "d1", 45e-12);
    measured.set(0, 1, 0, "d2", 40e-12);
    measured.set(0, 0, 1, "d1", 40e-12);
    measured.set(0, 0, 1, "d2", 45e-12);
    measured.set(0, 1, 1, "d1", 60e-12);
    measured.set(0, 1, 1, "d2", 50e-12);
    const CellResult result = measured.reduced();
    CHECK(result.arcs[0].sense == "non_unate");
    CHECK_THAT(result.arcs[0].cell_rise[0][0], WithinRel(0.060, 1e-12));
    CHECK_THAT(result.arcs[0].cell_fall[0][0], WithinRel(0.050, 1e-12));
    CHECK_THAT(result.arcs[0].cell_rise[0][1], WithinRel(0.060, 1e-12));
    CHECK_THAT(result.arcs[0].cell_fall[0][1], WithinRel(0.050, 1e-12));
    CHECK(result.transients == 16);
}

TEST_CASE("char reduce: the capacitance range spans every case and point", "[char]")
{
    Measured measured = xnor2();
    const double vdd = 1.2;

    // fF by case and point: the rise's greatest comes before its least, the fall's after
    const double rise[2][4] = {{2.0, 2.6, 1.8, 2.2}, {1.9, 2.1, 1.5, 2.0}};
    const double fall[2][4] = {{2.0, 1.4, 2.3, 2.2}, {2.1, 2.9, 1.7, 2.0}};
    for (std::size_t c = 0; c < 2; ++c) {
        for (std::size_t point = 0; point < 4; ++point) {
            measured.set(0, c, point, "qi1", -rise[c][point] * 1e-15 * vdd);
            measured.set(0, c, point, "qi2", fall[c][point] * 1e-15 * vdd);
        }
    }
    const CellResult result = measured.reduced();
    REQUIRE(result.inputs.size() == 2);
    const PinResult& pin = result.inputs[0];
    CHECK(pin.name == "A");
    CHECK_THAT(pin.rise_least, WithinRel(0.0015, 1e-12));
    CHECK_THAT(pin.rise_greatest, WithinRel(0.0026, 1e-12));
    CHECK_THAT(pin.fall_least, WithinRel(0.0014, 1e-12));
    CHECK_THAT(pin.fall_greatest, WithinRel(0.0029, 1e-12));

    // capacitance_at is slew 1, load 0: the larger of the two cases there
    CHECK_THAT(pin.rise, WithinRel(0.0018, 1e-12));
    CHECK_THAT(pin.fall, WithinRel(0.0023, 1e-12));
}

TEST_CASE("char reduce: worst takes the larger entry and checks sizes", "[char]")
{
    const Table first = {{1, 5}, {3, 2}};
    const Table second = {{2, 4}, {3, 1}};
    const Table larger = {{2, 5}, {3, 2}};
    CHECK(worst(first, second) == larger);
    CHECK(worst(second, first) == larger);
    CHECK_THROWS_WITH(worst(first, {{1, 2}}), ContainsSubstring("tables of different sizes"));
    CHECK_THROWS_WITH(worst(first, {{1, 2}, {3}}), ContainsSubstring("tables of different sizes"));
}

// ---- Liberty ---------------------------------------------------------------

TEST_CASE("char liberty: a written cell reads back to six digits", "[char]")
{
    const CharConfig config = small_setup();
    const LibGroup library = inverter_library(config);
    const CellResult written = inverter_result();
    CHECK(library.args == std::vector<std::string>{"jutest_typ_1p20V_25C"});

    const LibGroup* cell = library.child("cell", "JU_INV_X1");
    CHECK_THAT(number_of(*cell, "area"), WithinRel(4.2336, 1e-12));
    CHECK_THAT(number_of(*cell, "cell_leakage_power"), WithinRel((20.4763123 + 48.6146789) / 2, 5e-6));
    const std::vector<const LibGroup*> leakage = cell->children("leakage_power");
    REQUIRE(leakage.size() == 2);
    CHECK(*leakage[1]->attribute("when") == "A");
    CHECK_THAT(number_of(*leakage[1], "value"), WithinRel(48.6146789, 5e-6));

    const LibGroup* input = cell->child("pin", "A");
    const PinResult& pin = written.inputs[0];
    CHECK(*input->attribute("direction") == "input");
    CHECK_THAT(number_of(*input, "capacitance"), WithinRel((pin.rise + pin.fall) / 2, 5e-6));
    CHECK_THAT(number_of(*input, "rise_capacitance"), WithinRel(pin.rise, 5e-6));
    CHECK_THAT(number_of(*input, "fall_capacitance"), WithinRel(pin.fall, 5e-6));
    const std::vector<std::string>* range = input->complex_attribute("fall_capacitance_range");
    REQUIRE(range);
    REQUIRE(range->size() == 2);
    CHECK_THAT(parse_list((*range)[0], "range").at(0), WithinRel(pin.fall_least, 5e-6));
    CHECK_THAT(parse_list((*range)[1], "range").at(0), WithinRel(pin.fall_greatest, 5e-6));

    const LibGroup* output = cell->child("pin", "Y");
    CHECK(*output->attribute("function") == "!A");
    const LibGroup& timing = only(*output, "timing");
    CHECK(*timing.attribute("related_pin") == "A");
    CHECK(*timing.attribute("timing_sense") == "negative_unate");
    const ArcResult& arc = written.arcs[0];
    check_table(timing, "cell_rise", arc.cell_rise);
    check_table(timing, "rise_transition", arc.rise_transition);
    check_table(timing, "cell_fall", arc.cell_fall);
    check_table(timing, "fall_transition", arc.fall_transition);
    const LibGroup& power = only(*output, "internal_power");
    check_table(power, "rise_power", arc.rise_energy);
    check_table(power, "fall_power", arc.fall_energy);

    const LibTable table = read_table(only(timing, "cell_rise"), "cell_rise");
    CHECK(table.index_1 == config.slew_ns);
    CHECK(table.index_2 == config.load_pf);
}

TEST_CASE("char liberty: a filler has its area and supply pins only", "[char]")
{
    const CharConfig config = small_setup();
    LibraryCell filler;
    filler.spec = config.cell("JU_FILL1");
    filler.area = 1.4112;
    LibraryCell tap;
    tap.spec = config.cell("JU_TAP");
    tap.area = 1.4112;
    const LibGroup library =
        parse_liberty(write_liberty(config, config.corner(typical), {filler, tap}, "unit test"), "fill.lib");

    const LibGroup* cell = library.child("cell", "JU_FILL1");
    CHECK_THAT(number_of(*cell, "area"), WithinRel(1.4112, 1e-12));
    REQUIRE(cell->attribute("is_filler_cell"));
    CHECK(*cell->attribute("is_filler_cell") == "true");
    CHECK(cell->groups.size() == 2);
    for (const LibGroup& group : cell->groups)
        CHECK(group.type == "pg_pin");
    CHECK(cell->child("pg_pin", "VDD"));
    CHECK(cell->child("pg_pin", "VSS"));

    CHECK_FALSE(library.child("cell", "JU_TAP")->attribute("is_filler_cell"));
}

TEST_CASE("char liberty: garbled text fails to parse", "[char]")
{
    CHECK_THROWS_WITH(parse_liberty("library (x) {\n  /* open\n}\n", "t.lib"),
                      ContainsSubstring("t.lib:2: unclosed comment"));
    CHECK_THROWS_WITH(parse_liberty("library (x) {\n  area : 1;\n", "t.lib"), ContainsSubstring("missing '}'"));
    CHECK_THROWS_WITH(parse_liberty("library (x) {\n  area : 1\n}\n", "t.lib"),
                      ContainsSubstring("attribute area has no ';'"));
    CHECK_THROWS_WITH(parse_liberty("cell (x) {\n}\n", "t.lib"),
                      ContainsSubstring("t.lib: the file is not one library group"));
    CHECK_THROWS_WITH(parse_liberty("library (x) {\n}\nlibrary (y) {\n}\n", "t.lib"),
                      ContainsSubstring("the file is not one library group"));
}

TEST_CASE("char liberty: table rows must match index_2", "[char]")
{
    const LibGroup library = parse_liberty("library (x) {\n  cell_rise (t) {\n    index_1 (\"0.1, 0.2\");\n"
                                           "    index_2 (\"1, 2\");\n    values (\"1, 2\", \"3\");\n  }\n}\n",
                                           "t.lib");
    CHECK_THROWS_WITH(read_table(only(library, "cell_rise"), "t.lib"),
                      ContainsSubstring("t.lib: a row of table cell_rise does not match index_2"));
}

TEST_CASE("char liberty: interpolation inside the index range only", "[char]")
{
    LibTable table;
    table.index_1 = {1, 2};
    table.index_2 = {10, 20};
    table.values = {{1, 2}, {3, 4}};
    CHECK(interpolate(table, 1, 10, "t") == 1);
    CHECK(interpolate(table, 2, 10, "t") == 3);
    CHECK(interpolate(table, 1, 20, "t") == 2);
    CHECK(interpolate(table, 2, 20, "t") == 4);
    CHECK_THAT(interpolate(table, 1.5, 15, "t"), WithinAbs(2.5, 1e-12));
    CHECK_THROWS_WITH(interpolate(table, 2 + 1e-9, 15, "t"), ContainsSubstring("lies outside the table"));
    CHECK_THROWS_WITH(interpolate(table, 1 - 1e-9, 15, "t"), ContainsSubstring("lies outside the table"));
    CHECK_THROWS_WITH(interpolate(table, 1.5, 10 - 1e-9, "t"), ContainsSubstring("lies outside the table"));
    CHECK_THROWS_WITH(interpolate(table, 1.5, 20 + 1e-9, "t"), ContainsSubstring("lies outside the table"));
}

TEST_CASE("char liberty: area from the LEF SIZE of the named macro", "[char]")
{
    const std::string lef = char_cases + "cells.lef";
    CHECK_THAT(lef_area(lef, "JU_INV_X1"), WithinRel(1.44 * 2.94, 1e-12));
    CHECK_THAT(lef_area(lef, "JU_FILL1"), WithinRel(0.48 * 2.94, 1e-12));
    CHECK_THROWS_WITH(lef_area(lef, "JU_NONE_X1"), ContainsSubstring(lef + ": no SIZE of MACRO JU_NONE_X1"));
    CHECK_THROWS_WITH(lef_area(lef, "JU_GARBLED_X1"), ContainsSubstring(lef + ": garbled SIZE of JU_GARBLED_X1"));
    CHECK_THROWS_WITH(lef_area(char_cases + "none.lef", "JU_INV_X1"), ContainsSubstring("no LEF"));
}

// ---- views -------------------------------------------------------------------

namespace {

const std::string inverter_body = "module JU_INV_X1 (A, Y);\n  input  A;\n  output Y;\n\n  not (Y, A);\nendmodule\n";

}  // namespace

TEST_CASE("char views: specify delays come from the chosen grid point", "[char]")
{
    const LibGroup library = inverter_library(small_setup());

    // cell_rise and cell_fall of inverter_result at slew 0, load 1 and at slew 1, load 0
    const std::string low_slew = write_verilog(library, "JU_INV_X1", inverter_body, {0, 1}, "unit test");
    CHECK_THAT(low_slew, ContainsSubstring("    (A => Y) = (0.0616, 0.0531);\n"));
    const std::string high_slew = write_verilog(library, "JU_INV_X1", inverter_body, {1, 0}, "unit test");
    CHECK_THAT(high_slew, ContainsSubstring("    (A => Y) = (0.0417, 0.0411);\n"));

    CHECK(low_slew.rfind("// Generated by unit test. Do not edit.\n", 0) == 0);
    const std::size_t specify = low_slew.find("  specify\n");
    const std::size_t gate = low_slew.find("not (Y, A);");
    const std::size_t end = low_slew.find("endspecify\nendmodule\n");
    CHECK(gate < specify);
    CHECK(specify < end);
    CHECK(end != std::string::npos);
}

TEST_CASE("char views: a body without endmodule or with a specify block fails", "[char]")
{
    const LibGroup library = inverter_library(small_setup());
    CHECK_THROWS_WITH(write_verilog(library, "JU_INV_X1", "module JU_INV_X1 (A, Y);\n", {0, 0}, "unit test"),
                      ContainsSubstring("cell JU_INV_X1: its behavioural model has no endmodule"));
    const std::string timed = "module JU_INV_X1 (A, Y);\n  specify\n  endspecify\nendmodule\n";
    CHECK_THROWS_WITH(write_verilog(library, "JU_INV_X1", timed, {0, 0}, "unit test"),
                      ContainsSubstring("its behavioural model has a specify block already"));
}

TEST_CASE("char views: FO4 figures at the slew fixed point", "[char]")
{
    const LibGroup library = read_liberty(char_cases + "fo4.lib");
    const CellFigures figures = cell_figures(library, "JU_INV_X1", "A", "Y");

    // fo4.lib's linear tables: the mean slew is 0.015 + 0.4 slew + 3 load
    const double load = 4 * 0.003;
    const double slew = (0.015 + 3 * load) / (1 - 0.4);
    const double rise = 0.03 + 0.2 * slew + 3 * load;
    const double fall = 0.02 + 0.1 * slew + 2 * load;
    CHECK_THAT(figures.input_pf, WithinRel(0.003, 1e-12));
    CHECK_THAT(figures.fo4_load_pf, WithinRel(load, 1e-12));
    CHECK_THAT(figures.fo4_slew_ns, WithinAbs(slew, 1e-6));
    CHECK_THAT(figures.fo4_rise_ns, WithinAbs(rise, 1e-6));
    CHECK_THAT(figures.fo4_fall_ns, WithinAbs(fall, 1e-6));
    CHECK_THAT(figures.fo4_delay_ns, WithinAbs((rise + fall) / 2, 1e-6));
    CHECK_THAT(figures.energy_pj, WithinAbs(0.003, 1e-12));
    CHECK_THAT(figures.area, WithinRel(4.2336, 1e-12));
    CHECK_THAT(figures.leakage_pw, WithinRel(35.5, 1e-12));
}
