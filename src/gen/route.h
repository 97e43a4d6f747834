// ---------------------------------------------------------------------------
// route.h : routing problem on GatPoly, Cont and Metal1
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <tuple>
#include <vector>

#include "frame.h"
#include "netlist.h"
#include "place.h"

namespace jutick {

class Rules;
struct SolverAnswer;

// Grid of the routing problem. Metal1 rows are tracks 1 to 6 (the rails are
// rows 0 and 7); GatPoly rows are the lower (0) and upper (1) gate-contact
// rows, the NMOS margin line (2) and band line (3), and the PMOS band line
// (4) and margin line (5), at Frame::poly_y; columns are the frame's routing
// columns. Contacts join rows 0 and 1 only; a gate joins rows 2 to 5 of its
// own column through a link.
constexpr int kPolyRows = 6;

// Node numbers of the routing graph: the Metal1 tracks and GatPoly rows of
// each column, then the VSS and VDD rails, then the crossings of each
// Metal2 track with Metal1 tracks 1 to 6 where the cell may use Metal2.
struct NodeIndex {
    int columns = 0;
    int metal2_tracks = 0;   // 0 without Metal2
    static constexpr int per_column = 6 + kPolyRows;
    int metal(int j, int t) const { return per_column * j + t - 1; }
    int poly(int j, int r) const { return per_column * j + 6 + r; }
    int rail(int row) const { return per_column * columns + row; }
    int metal2(int m, int t) const { return per_column * columns + 2 + 6 * m + t - 1; }
    int count() const { return per_column * columns + 2 + 6 * metal2_tracks; }
};

// A Via1 from Metal2 track `landing` to the Metal1 node (column, track),
// with a pad like a pin's landing.
struct Via {
    int landing = 0;
    int track = 0;
    int column = 0;
};
struct Landing {
    int net = -1;
    int landing = 0;     // index into Frame::landing_x
    int track = 0;
    int column = 0;      // routing column whose Metal1 node it joins
};

// Filler between two near shapes of one net, so that they leave no notch.
struct Bridge {
    std::string layer;      // "Metal1" or "GatPoly"
    Rect rect;
    std::string symbol;     // true where both shapes are drawn
    std::string owner;      // net index or owner variable
    size_t first = 0, second = 0;   // the two candidates it joins
};

// A shape that may be drawn: it is drawn when `active` holds ("true" for a
// fixed shape) and then belongs to `owner`, a net index or an owner variable.
struct Candidate {
    std::string layer;      // "Metal1", "GatPoly" or "Cont"
    Rect rect;
    std::string active;
    std::string owner;
};

// A contact option of a diffusion terminal, and the symbol that picks it.
struct DiffusionChoice {
    std::string symbol;   // "true" where it is the only option
    int row = 0, column = 0, option = 0, net = -1;
};

// Two candidates nearer than their rule's space, and the clause kept for
// them: "owner" (drawn together only for one net), "bridge" (one net,
// joined by a bridge), "apart" (never drawn together), "fixed" (both fixed,
// of one net) or "exclusive" (two options of one choice, such as the
// landings of one pin, which no layout draws together, so no clause).
// Pairs across layers name their rule after the clause.
struct SpacingPair {
    size_t first = 0, second = 0;   // indices into RoutingProblem::candidates
    std::string clause;
};

struct ProblemSize {
    size_t candidates = 0;
    size_t all_pairs = 0;       // same-layer pairs of candidates
    size_t near_pairs = 0;      // pairs in the table
    size_t clauses = 0;         // assertions in the whole problem
    size_t bytes = 0;
};

struct RoutingProblem {
    Problem problem;
    std::vector<Bridge> bridges;
    std::vector<Candidate> candidates;
    std::vector<SpacingPair> pairs;
    std::vector<DiffusionChoice> diffusion;
    ProblemSize size;
};

// A contact from GatPoly row `row` (0 or 1) of routing column `column` to
// the Metal1 track above it: centred (shift 0), or on a gate column moved
// by routes.gate_contact_shift toward contact column column + shift, whose
// Metal1 line its pad joins.
struct GateContact {
    int column = 0, row = 0, shift = 0;
};

struct GateContactShapes {
    Rect poly;                  // GatPoly pad
    Rect cont;
    std::vector<Rect> metal;    // the pad; where shifted, also its joint to the contact column's line
    int metal_column = 0;       // routing column of the Metal1 node that the metal joins
};

struct Routing {
    std::vector<std::string> nets;
    std::map<std::pair<int, int>, int> metal;        // (column, track) -> net
    std::map<std::pair<int, int>, int> poly;         // (column, row) -> net
    std::vector<std::pair<int, int>> metal_across;   // (column, track): to column + 1
    std::vector<std::pair<int, int>> metal_up;       // (column, track): to track + 1, 0 and 6 reach a rail
    std::vector<std::pair<int, int>> poly_across;    // (column, row): to column + 1
    std::vector<int> poly_up;                        // column: lower row to upper row
    std::vector<std::pair<int, int>> poly_links;     // (gate column, row 2 to 5): a gate's GatPoly to that row
    std::vector<GateContact> contacts;               // GatPoly to Metal1
    std::vector<Landing> landings;
    std::map<std::pair<int, int>, int> diffusion;    // (row, contact column) -> chosen contact option
    std::map<std::pair<int, int>, int> metal2;       // (Metal2 track, Metal1 track) -> net
    std::vector<std::pair<int, int>> metal2_up;      // (Metal2 track, track): strap on to track + 1
    std::vector<Via> vias;
    std::vector<std::pair<std::string, Rect>> fills;   // drawn bridges: layer and rectangle, with their net below
    std::vector<int> fill_nets;
};

// One vertical Metal2 strap of a routing: its track, its first and last
// Metal1 tracks, and its net.
struct Strap {
    int landing = 0;
    int first = 0, last = 0;
    int net = -1;
};

// The maximal runs of Metal2 in `routing`.
std::vector<Strap> straps(const Routing& routing);

// Metal2 tracks that may carry a strap: every one in the cell where its
// options allow Metal2, else none.
int metal2_tracks(const Subckt& cell, const Frame& frame);

// Whether a strap may reach Metal1 track t: its Metal2 keeps
// routes.metal2_edge_keepout from the top and bottom edges.
bool strap_track(const Frame& frame, const Rules& rules, int t);

// Metal2 of a strap from track `first` to track `last` on Metal2 track
// `landing`, with its end caps over the Via1 at each end
Rect strap_rect(const Frame& frame, const Rules& rules, int landing, int first, int last);

// Via1 on Metal2 track `landing` and Metal1 track `track`
Rect via_rect(const Frame& frame, const Rules& rules, int landing, int track);

// Metal2 that the block router drops with its smallest Via1 on a pin's
// landing (the kit's Via1_XY pad: M2.a wide, the Via1 and its end caps high)
Rect landing_metal2_rect(const Frame& frame, const Rules& rules, int landing, int track);

// Nets numbered by their first use in the device list (drain, gate, source
// of each device in file order), then any port that no device uses; a
// schematic whose ports are only renamed gives the same numbers.
std::vector<std::string> net_order(const Subckt& cell);

RoutingProblem routing_problem(const Subckt& cell, const Frame& frame, const Rules& rules);
Routing read_routing(const Subckt& cell, const Frame& frame, const RoutingProblem& problem,
                     const SolverAnswer& answer);

// Metal1 track of the pad over a gate contact in `row`
int contact_track(int row);

// The contacts offered on `row` of routing column `column`: centred, and on
// a gate column shifted either way
std::vector<GateContact> gate_contacts(int column, int row);

// Throws for a contact that gate_contacts does not offer.
GateContactShapes gate_contact_shapes(const Frame& frame, const Rules& rules, const GateContact& contact);

// Metal1 of a Via1 landing on Metal2 track `landing` and Metal1 track
// `track`, joined to routing column `column`: the landing's pad and its
// joint as one rectangle, as the spacing model sees it
Rect landing_rect(const Frame& frame, const Rules& rules, int landing, int track, int column);

// GatPoly from the gate in routing column j (odd) to routing row r (2 to 5)
Rect poly_link_rect(const Frame& frame, const Rules& rules, int j, int r);

}  // namespace jutick
