// ---------------------------------------------------------------------------
// geometry.h : rectangles of a cell from its models or its template
// ---------------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include "frame.h"
#include "netlist.h"
#include "route.h"
#include "types.h"

namespace jutick {

class Rules;

// A routing whose drawing the generator will not write: a notch that its
// own net's fill cannot close, or M1.e, which the routing problem does not
// hold. The search treats the placement as one that found no route.
class DrawingRefused : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// A cell with devices, from its placement frame and routing. Notches and
// gaps within one net are filled first (notch_fills). Throws
// DrawingRefused as notch_fills does, and where the drawn check finds a
// notch or M1.e; any other finding of the check is an error of the model.
CellLayout draw_cell(const Subckt& cell, const Frame& frame, const Routing& routing, const Rules& rules);

// Shapes of their own nets that close every notch and gap within one net
// on GatPoly and Metal1, each between the two facing edges and at least
// the layer's width across. Throws DrawingRefused where a fill would come
// within the layer's space of another net (for GatPoly also within Gat.d
// of Activ or Cnt.f of a contact on Activ), where a notch lies in Metal2
// (a strap stays one rectangle), or where notches remain after a few rounds.
std::vector<Shape> notch_fills(const std::vector<Shape>& shapes, const Rules& rules);

// The generator's own check of a drawn cell: spacing_conflicts and the
// least areas of Metal1, Metal2, GatPoly and Activ. Throws naming the first
// finding and their count; DrawingRefused where `refusable` is set and
// every spacing finding is a notch or M1.e.
void check_drawn(const CellLayout& cell, const Rules& rules, bool refusable);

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
