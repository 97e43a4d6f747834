// ---------------------------------------------------------------------------
// netlist.h : SPICE subcircuit reader for sg13_lv_nmos and sg13_lv_pmos
// ---------------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace jutick {

class Rules;

class NetlistError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Device {
    std::string name;          // instance name as written, such as "XMN1"
    std::string model;         // sg13_lv_nmos or sg13_lv_pmos
    std::string drain, gate, source, bulk;
    double w_um = 0, l_um = 0;
    bool pmos = false;
};

// Options stated beside a cell's schematic, each with the search that
// set it.
struct CellOptions {
    bool metal2 = false;           // vertical Metal2 straps may be drawn
    std::string metal2_basis;      // the search without Metal2 that found no route at the width wanted
    int start_columns = 0;         // the search begins at this width; 0 for the diffusion bound
    std::string start_basis;       // the undecided call at a narrower width
};

struct Subckt {
    std::string name;
    std::vector<std::string> ports;
    std::vector<Device> devices;   // file order
    std::vector<std::vector<size_t>> partitions;   // device indices, left to right
    CellOptions options;
};

// Reads subcircuit `name` from `path`. Device models are checked against
// the rule file's devices.nmos and devices.pmos; m and ng other than 1, and
// a width above devices.nmos_max or devices.pmos_max, are refused. Every
// error names the file, the line and what was wrong.
Subckt read_subckt(const std::string& path, const std::string& name, const Rules& rules);

// The same from text already in memory; `origin` stands for the file name.
Subckt parse_subckt(const std::string& text, const std::string& origin,
                    const std::string& name, const Rules& rules);

// Reads the placement partitions of `cell`: one line each, left to right, a
// name and then device names. Devices of a partition lie in no column right
// of any device of the next. Blank lines and lines from '#' are skipped; an
// unknown or repeated device, or a name without devices, is an error.
void read_partitions(const std::string& path, Subckt& cell);

// Reads the options of `cell` from the TOML file `path`: an optional table
// [metal2] with `basis`, and an optional table [start] with `columns` (at
// least 1) and `basis`; each basis a non-empty string. An unknown table or
// key, a wrong type, an empty basis or a missing file is an error naming
// the file and the key.
void read_options(const std::string& path, Subckt& cell);

}  // namespace jutick
