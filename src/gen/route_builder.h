// ---------------------------------------------------------------------------
// route_builder.h : shared state of the routing problem's clause writers
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "frame.h"
#include "netlist.h"
#include "route.h"
#include "rules.h"

namespace jutick {

namespace route_detail {

std::string name(const std::string& stem, std::initializer_list<int> indices);

inline std::string metal_owner(int j, int t) { return name("om", {j, t}); }
inline std::string poly_owner(int j, int r) { return name("op", {j, r}); }
inline std::string metal_across(int j, int t) { return name("emh", {j, t}); }
inline std::string metal_up(int j, int t) { return name("emv", {j, t}); }
inline std::string poly_across(int j, int r) { return name("eph", {j, r}); }
inline std::string poly_up(int j) { return name("epv", {j}); }
inline std::string poly_link(int j, int r) { return name("epg", {j, r}); }
inline std::string contact(int j, int r) { return name("c", {j, r}); }
inline std::string shifted_contact(int j, int r, int shift) { return name("cs", {j, r, shift > 0}); }
inline std::string landing(int n, int m, int t, int j) { return name("l", {n, m, t, j}); }
inline std::string metal_rank(int j, int t) { return name("rm", {j, t}); }
inline std::string metal2_owner(int m, int t) { return name("os", {m, t}); }
inline std::string metal2_up(int m, int t) { return name("esv", {m, t}); }
inline std::string metal2_rank(int m, int t) { return name("rs", {m, t}); }
inline std::string via(int m, int t, int j) { return name("v", {m, t, j}); }
inline std::string poly_rank(int j, int r) { return name("rp", {j, r}); }
inline std::string diffusion_choice(int row, int c, int option) { return name("d", {row, c, option}); }
inline std::string used(const std::string& owner) { return "(not (= " + owner + " -1))"; }

// The routing graph: Metal1 and GatPoly nodes, the two rails, and the
// edges, contacts and straps between them.
struct GraphNode {
    std::string owner;    // owner variable, or the net index of a rail; empty where closed
    std::string rank;     // rank variable of the rank form; empty for a rail
    bool rail = false;
};
struct GraphEdge {
    std::string symbol;
    int a = -1, b = -1;   // b is the rail node for a step to a rail
};

// Where a terminal of a net may lie: exactly one site's condition holds.
struct Site {
    int node = -1;
    std::string when;     // "true" for a fixed terminal
};
struct NetTerminal {
    int net = -1;
    std::string what;     // for messages: "gate of MM1", "diffusion 2 of row 0", "pin A"
    std::vector<Site> sites;
};


// One connection into a node, for connectivity and degree.
struct Link {
    std::string used;     // edge, contact or landing variable
    std::string rank;     // rank of the node at the other end; empty for a rail or a landing
};

// A Via1 landing that a pin may take, with its drawn pad.
struct LandingChoice {
    std::string symbol;
    int net = -1;
    int column = 0, track = 0;
    Rect pad;                   // bounding box, for spacing
    std::vector<Rect> drawn;    // the landing and its joint to the column, for area
    int landing = 0;            // Metal2 track, index into Frame::landing_x
};

struct Builder {
    const Subckt& cell;
    const Frame& frame;
    const Rules& rules;
    const RuleNumbers& numbers;
    std::vector<std::string> nets;
    int columns = 0;
    int vss = -1, vdd = -1;
    std::ostringstream out;
    std::vector<std::string> symbols;
    std::size_t clauses = 0;

    std::map<std::pair<int, int>, int> forced_metal, forced_poly;   // fixed owners
    std::vector<GraphNode> nodes;
    std::vector<GraphEdge> edges;
    std::map<std::string, std::vector<std::string>> forcers;   // edge -> conditions that draw it
    std::vector<NetTerminal> terminals;                          // each net's first is its root
    std::vector<Site> covered;                                   // every node of a contact option
    std::vector<DiffusionChoice> diffusion;

    std::vector<LandingChoice> landings;
    std::vector<LandingChoice> vias;   // Via1 of straps; `net` is unused
    std::vector<Candidate> candidates;
    std::vector<Bridge> bridges;
    std::vector<SpacingPair> pairs;

    Builder(const Subckt& c, const Frame& f, const Rules& r) : cell(c), frame(f), rules(r), numbers(r.numbers()) {}

    int net(const std::string& text) const;
    void declare(const std::string& symbol, const char* sort);
    void assert_that(const std::string& formula);

    // Metal1 pieces of the template and routing grid
    Rect node_rect(int j, int t) const;
    Rect across_rect(int j, int t) const;
    Rect up_rect(int j, int t) const;

    static std::string contact_symbol(const GateContact& contact);

    // graph nodes
    int metal2_tracks = 0;   // Metal2 tracks that may carry a strap; 0 without Metal2
    NodeIndex index() const { return NodeIndex{columns, metal2_tracks}; }
    int metal_node(int j, int t) const { return index().metal(j, t); }
    int poly_node(int j, int r) const { return index().poly(j, r); }
    int rail_node(int row) const { return index().rail(row); }
    int metal2_node(int m, int t) const { return index().metal2(m, t); }
    void edge(const std::string& symbol, int from, int to);   // joins two nodes of one net
    // a Via1 pad on Metal2 track `landing` reaches the Metal1 line of `column`
    bool reaches(int landing, int column) const;
    LandingChoice landing_choice(const std::string& symbol, int net, int landing, int track, int column) const;
    void assert_one_of(const std::vector<std::string>& symbols);   // exactly one holds
    void assert_at_most_one(const std::vector<std::string>& symbols);
    // two symbols of one such group are never both true
    bool exclusive(const std::string& first, const std::string& second) const;
    std::map<std::string, int> group;
    Rect poly_link_rect(int j, int r) const;   // a gate's GatPoly down or up to routing row r
    Rect poly_rect(int j, int r) const;        // GatPoly node (j, r)
    Rect poly_across_rect(int j, int r) const; // GatPoly from node (j, r) to (j + 1, r)
    std::vector<Rect> activ;                   // the frame's Activ, as drawn
    bool clear_of_activ(const Rect& rect) const;   // Gat.d from every Activ
    bool open(int j, int r) const;             // GatPoly node (j, r) may be drawn
    bool forced(const std::string& edge) const;   // drawn in every layout
    const ContactOption& option_of(const DiffusionChoice& choice) const;
};

// clause families, in the order the problem is written
void write_grid(Builder& b);           // variables, terminals and edges
void write_landings(Builder& b);       // Via1 landings of signal pins
void write_straps(Builder& b);         // Metal2 straps and their Via1, where the cell allows them
void collect_candidates(Builder& b);   // every shape that may be drawn
void write_spacing(Builder& b);        // pair table, exclusions and bridges
void write_connectivity(Builder& b);   // ranks to a root, or one flow for each terminal
void write_least_area(Builder& b);     // Metal1 pieces below M1.d

}  // namespace route_detail
}  // namespace jutick
