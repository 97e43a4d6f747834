// ---------------------------------------------------------------------------
// frame.h : physical columns and diffusion of a placed cell
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "netlist.h"
#include "place.h"
#include "types.h"

namespace jutick {

class Rules;

enum Row { Nmos = 0, Pmos = 1 };

// Diffusion at one contact column of one row.
struct Terminal {
    std::string net;              // empty where no device touches the column
    Coord activ_height = 0;       // Activ height at the contact column
    bool contacted = false;       // holds contacts and a Metal1 strap
    std::vector<Coord> contacts;  // lower y of each contact
    Rect strap;                   // Metal1 over the contacts, grown over the tracks it reaches
    std::vector<int> tracks;      // Metal1 tracks the strap covers
};

// Routing columns alternate: j even is contact column j / 2, j odd is gate
// column (j - 1) / 2. Positions are final, after centring in whole sites.
struct Frame {
    int gates = 0;
    Coord width = 0, height = 0;
    std::vector<Coord> x;                         // per routing column
    std::vector<int> device[2];                   // per gate column and row, -1 if empty
    std::vector<Coord> device_width;              // per device, in netlist order
    std::vector<Terminal> terminal[2];            // per contact column and row
    std::vector<Coord> landing_x;                 // Metal2 tracks inside the cell
    std::vector<Coord> track_y;                   // 0 .. 7, the rails at 0 and 7
    Coord lower_row = 0, upper_row = 0;           // gate-contact rows
};

Frame make_frame(const Subckt& cell, const Placement& placement, const Rules& rules);

// GatPoly of the device in gate column `gate` of `row`: over its Activ with
// the end cap at the rail side, up to its own contact row.
Rect gate_rect(const Frame& frame, const Rules& rules, int row, int gate);

// Lower edges of as many contacts as fit in [low, high], centred there
// (one at the least), starting on the grid.
std::vector<Coord> contact_stack(Coord low, Coord high, Coord size, Coord space, Coord grid);

// nm from um on the grid, or an error naming what was converted
Coord grid_nm(double um, Coord grid, const std::string& what);

}  // namespace jutick
