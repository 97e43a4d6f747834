// ---------------------------------------------------------------------------
// check.h : spacing and area of drawn or fixed shapes
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <utility>
#include <vector>

#include "types.h"

namespace jutick {

class Rules;

// Euclidean distance below `space` between two rectangles (touching and
// overlapping rectangles are near).
bool rect_near(const Rect& a, const Rect& b, Coord space);

// Pairs (i < k) of rectangles nearer than `space`, found by a sweep over
// the rectangles bloated by `space`; sorted.
std::vector<std::pair<size_t, size_t>> near_pairs(const std::vector<Rect>& rects, Coord space);

// Area (nm2) of the union of rectangles.
Coord union_area(const std::vector<Rect>& rects);

struct Conflict {
    std::string rule;          // "M1.b", "M2.b", "Gat.b", "Cnt.b", "V1.b", "Gat.d", "Cnt.e" or "Cnt.f"
    Shape first, second;
    Coord distance = 0;        // nm, Euclidean; 0 where they touch
};

// Shapes of two nets on Metal1, Metal2 or GatPoly nearer than the layer's
// space, and any two contacts or Via1 nearer than Cnt.b or V1.b. Shapes
// without a net are skipped on the layers judged by net. Across layers: GatPoly nearer than Gat.d to an
// Activ that it does not overlap, where the space between them is not all
// Activ (an overlap is a gate, or a line across a diffusion that LVS
// finds, and is not judged here), a contact on Activ nearer than Cnt.f to
// GatPoly, and a contact on GatPoly nearer than Cnt.e to Activ.
std::vector<Conflict> spacing_conflicts(const std::vector<Shape>& shapes, const Rules& rules);

// "M1.b: Metal1 of Y and VSS 170 nm apart at (705, 150)" for an error message
std::string describe(const Conflict& conflict);

}  // namespace jutick
