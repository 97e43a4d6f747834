// ---------------------------------------------------------------------------
// deck.h : ngspice decks of one cell at one corner
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "config.h"
#include "logic.h"

namespace jutick::character {

// The port list of `.subckt CELL ...` in a netlist.
std::vector<std::string> read_ports(const std::string& netlist, const std::string& cell);

// What a cell is made of at characterisation: its spec, its port order and
// the inputs, which are the ports that are neither an output nor a supply.
struct CellSetup {
    CellSpec spec;
    std::string netlist;                        // absolute path
    std::vector<std::string> ports;
    std::vector<std::string> inputs;
    std::vector<std::pair<std::string, Function>> functions;
    std::vector<Arc> arcs;

    static CellSetup read(const CharConfig& config, const std::string& cell, const std::string& netlist);
};

// Times of one grid point, in seconds: the input ramps from 0 to 100% in
// `ramp` (its 20-80% slew over 0.6), the second edge starts one window
// after the first, and the second window ends one window after that; the
// run goes ten steps past it.
struct PointTiming {
    double start = 0;
    double ramp = 0;
    double window = 0;
    double step = 0;
    double stop = 0;
};

PointTiming point_timing(const Window& window, double slew_ns, double load_pf);

// The values a deck prints, as "jc KEY VALUE", and its text.
struct Deck {
    std::string text;
    std::vector<std::string> keys;
};

// Key of one measurement: arc, case, grid point (slew index times the load
// count plus load index) and name.
std::string point_key(std::size_t arc, std::size_t arc_case, std::size_t point, const std::string& name);
std::string leakage_key(std::size_t state);           // power from every source
std::string supply_leakage_key(std::size_t state);    // power from the power supply alone

// Names measured at each point: delay, slew, output at the window's end,
// supply, load and input charge, for edge 1 (input rising) and 2.
extern const std::vector<std::string> point_names;

Deck combinational_deck(const CharConfig& config, const Corner& corner, const CellSetup& cell);

// .spiceinit of a run folder: one thread, and the kit's compiled models
std::string spice_init(const CharConfig& config);

}  // namespace jutick::character
