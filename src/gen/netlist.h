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
};

// Reads subcircuit `name` from `path`. Device models are checked against
// the rule file's devices.nmos and devices.pmos; m and ng other than 1 are
// refused. Every error names the file, the line and what was wrong.
Subckt read_subckt(const std::string& path, const std::string& name, const Rules& rules);

// The same from text already in memory; `origin` stands for the file name.
Subckt parse_subckt(const std::string& text, const std::string& origin,
                    const std::string& name, const Rules& rules);

}  // namespace jutick
