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
    int placement = 0;        // attempt at this width, from 1
    bool sat = false;
    std::string answer;       // sat, unsat, or what the solver failed with
    long long rlimit_count = -1;   // -1 where the answer gave none
    double seconds = -1;      // wall time, reported only; -1 where the call failed
    std::string problem;
    size_t bytes = 0;         // problem text
    size_t candidates = 0;    // routing only: shapes that may be drawn
    size_t all_pairs = 0;     // routing only: same-layer pairs of them
    size_t near_pairs = 0;    // routing only: pairs in the spacing table
};

struct BuiltCell {
    CellLayout layout;
    int bound = 0;            // diffusion-graph bound, in gate columns
    int columns = 0;          // the width that routed
    std::vector<Attempt> attempts;
};

// Tries widths from the diffusion bound upward, up to solver.widths_tried
// of them. At each width a placement whose routing answers unsat is
// excluded and placement is solved again, up to solver.placements_tried
// times; a placement unsat steps the width. Problem and model files go to
// `work`. Any other answer throws SolverError, and no width routes throws.
BuiltCell build_cell(const Subckt& cell, CellClass cls, const Rules& rules, const std::string& z3,
                     const std::string& work);

// The same, filling `built` as it goes, so that the calls made before a
// failure can still be reported.
void build_cell(const Subckt& cell, CellClass cls, const Rules& rules, const std::string& z3, const std::string& work,
                BuiltCell& built);

}  // namespace jutick
