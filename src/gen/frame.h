// ---------------------------------------------------------------------------
// frame.h : physical columns and diffusion of a placed cell
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <utility>
#include <vector>

#include "netlist.h"
#include "place.h"
#include "types.h"

namespace jutick {

class Rules;

enum Row { Nmos = 0, Pmos = 1 };

// One way to contact a diffusion: its contacts and the Metal1 over them.
// Pads take their end caps left and right; the strap joins the pads, the
// tracks it comes within M1.b of, and the rail where `rail` is set.
struct ContactOption {
    std::vector<Coord> contacts;  // lower y of each contact
    std::vector<int> tracks;      // Metal1 tracks the metal covers, in order
    bool rail = false;            // joined to its row's rail
    std::vector<Rect> metal;      // pads and strap, x relative to the column
};

// Diffusion at one contact column of one row.
struct Terminal {
    std::string net;              // empty where no device touches the column
    Coord activ_height = 0;       // Activ height at the contact column
    bool contacted = false;       // holds contacts and a Metal1 strap
    bool at_gap = false;          // Activ at the gap edge of its band, not the rail edge
    std::vector<ContactOption> options;   // the solver picks one; one option is fixed
};

// Routing columns alternate: j even is contact column j / 2, j odd is gate
// column (j - 1) / 2. Positions are final, after centring in whole sites.
struct Frame {
    int gates = 0;
    Coord width = 0, height = 0;
    std::vector<Coord> x;                         // per routing column
    std::vector<int> device[2];                   // per gate column and row, -1 if empty
    std::vector<Coord> device_width;              // per device, in netlist order
    std::vector<char> at_gap;                     // per device: at the gap edge of its band
    std::vector<Terminal> terminal[2];            // per contact column and row
    std::vector<Coord> landing_x;                 // Metal2 tracks inside the cell
    std::vector<Coord> track_y;                   // 0 .. 7, the rails at 0 and 7
    Coord lower_row = 0, upper_row = 0;           // gate-contact rows
    std::vector<Coord> poly_y;                    // centre of each GatPoly routing row (route.h)
};

// A device sits at the gap edge of its band where it is no wider than the
// band line allows, and so is every device that shares a diffusion with it,
// and none of these diffusions is a supply. Every other device sits at the
// rail edge.
Frame make_frame(const Subckt& cell, const Placement& placement, const Rules& rules);

// Throws where two devices share a diffusion at opposite edges, or a
// supply diffusion is not at the rail edge, naming the devices.
void check_edges(const Subckt& cell, const Frame& frame);

// Lower and upper y of Activ of `width` in `row`, at the gap or rail edge.
std::pair<Coord, Coord> activ_span(const Rules& rules, int row, bool at_gap, Coord width);

// GatPoly of the device in gate column `gate` of `row`: over its Activ, up
// to its own contact row; at the rail edge on to routes.rail_edge_gate_end
// from the cell edge, at the gap edge with the end cap Gat.c.
Rect gate_rect(const Frame& frame, const Rules& rules, int row, int gate);

// Activ of the placed devices and contacted diffusions, as drawn.
std::vector<Rect> activ_rects(const Frame& frame, const Rules& rules);

// Lower edges of as many contacts as fit in [low, high], centred there
// (one at the least), starting on the grid.
std::vector<Coord> contact_stack(Coord low, Coord high, Coord size, Coord space, Coord grid);

// nm from um on the grid, or an error naming what was converted
Coord grid_nm(double um, Coord grid, const std::string& what);

}  // namespace jutick
