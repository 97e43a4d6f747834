// ---------------------------------------------------------------------------
// build.h : width search of one cell through placement and routing
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "netlist.h"
#include "types.h"

namespace jutick {

class Rules;

struct Attempt {
    std::string stage;        // placement or routing
    int columns = 0;
    bool sat = false;
    long long rlimit_count = 0;
    double seconds = 0;
    std::string problem;
};

struct BuiltCell {
    CellLayout layout;
    int bound = 0;            // diffusion-graph bound, in gate columns
    int columns = 0;          // the width that routed
    std::vector<Attempt> attempts;
};

// Tries widths from the diffusion bound upward, up to solver.widths_tried
// of them, stepping only on unsat. Problem and model files go to `work`.
// Any other answer throws SolverError, and no width routes throws.
BuiltCell build_cell(const Subckt& cell, CellClass cls, const Rules& rules, const std::string& z3,
                     const std::string& work);

}  // namespace jutick
