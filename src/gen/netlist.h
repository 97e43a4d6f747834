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

struct Subckt {
    std::string name;
    std::vector<std::string> ports;
    std::vector<Device> devices;   // file order
    std::vector<std::vector<size_t>> partitions;   // device indices, left to right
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

}  // namespace jutick
