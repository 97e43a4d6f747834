// ---------------------------------------------------------------------------
// place.h : placement problem of transistors into gate columns
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "netlist.h"

namespace jutick {

class Rules;
struct SolverAnswer;

// One gate column per position; a row holds at most one device there.
// flip = true puts the device's source on its right-hand side.
struct Placement {
    int columns = 0;
    std::vector<int> column;     // per device, in netlist order
    std::vector<bool> flip;      // per device
};

// Least number of gate columns for each diffusion row: every pair of
// odd-degree nets beyond the first in a connected diffusion graph forces a
// break, and a break costs a column.
int diffusion_bound(const Subckt& cell);

struct Problem {
    std::string text;                    // SMT-LIB2
    std::vector<std::string> symbols;    // every declared constant
};

Problem placement_problem(const Subckt& cell, int columns, const Rules& rules);
Placement read_placement(const Subckt& cell, int columns, const SolverAnswer& answer);

// Shared header of every problem file: resource limit and seeds.
std::string problem_header(const Rules& rules, const std::string& title);

}  // namespace jutick
