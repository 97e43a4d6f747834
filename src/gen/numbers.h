// ---------------------------------------------------------------------------
// numbers.h : rule-file numbers of the stages, read once
// ---------------------------------------------------------------------------
#pragma once

#include <vector>

#include "types.h"

namespace jutick {

class Rules;

// Lengths in nm on the grid, areas in nm2. Each field names its key.
struct RuleNumbers {
    Coord grid = 0;                       // units.grid_um

    struct Site {
        Coord width = 0;                  // site.width
        Coord height = 0;                 // site.height
    } site;

    struct Metal1 {
        Coord width = 0;                  // M1.a
        Coord space = 0;                  // M1.b
        Coord end_cap = 0;                // M1.c1
        Coord least_area = 0;             // M1.d
        Coord wide_space = 0;             // M1.e
        Coord wide_width = 0;             // M1.e_width
        Coord wide_run = 0;               // M1.e_run
    } metal1;

    struct Metal2 {
        Coord least_width = 0;            // M2.a
        Coord width = 0;                  // routes.metal2_width
        Coord space = 0;                  // M2.b
        Coord end_cap = 0;                // routes.metal2_end_cap
        Coord via_end_cap = 0;            // M2.c1
        Coord least_area = 0;             // M2.d
        Coord edge_keepout = 0;           // routes.metal2_edge_keepout
    } metal2;

    struct Via1 {
        Coord size = 0;                   // V1.a
        Coord space = 0;                  // V1.b
    } via1;

    struct Poly {
        Coord width = 0;                  // Gat.a
        Coord space = 0;                  // Gat.b
        Coord to_activ = 0;               // Gat.d
        Coord least_area = 0;             // Gat.e
    } poly;

    struct Activ {
        Coord least_area = 0;             // Act.d
    } activ;

    struct Contact {
        Coord size = 0;                   // Cnt.a
        Coord space = 0;                  // Cnt.b
        Coord activ_enclosure = 0;        // Cnt.c
        Coord poly_to_activ = 0;          // Cnt.e, a contact on GatPoly to Activ
        Coord activ_to_poly = 0;          // Cnt.f, a contact on Activ to GatPoly
        Coord psd_space = 0;              // Cnt.g1
    } contact;

    struct Template {
        Coord rail_width = 0;             // template.rail_width
        Coord well_edge = 0;              // template.well_edge
        Coord nwell_overhang = 0;         // template.nwell_overhang
        Coord gate_pad = 0;               // template.gate_pad
        int pin_track_first = 0;          // template.pin_track_first
        int pin_track_last = 0;           // template.pin_track_last
    } layout;

    struct Pitch {
        Coord contact_pad_long = 0;       // pitch.contact_pad_long
        Coord landing_long = 0;           // pitch.landing_long
        Coord landing_short = 0;          // pitch.landing_short
    } pitch;

    struct Routes {
        Coord gate_contact_shift = 0;     // routes.gate_contact_shift
    } routes;

    struct Taps {
        int sites = 0;                    // taps.sites
        Coord window_side = 0;            // taps.window_side
        Coord window_top = 0;             // taps.window_top
        Coord substrate_inset = 0;        // taps.substrate_inset
        Coord substrate_top = 0;          // taps.substrate_top
        Coord nwell_tie_bottom = 0;       // taps.nwell_tie_bottom
        Coord nwell_tie_top = 0;          // taps.nwell_tie_top
        Coord substrate_tie_bottom = 0;   // taps.substrate_tie_bottom
        Coord substrate_tie_top = 0;      // taps.substrate_tie_top
        Coord tie_width = 0;              // taps.tie_width
        Coord tie_left = 0;               // taps.tie_left
    } taps;

    struct Solver {
        long long rlimit = 0;             // solver.rlimit
        long long search_rlimit = 0;      // solver.search_rlimit
        std::vector<long> seeds;          // solver.seeds; placement and the build's problems carry the first
        int widths_tried = 0;             // solver.widths_tried
        int placements_tried = 0;         // solver.placements_tried
        int channel_density = 0;          // solver.channel_density
    } solver;

    // Throws RuleError naming the first key that is missing, of the wrong
    // type or off the grid.
    static RuleNumbers read(const Rules& rules);
};

}  // namespace jutick
