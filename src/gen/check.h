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

// Whether two rectangles share some area (touching is not enough).
bool rect_overlap(const Rect& a, const Rect& b);

// Pairs (i < k) of rectangles nearer than `space`, found by a sweep over
// the rectangles bloated by `space`; sorted.
std::vector<std::pair<size_t, size_t>> near_pairs(const std::vector<Rect>& rects, Coord space);

// Area (nm2) of the union of rectangles.
Coord union_area(const std::vector<Rect>& rects);

struct Conflict {
    std::string rule;          // "M1.b", "M2.b", "Gat.b", "Cnt.b", "V1.b", "Gat.d", "Cnt.e", "Cnt.f" or "M1.e"
    Shape first, second;       // for a notch and for M1.e, the two edges as rectangles of no width
    Coord distance = 0;        // nm, Euclidean; 0 where they touch
    Coord run = 0;             // M1.e only: how far the two edges run side by side
    bool notch = false;        // two edges of one net's own shapes
};

// A boundary edge of a union of rectangles: along x at y = `at` where
// horizontal, else along y at x = `at`, from `low` to `high`.
struct Edge {
    bool horizontal = true;
    Coord at = 0;
    Coord low = 0, high = 0;
    int outward = 1;           // +1 where the outside lies toward larger coordinates
    Rect rect() const;         // as a rectangle of no width
};

// The boundary of the union of `rects`, each edge as long as it runs.
std::vector<Edge> boundary(const std::vector<Rect>& rects);

// Two edges that face each other across the outside, nearer than a space.
struct FacingEdges {
    size_t first = 0, second = 0;   // indices into the two edge lists
    Coord distance = 0;             // nm, Euclidean; 0 where two corners touch
    Coord run = 0;                  // length over which they run side by side
};

// Pairs of an edge of `first` and an edge of `second` that face each other
// across the outside nearer than `space`, counting the corners (Euclidean),
// and run side by side for more than `least_run` (-1 for any). Collinear
// edges do not face each other unless two corners touch. Where `same` is
// set the two lists are one, and each pair is given once.
std::vector<FacingEdges> facing_edges(const std::vector<Edge>& first, const std::vector<Edge>& second, Coord space,
                                      Coord least_run, bool same);

// The parts of the union of `rects` wider than 2 * `half` in both
// directions: the union shrunk by `half` and grown back, as the kit's deck
// finds wide metal. A part exactly 2 * `half` wide is not among them.
std::vector<Rect> wide_parts(const std::vector<Rect>& rects, Coord half);

// Shapes of two nets on Metal1, Metal2 or GatPoly nearer than the layer's
// space, and any two contacts or Via1 nearer than Cnt.b or V1.b. Shapes
// without a net are skipped on the layers judged by net. Across layers: GatPoly nearer than Gat.d to an
// Activ that it does not overlap, where the space between them is not all
// Activ (an overlap is a gate, or a line across a diffusion that LVS
// finds, and is not judged here), a contact on Activ nearer than Cnt.f to
// GatPoly, and a contact on GatPoly nearer than Cnt.e to Activ.
std::vector<Conflict> net_spacing_conflicts(const std::vector<Shape>& shapes, const Rules& rules);

// Notches and gaps within one net's own GatPoly, Metal1 or Metal2 under
// Gat.b, M1.b or M2.b: edges of the union of its shapes that face each
// other across the outside.
std::vector<Conflict> notch_conflicts(const std::vector<Shape>& shapes, const Rules& rules);

// Metal1 nearer than M1.e to a part of the Metal1 wider than M1.e_width,
// where the two run side by side for more than M1.e_run, nets mixed.
std::vector<Conflict> wide_metal_conflicts(const std::vector<Shape>& shapes, const Rules& rules);

// All three: the spacing that the generator's own check judges.
std::vector<Conflict> spacing_conflicts(const std::vector<Shape>& shapes, const Rules& rules);

// "M1.b: Metal1 of Y and VSS 170 nm apart at (705, 150)" for an error message
std::string describe(const Conflict& conflict);

}  // namespace jutick
