// ---------------------------------------------------------------------------
// tables.h : measured values reduced to Liberty tables
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "config.h"
#include "deck.h"

namespace jutick::character {

using Table = std::vector<std::vector<double>>;     // [slew index][load index]

// Delays and slews in ns, energies in pJ. Each entry is the worst of the
// arc's side states: the largest delay, slew and energy.
struct ArcResult {
    std::string type;
    std::string input;
    std::string output;
    std::string sense;
    Table cell_rise, rise_transition, cell_fall, fall_transition;
    Table rise_energy, fall_energy;
};

// Charge over swing, in pF: the value at the grid's capacitance point and
// the least and greatest anywhere on the grid.
struct PinResult {
    std::string name;
    double rise = 0, fall = 0;
    double rise_least = 0, rise_greatest = 0;
    double fall_least = 0, fall_greatest = 0;
};

struct LeakageResult {
    std::string when;
    double pw = 0;
};

struct CellResult {
    std::string cell;
    std::string corner;
    std::vector<double> slew_ns, load_pf;
    std::vector<PinResult> inputs;
    std::vector<OutputPin> outputs;
    std::vector<ArcResult> arcs;
    std::vector<LeakageResult> leakage;
    double seconds = 0;
    std::size_t transients = 0;
};

CellResult reduce(const CharConfig& config, const Corner& corner, const CellSetup& cell,
                  const std::map<std::string, double>& values);

// largest of two tables, entry by entry
Table worst(const Table& a, const Table& b);

nlohmann::json to_json(const CellResult& result);
CellResult from_json(const nlohmann::json& json, const std::string& where);

}  // namespace jutick::character
