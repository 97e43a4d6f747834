// ---------------------------------------------------------------------------
// geometry.h : rectangles of a cell from its models or its template
// ---------------------------------------------------------------------------
#pragma once

#include <string>

#include "frame.h"
#include "netlist.h"
#include "route.h"
#include "types.h"

namespace jutick {

class Rules;

// A cell with devices, from its placement frame and routing.
CellLayout draw_cell(const Subckt& cell, const Frame& frame, const Routing& routing, const Rules& rules);

// A cell without devices: the well tap (ties) or a spacer (wells only).
CellLayout draw_template_cell(const Subckt& cell, CellClass cls, const Rules& rules);

// Port directions and uses from the schematic: a port on a drain or source
// is an output, one on gates only an input; VDD and VSS are supplies.
std::vector<Port> port_list(const Subckt& cell);

// The connected pieces of one layer's shapes: shapes that overlap or share
// an edge are one piece, shapes that meet at a corner are not.
std::vector<std::vector<Rect>> pieces(const std::vector<Shape>& shapes, const std::string& layer);

// Merged area of each connected piece of one layer's shapes that are below
// `least` (nm2): an empty result means every piece is large enough.
std::vector<Rect> small_pieces(const std::vector<Shape>& shapes, const std::string& layer, Coord least);

}  // namespace jutick
