// ---------------------------------------------------------------------------
// test_char_run.cpp : unit tests of the characteriser with ngspice
// ---------------------------------------------------------------------------
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <filesystem>
#include <fstream>
#include <string>

#include "char_helpers.h"
#include "config.h"
#include "deck.h"
#include "ngspice.h"
#include "tables.h"

using namespace jutick::character;
using namespace jutick_test;
using Catch::Matchers::ContainsSubstring;

namespace {

// The inverter's deck and .spiceinit in `folder`, as jutick-char run writes them.
struct Prepared {
    CharConfig config;
    Corner corner;
    CellSetup cell;
    Deck deck;
    std::string folder;

    Prepared(const std::string& folder_name, const std::string& setup, const std::string& netlist)
        : config(CharConfig::load(setup)), folder(folder_name)
    {
        corner = config.corner("typ_1p20V_25C");
        cell = CellSetup::read(config, "JU_INV_X1", netlist);
        deck = combinational_deck(config, corner, cell);
        std::ofstream(folder + "/deck.sp") << deck.text;
        std::ofstream(folder + "/.spiceinit") << spice_init(config);
    }

    SpiceOutput run(const std::string& binary = "ngspice") const
    {
        return run_ngspice(folder, "deck.sp", binary, deck.keys);
    }
};

}  // namespace

TEST_CASE("char run: the inverter on a 2x2 grid reduces to positive delays", "[char]")
{
    const std::string folder = char_folder("run_inverter");
    const Prepared prepared(folder, char_cases + "small.toml", char_cases + "inv.spice");
    const SpiceOutput output = prepared.run();
    CHECK(output.values.size() == prepared.deck.keys.size());
    CHECK(std::filesystem::exists(folder + "/run.log"));

    const CellResult result = reduce(prepared.config, prepared.corner, prepared.cell, output.values);
    CHECK(result.transients == 4);
    REQUIRE(result.arcs.size() == 1);
    const ArcResult& arc = result.arcs[0];
    CHECK(arc.sense == "negative_unate");
    for (std::size_t i = 0; i < 2; ++i) {
        for (std::size_t j = 0; j < 2; ++j) {
            CHECK(arc.cell_rise[i][j] > 0);
            CHECK(arc.cell_fall[i][j] > 0);
            CHECK(arc.rise_transition[i][j] > 0);
            CHECK(arc.fall_transition[i][j] > 0);
        }
    }
    REQUIRE(result.inputs.size() == 1);
    CHECK(result.inputs[0].rise > 0);
    CHECK(result.inputs[0].fall > 0);
    REQUIRE(result.leakage.size() == 2);
    CHECK(result.leakage[0].pw > 0);
    CHECK(result.leakage[1].pw > 0);
}

TEST_CASE("char run: an unknown model name fails in ngspice", "[char]")
{
    const std::string folder = char_folder("run_unknown_model");
    const Prepared prepared(folder, char_cases + "small.toml", char_cases + "unknown_model.spice");
    CHECK_THROWS_WITH(prepared.run(), ContainsSubstring("ngspice: Error:") && ContainsSubstring("sg13_lv_nmosx") &&
                                          ContainsSubstring(folder + "/run.log"));
}

TEST_CASE("char run: a missing netlist fails before and during the run", "[char]")
{
    const std::string folder = char_folder("run_missing_netlist");
    const std::string netlist = folder + "/JU_INV_X1.spice";
    CHECK_THROWS_WITH(Prepared(folder, char_cases + "small.toml", netlist),
                      ContainsSubstring("no netlist " + netlist + " for JU_INV_X1 (signoff extract writes it)"));

    // the deck is written while the netlist is there, which then goes away
    std::filesystem::copy_file(char_cases + "inv.spice", netlist);
    const Prepared prepared(folder, char_cases + "small.toml", netlist);
    std::filesystem::remove(netlist);
    CHECK_THROWS_WITH(prepared.run(), ContainsSubstring("ngspice: Error: Could not find include file") &&
                                          ContainsSubstring("JU_INV_X1.spice"));
}

TEST_CASE("char run: a missing ngspice binary is named", "[char]")
{
    const std::string folder = char_folder("run_no_binary");
    const Prepared prepared(folder, char_cases + "small.toml", char_cases + "inv.spice");
    CHECK_THROWS_WITH(prepared.run("no-such-ngspice"),
                      ContainsSubstring("ngspice binary 'no-such-ngspice' could not be run"));
}

TEST_CASE("char run: a window far too short fails at the first delay measurement", "[char]")
{
    // 1 ps to settle and nothing more per pF, so that a 1 pF load never reaches half swing
    const std::string folder = char_folder("run_short_window");
    const std::string setup =
        setup_with(folder, {{"load_pf", "[1.0, 2.0]"}, {"settle_ns", "0.001"}, {"settle_ns_per_pf", "0"}});
    const Prepared prepared(folder, setup, char_cases + "inv.spice");
    CHECK_THROWS_WITH(prepared.run(), ContainsSubstring("ngspice: Error: measure") && ContainsSubstring(" d1 ") &&
                                          ContainsSubstring("out of interval"));
}
