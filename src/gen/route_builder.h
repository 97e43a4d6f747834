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

namespace jutick {

class Rules;

namespace route_detail {

std::string name(const std::string& stem, std::initializer_list<int> indices);

inline std::string metal_owner(int j, int t) { return name("om", {j, t}); }
inline std::string poly_owner(int j, int r) { return name("op", {j, r}); }
inline std::string metal_across(int j, int t) { return name("emh", {j, t}); }
inline std::string metal_up(int j, int t) { return name("emv", {j, t}); }
inline std::string poly_across(int j, int r) { return name("eph", {j, r}); }
inline std::string poly_up(int j) { return name("epv", {j}); }
inline std::string contact(int j, int r) { return name("c", {j, r}); }
inline std::string landing(int n, int m, int t, int j) { return name("l", {n, m, t, j}); }
inline std::string metal_rank(int j, int t) { return name("rm", {j, t}); }
inline std::string poly_rank(int j, int r) { return name("rp", {j, r}); }
inline std::string used(const std::string& owner) { return "(not (= " + owner + " -1))"; }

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
};

struct Builder {
    const Subckt& cell;
    const Frame& frame;
    const Rules& rules;
    std::vector<std::string> nets;
    int columns = 0;
    int vss = -1, vdd = -1;
    std::ostringstream out;
    std::vector<std::string> symbols;
    std::size_t clauses = 0;

    std::map<std::pair<int, int>, int> forced_metal, forced_poly;
    std::set<std::pair<int, int>> root_metal, root_poly;
    std::set<std::pair<int, int>> forced_up;    // strap edges

    std::vector<LandingChoice> landings;
    std::vector<Candidate> candidates;
    std::vector<Bridge> bridges;
    std::vector<SpacingPair> pairs;

    Builder(const Subckt& c, const Frame& f, const Rules& r) : cell(c), frame(f), rules(r) {}

    int net(const std::string& text) const;
    void declare(const std::string& symbol, const char* sort);
    void assert_that(const std::string& formula);

    // Metal1 pieces of the template and routing grid
    Rect node_rect(int j, int t) const;
    Rect across_rect(int j, int t) const;
    Rect up_rect(int j, int t) const;
    Rect contact_pad_rect(int j, int r) const;
    bool strap_at(int j, int t, Rect& strap) const;   // the diffusion strap over node (j, t), if any
};

// clause families, in the order the problem is written
void write_grid(Builder& b);           // variables, terminals and edges
void write_landings(Builder& b);       // Via1 landings of signal pins
void collect_candidates(Builder& b);   // every shape that may be drawn
void write_spacing(Builder& b);        // pair table, exclusions and bridges
void write_connectivity(Builder& b);   // ranks to a root and degree
void write_least_area(Builder& b);     // Metal1 pieces below M1.d

}  // namespace route_detail
}  // namespace jutick
