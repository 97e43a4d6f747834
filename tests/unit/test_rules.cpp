// ---------------------------------------------------------------------------
// test_rules.cpp : unit tests of the rule file reader
// ---------------------------------------------------------------------------
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <fstream>
#include <iterator>

#include "gen_helpers.h"
#include "rules.h"

using namespace jutick;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;

namespace {

const std::string rule_file = jutick_test::root + "/rules/jutick.toml";
const std::string cases = jutick_test::root + "/tests/cases/rules/";

}  // namespace

TEST_CASE("rule file: layout rule by name", "[rules]")
{
    const Rules rules = Rules::load(rule_file);
    CHECK(rules.path() == rule_file);
    CHECK(rules.has("Gat.b"));
    CHECK_THAT(rules.um("Gat.b"), WithinAbs(0.18, 1e-12));
    CHECK(rules.nm("Gat.b") == 180);
    CHECK(rules.nm("pSD.c1") == 30);
    CHECK(rules.nm("M1.e_width") == 300);
}

TEST_CASE("rule file: derived value through a dotted path", "[rules]")
{
    const Rules rules = Rules::load(rule_file);
    CHECK_THAT(rules.um("template.well_edge"), WithinAbs(1.47, 1e-12));
    CHECK(rules.nm("template.well_edge") == 1470);
    CHECK(rules.nm("site.width") == 480);
    CHECK(rules.nm("units.grid_um") == 5);
}

TEST_CASE("rule file: integers, plain and in an inline table", "[rules]")
{
    const Rules rules = Rules::load(rule_file);
    CHECK(rules.integer("solver.rlimit") == 20000000);
    CHECK(rules.integer("taps.sites") == 3);
    CHECK(rules.integer("template.pin_track_first") == 2);
    CHECK_THAT(rules.um("taps.sites"), WithinAbs(3.0, 1e-12));
}

TEST_CASE("rule file: strings", "[rules]")
{
    const Rules rules = Rules::load(rule_file);
    CHECK(rules.text("devices.nmos") == "sg13_lv_nmos");
    CHECK(rules.text("taps.cell") == "JU_TAP");
}

TEST_CASE("rule file: layers and their file order", "[rules]")
{
    const Rules rules = Rules::load(rule_file);
    CHECK(rules.layer("Metal1") == std::pair<int, int>(8, 0));
    CHECK(rules.layer("prBoundary") == std::pair<int, int>(189, 4));

    const std::vector<std::string> expected = {
        "Activ", "GatPoly", "Cont", "nSD", "Metal1", "Metal1_pin", "Metal1_text",
        "Metal2", "pSD", "Via1", "NWell", "prBoundary"};
    CHECK(rules.layer_names() == expected);

    REQUIRE_THROWS_WITH(rules.layer("nokit"), ContainsSubstring("missing layer nokit"));
}

TEST_CASE("rule file: garbled layer entry fails", "[rules]")
{
    const Rules rules = Rules::load(cases + "small.toml");
    CHECK(rules.layer("Metal1") == std::pair<int, int>(8, 0));
    REQUIRE_THROWS_WITH(rules.layer("Broken"),
                        ContainsSubstring("layer Broken must be [layer, datatype]"));
}

TEST_CASE("rule file: missing key names the key and the file", "[rules]")
{
    const Rules rules = Rules::load(rule_file);
    CHECK_FALSE(rules.has("Gat.z"));
    REQUIRE_THROWS_AS(rules.um("Gat.z"), RuleError);
    REQUIRE_THROWS_WITH(rules.um("Gat.z"), ContainsSubstring(rule_file + ": missing key Gat.z"));
    REQUIRE_THROWS_WITH(rules.nm("template.nokit"), ContainsSubstring("missing key template.nokit"));
    REQUIRE_THROWS_WITH(rules.integer("site.width.value.more"),
                        ContainsSubstring("missing key site.width.value.more"));
    REQUIRE_THROWS_WITH(rules.text("devices.nokit"), ContainsSubstring("missing key devices.nokit"));
}

TEST_CASE("rule file: wrong type names the key and the type", "[rules]")
{
    const Rules rules = Rules::load(rule_file);
    REQUIRE_THROWS_WITH(rules.um("devices.nmos"),
                        ContainsSubstring("key devices.nmos is a string, not a number"));
    REQUIRE_THROWS_WITH(rules.integer("site.width"),
                        ContainsSubstring("key site.width is a float, not an integer"));
    REQUIRE_THROWS_WITH(rules.text("solver.rlimit"),
                        ContainsSubstring("key solver.rlimit is an integer, not a string"));
    REQUIRE_THROWS_WITH(rules.integer("solver.seeds"),
                        ContainsSubstring("key solver.seeds is an array, not an integer"));
    REQUIRE_THROWS_WITH(rules.um("template"), ContainsSubstring("key template is a table"));
}

TEST_CASE("rule file: number off the 5 nm grid fails", "[rules]")
{
    const Rules rules = Rules::load(cases + "small.toml");
    CHECK(rules.nm("On.a") == 125);
    CHECK(rules.nm("On.b") == -5);
    REQUIRE_THROWS_WITH(rules.nm("Off.a"), ContainsSubstring("Off.a = 0.126 um is off the 5 nm grid"));
    REQUIRE_THROWS_WITH(rules.nm("Off.b"), ContainsSubstring("Off.b = 0.1225 um is off the 5 nm grid"));
    CHECK_THAT(rules.um("Off.a"), WithinAbs(0.126, 1e-12));
}

TEST_CASE("rule file: garbled TOML fails with file, line and column", "[rules]")
{
    const std::string path = cases + "garbled.toml";
    REQUIRE_THROWS_AS(Rules::load(path), RuleError);
    REQUIRE_THROWS_WITH(Rules::load(path), ContainsSubstring(path + ":9:"));
}

TEST_CASE("rule file: missing file fails", "[rules]")
{
    const std::string path = cases + "nokit.toml";
    REQUIRE_THROWS_AS(Rules::load(path), RuleError);
    REQUIRE_THROWS_WITH(Rules::load(path), ContainsSubstring(path));
}

TEST_CASE("rule numbers: read once, in nm and nm2", "[rules]")
{
    const Rules rules = Rules::load(rule_file);
    const RuleNumbers& numbers = rules.numbers();
    CHECK(&numbers == &rules.numbers());
    CHECK(numbers.metal1.width == 160);
    CHECK(numbers.metal1.least_area == 90000);   // M1.d, 0.09 um2
    CHECK(numbers.poly.space == 180);
    CHECK(numbers.contact.poly_to_activ == 140);
    CHECK(numbers.contact.activ_to_poly == 110);
    CHECK(numbers.routes.gate_contact_shift == 85);
    CHECK(numbers.layout.pin_track_first == 2);
    CHECK(numbers.layout.pin_track_last == 5);
    CHECK(numbers.solver.rlimit == 20000000);
    CHECK(numbers.solver.placements_tried == 3);
    CHECK(numbers.solver.seeds == std::vector<long>{7, 3, 4, 1});
    // a copy of the rules shares what was read
    const Rules copy = rules;
    CHECK(&copy.numbers() == &numbers);
}

TEST_CASE("rule numbers: a missing key or a count out of range fails, naming it", "[rules]")
{
    const Rules small = Rules::load(cases + "small.toml");
    CHECK_THROWS_AS(small.numbers(), RuleError);
    CHECK_THROWS_WITH(small.numbers(), ContainsSubstring("missing key"));

    // the real file with a negative count
    jutick_test::Scratch scratch("negative_count");
    const Rules negative = jutick_test::rules_with(scratch, "placements_tried = ", "-1");
    CHECK_THROWS_WITH(negative.numbers(), ContainsSubstring("solver.placements_tried = -1 is out of range"));
}

TEST_CASE("rule numbers: the seed list is non-empty, of distinct non-negative integers", "[rules]")
{
    jutick_test::Scratch scratch("seeds");
    const std::string key = "seeds            = ";
    CHECK(jutick_test::rules_with(scratch, key, "[0]").numbers().solver.seeds == std::vector<long>{0});
    CHECK(jutick_test::rules_with(scratch, key, "[4294967295, 2]").numbers().solver.seeds ==
          std::vector<long>{4294967295L, 2});
    struct Case {
        const char* value;
        const char* says;
    };
    const std::vector<Case> bad = {
        {"[]", "solver.seeds is an empty list"},
        {"7", "key solver.seeds is an integer, not a list of integers"},
        {"[7, 3, 7]", "solver.seeds holds 7 twice"},
        {"[7, -1]", "solver.seeds holds -1, out of range"},
        {"[7, 4294967296]", "solver.seeds holds 4294967296, out of range"},
        {"[7, 1.5]", "key solver.seeds holds a float, not an integer"},
        {"[7, \"3\"]", "key solver.seeds holds a string, not an integer"},
    };
    for (const Case& c : bad) {
        INFO(c.value);
        const Rules rules = jutick_test::rules_with(scratch, key, c.value);
        CHECK_THROWS_AS(rules.numbers(), RuleError);
        CHECK_THROWS_WITH(rules.numbers(), ContainsSubstring(scratch.file("rules.toml") + ": " + c.says));
    }

    // a rule file that has no seed list
    std::ifstream in(rule_file);
    std::string text(std::istreambuf_iterator<char>(in), {});
    const size_t at = text.find("\n" + key);
    REQUIRE(at != std::string::npos);
    text.replace(at + 1, key.size(), "seed = 7 #");
    const std::string path = scratch.file("no_seeds.toml");
    std::ofstream(path) << text;
    CHECK_THROWS_WITH(Rules::load(path).numbers(), ContainsSubstring(path + ": missing key solver.seeds"));
}
