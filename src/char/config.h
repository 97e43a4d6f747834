// ---------------------------------------------------------------------------
// config.h : characterisation setup of one library
// ---------------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace jutick::character {

class CharError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Corner {
    std::string name;
    std::string process;                    // tt, ss, ...
    double vdd = 0;                         // V
    double temp = 0;                        // C
};

struct OutputPin {
    std::string name;
    std::string function;                   // Liberty syntax
};

struct CellSpec {
    std::string name;
    std::string physical;                   // "", "tap" or "filler": area and pins only
    std::string footprint;
    std::vector<OutputPin> outputs;
};

struct Window {
    double start_ns = 0.05;                 // first edge starts here
    double settle_ns = 1.0;                 // after the ramp, with no load
    double settle_ns_per_pf = 20.0;         // more for each pF of load
    double settle_tolerance = 0.01;         // of vdd, at the end of each window
    double step_fraction = 15;              // time step is the ramp over this,
    double step_ps_per_pf = 100;            // at most step_min_ps plus this for each pF of load,
    double step_min_ps = 1;                 // and within this range
    double step_max_ps = 20;
};

struct CharConfig {
    std::string path;                       // for messages
    std::string library;
    std::string netlist;                    // pattern with {cell}
    std::string lef;                        // pattern with {cell}; SIZE gives the area
    std::string models;                     // ngspice .lib file of the MOS corners
    std::string section;                    // pattern with {process}
    std::vector<std::string> osdi;
    double reltol = 1e-4;
    std::string power = "VDD";
    std::string ground = "VSS";
    std::vector<Corner> corners;
    std::vector<double> slew_ns;            // 20-80% input transition
    std::vector<double> load_pf;
    Window window;
    std::pair<std::size_t, std::size_t> capacitance_at{0, 0};   // slew, load index
    std::pair<std::size_t, std::size_t> specify_at{0, 0};
    std::vector<CellSpec> cells;

    static CharConfig load(const std::string& path);

    const Corner& corner(const std::string& name) const;
    const CellSpec& cell(const std::string& name) const;
    std::string netlist_of(const std::string& cell) const;
    std::string lef_of(const std::string& cell) const;
    std::string section_of(const Corner& corner) const;
};

// $NAME and ${NAME} from the environment; an unset one is an error
std::string expand(const std::string& text);

// every {key} replaced by its value
std::string fill(const std::string& pattern, const std::string& key, const std::string& value);

}  // namespace jutick::character
