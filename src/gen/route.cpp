// ---------------------------------------------------------------------------
// route.cpp : routing problem on GatPoly, Cont and Metal1
// ---------------------------------------------------------------------------
#include "route.h"

#include <algorithm>
#include <set>
#include <sstream>
#include <stdexcept>

#include "rules.h"
#include "solver.h"

namespace jutick {

int contact_track(int row) { return row == 0 ? 3 : 4; }

std::vector<std::string> net_order(const Subckt& cell) {
    std::vector<std::string> nets;
    auto add = [&](const std::string& net) {
        if (std::find(nets.begin(), nets.end(), net) == nets.end())
            nets.push_back(net);
    };
    for (const std::string& port : cell.ports)
        add(port);
    for (const Device& device : cell.devices)
        for (const std::string& net : {device.drain, device.gate, device.source})
            add(net);
    return nets;
}

namespace {

std::string name(const std::string& stem, std::initializer_list<int> indices) {
    std::string result = stem;
    for (int index : indices)
        result += "_" + std::to_string(index);
    return result;
}

std::string metal_owner(int j, int t) { return name("om", {j, t}); }
std::string poly_owner(int j, int r) { return name("op", {j, r}); }
std::string metal_across(int j, int t) { return name("emh", {j, t}); }
std::string metal_up(int j, int t) { return name("emv", {j, t}); }
std::string poly_across(int j, int r) { return name("eph", {j, r}); }
std::string poly_up(int j) { return name("epv", {j}); }
std::string contact(int j, int r) { return name("c", {j, r}); }
std::string landing(int n, int m, int t, int j) { return name("l", {n, m, t, j}); }
std::string metal_rank(int j, int t) { return name("rm", {j, t}); }
std::string poly_rank(int j, int r) { return name("rp", {j, r}); }

bool rect_near(const Rect& a, const Rect& b, Coord space) {
    Coord dx = std::max<Coord>(0, std::max(a.x0 - b.x1, b.x0 - a.x1));
    Coord dy = std::max<Coord>(0, std::max(a.y0 - b.y1, b.y0 - a.y1));
    return dx * dx + dy * dy < space * space;
}

// A shape that may be drawn: it is drawn when `active` holds and then
// belongs to `owner` (a constant net index or an owner variable).
struct Item {
    Rect rect;
    std::string active;
    std::string owner;
};

// One connection into a node, for connectivity and degree.
struct Link {
    std::string used;     // edge, contact or landing variable
    std::string rank;     // rank of the node at the other end; empty for a rail or a landing
};

struct Builder {
    const Subckt& cell;
    const Frame& frame;
    const Rules& rules;
    std::vector<std::string> nets;
    int columns = 0;
    std::ostringstream out;
    std::vector<std::string> symbols;

    std::map<std::pair<int, int>, int> forced_metal, forced_poly;
    std::set<std::pair<int, int>> root_metal, root_poly;
    std::set<std::pair<int, int>> forced_up;    // strap edges

    Builder(const Subckt& c, const Frame& f, const Rules& r) : cell(c), frame(f), rules(r) {}

    int net(const std::string& text) const {
        return static_cast<int>(std::find(nets.begin(), nets.end(), text) - nets.begin());
    }
    void declare(const std::string& symbol, const char* sort) {
        out << "(declare-const " << symbol << " " << sort << ")\n";
        symbols.push_back(symbol);
    }
    static std::string used(const std::string& owner) { return "(not (= " + owner + " -1))"; }
};

}  // namespace

RoutingProblem routing_problem(const Subckt& cell, const Frame& frame, const Rules& rules) {
    Builder b(cell, frame, rules);
    b.nets = net_order(cell);
    b.columns = static_cast<int>(frame.x.size());
    const int net_count = static_cast<int>(b.nets.size());
    const int vss = b.net("VSS"), vdd = b.net("VDD");
    if (vss == net_count || vdd == net_count)
        throw std::runtime_error(cell.name + ": ports VDD and VSS are needed for the rails");

    const Coord half_line = rules.nm("M1.a") / 2;
    const Coord metal_space = rules.nm("M1.b");
    const Coord half_poly = rules.nm("Gat.a") / 2;
    const Coord poly_space = rules.nm("Gat.b");
    const Coord half_cont = rules.nm("Cnt.a") / 2;
    const Coord cont_space = rules.nm("Cnt.b");
    const Coord half_gate_pad = rules.nm("template.gate_pad") / 2;
    const Coord half_contact_pad = rules.nm("pitch.contact_pad_long") / 2;
    const Coord half_landing_long = rules.nm("pitch.landing_long") / 2;
    const Coord half_landing_short = rules.nm("pitch.landing_short") / 2;
    const Coord rail_half = rules.nm("template.rail_width") / 2;
    const Coord end_cap = rules.nm("Gat.c");
    const Coord nmos_bottom = rules.nm("template.nmos_activ_bottom");
    const Coord pmos_top = rules.nm("template.pmos_activ_top");
    const int pin_first = static_cast<int>(rules.integer("template.pin_track_first"));
    const int pin_last = static_cast<int>(rules.integer("template.pin_track_last"));
    const Coord row_y[2] = {frame.lower_row, frame.upper_row};
    const auto& x = frame.x;
    const auto& ty = frame.track_y;
    const int columns = b.columns;
    auto& out = b.out;

    out << problem_header(rules, "routing of " + cell.name + " in " + std::to_string(frame.gates) + " gate columns");

    // ---- variables -------------------------------------------------------
    for (int j = 0; j < columns; ++j) {
        for (int t = 1; t <= 6; ++t) {
            b.declare(metal_owner(j, t), "Int");
            b.declare(metal_rank(j, t), "Int");
            out << "(assert (and (<= -1 " << metal_owner(j, t) << ") (< " << metal_owner(j, t) << " " << net_count
                << ") (<= 0 " << metal_rank(j, t) << ")))\n";
        }
        for (int r = 0; r < 2; ++r) {
            b.declare(poly_owner(j, r), "Int");
            b.declare(poly_rank(j, r), "Int");
            b.declare(contact(j, r), "Bool");
            out << "(assert (and (<= -1 " << poly_owner(j, r) << ") (< " << poly_owner(j, r) << " " << net_count
                << ") (<= 0 " << poly_rank(j, r) << ")))\n";
        }
        for (int t = 0; t <= 6; ++t)
            b.declare(metal_up(j, t), "Bool");
        b.declare(poly_up(j), "Bool");
        if (j + 1 < columns) {
            for (int t = 1; t <= 6; ++t)
                b.declare(metal_across(j, t), "Bool");
            for (int r = 0; r < 2; ++r)
                b.declare(poly_across(j, r), "Bool");
        }
    }

    // ---- terminals -------------------------------------------------------
    std::set<int> rooted = {vss, vdd};
    auto force_metal = [&](int j, int t, int n, bool root) {
        auto [it, fresh] = b.forced_metal.emplace(std::make_pair(j, t), n);
        if (!fresh && it->second != n)
            throw std::runtime_error(cell.name + ": two nets forced onto one Metal1 node");
        if (root)
            b.root_metal.insert({j, t});
    };
    for (int row : {Nmos, Pmos}) {
        for (size_t c = 0; c < frame.terminal[row].size(); ++c) {
            const Terminal& terminal = frame.terminal[row][c];
            if (!terminal.contacted)
                continue;
            int n = b.net(terminal.net);
            bool root = !rooted.count(n);
            rooted.insert(n);
            int j = static_cast<int>(2 * c);
            for (size_t i = 0; i < terminal.tracks.size(); ++i) {
                force_metal(j, terminal.tracks[i], n, root);
                if (i + 1 < terminal.tracks.size())
                    b.forced_up.insert({j, terminal.tracks[i]});
            }
        }
    }
    for (int row : {Nmos, Pmos}) {
        for (int k = 0; k < frame.gates; ++k) {
            int index = frame.device[row][k];
            if (index < 0)
                continue;
            int n = b.net(cell.devices[index].gate);
            std::pair<int, int> node{2 * k + 1, row};
            b.forced_poly[node] = n;
            if (!rooted.count(n)) {
                rooted.insert(n);
                b.root_poly.insert(node);
            }
        }
    }
    for (const auto& [node, n] : b.forced_metal)
        out << "(assert (= " << metal_owner(node.first, node.second) << " " << n << "))\n";
    for (const auto& [node, n] : b.forced_poly)
        out << "(assert (= " << poly_owner(node.first, node.second) << " " << n << "))\n";
    for (const auto& [j, t] : b.forced_up)
        out << "(assert " << metal_up(j, t) << ")\n";

    // ---- edges join nodes of one net ------------------------------------
    for (int j = 0; j < columns; ++j) {
        for (int t = 1; t <= 6; ++t) {
            if (j + 1 < columns)
                out << "(assert (=> " << metal_across(j, t) << " (and " << Builder::used(metal_owner(j, t)) << " (= "
                    << metal_owner(j, t) << " " << metal_owner(j + 1, t) << "))))\n";
            if (t < 6)
                out << "(assert (=> " << metal_up(j, t) << " (and " << Builder::used(metal_owner(j, t)) << " (= "
                    << metal_owner(j, t) << " " << metal_owner(j, t + 1) << "))))\n";
        }
        out << "(assert (=> " << metal_up(j, 0) << " (= " << metal_owner(j, 1) << " " << vss << ")))\n";
        out << "(assert (=> " << metal_up(j, 6) << " (= " << metal_owner(j, 6) << " " << vdd << ")))\n";
        for (int r = 0; r < 2; ++r) {
            if (j + 1 < columns)
                out << "(assert (=> " << poly_across(j, r) << " (and " << Builder::used(poly_owner(j, r)) << " (= "
                    << poly_owner(j, r) << " " << poly_owner(j + 1, r) << "))))\n";
            out << "(assert (=> " << contact(j, r) << " (and " << Builder::used(poly_owner(j, r)) << " (= "
                << poly_owner(j, r) << " " << metal_owner(j, contact_track(r)) << "))))\n";
        }
        out << "(assert (=> " << poly_up(j) << " (and " << Builder::used(poly_owner(j, 0)) << " (= "
            << poly_owner(j, 0) << " " << poly_owner(j, 1) << "))))\n";
    }

    // ---- landings of signal pins ----------------------------------------
    std::vector<Item> metal_items, poly_items, cont_items;
    std::map<std::pair<int, int>, std::vector<Link>> metal_links;   // node -> landings into it
    for (int n = 0; n < net_count; ++n) {
        const std::string& net_name = b.nets[n];
        bool port = std::find(cell.ports.begin(), cell.ports.end(), net_name) != cell.ports.end();
        if (!port || n == vss || n == vdd)
            continue;
        std::vector<std::string> choices;
        for (size_t m = 0; m < frame.landing_x.size(); ++m) {
            Coord lx = frame.landing_x[m];
            for (int t = pin_first; t <= pin_last; ++t) {
                for (int j = 0; j < columns; ++j) {
                    if (std::llabs(x[j] - lx) > half_landing_long + half_line)
                        continue;
                    std::string symbol = landing(n, static_cast<int>(m), t, j);
                    b.declare(symbol, "Bool");
                    choices.push_back(symbol);
                    out << "(assert (=> " << symbol << " (= " << metal_owner(j, t) << " " << n << ")))\n";
                    Rect pad{std::min(lx - half_landing_long, x[j] - half_line), ty[t] - half_landing_short,
                             std::max(lx + half_landing_long, x[j] + half_line), ty[t] + half_landing_short};
                    metal_items.push_back({pad, symbol, std::to_string(n)});
                    metal_links[{j, t}].push_back({symbol, ""});
                }
            }
        }
        if (choices.empty())
            throw std::runtime_error(cell.name + ": no Via1 landing can reach pin " + net_name);
        out << "(assert (or";
        for (const std::string& choice : choices)
            out << " " << choice;
        out << "))\n";
        for (size_t i = 0; i < choices.size(); ++i)
            for (size_t k = i + 1; k < choices.size(); ++k)
                out << "(assert (not (and " << choices[i] << " " << choices[k] << ")))\n";
    }

    // ---- shapes that may be drawn ----------------------------------------
    for (int j = 0; j < columns; ++j) {
        for (int t = 1; t <= 6; ++t) {
            std::string owner = metal_owner(j, t);
            metal_items.push_back({{x[j] - half_line, ty[t] - half_line, x[j] + half_line, ty[t] + half_line},
                                   Builder::used(owner), owner});
            if (j + 1 < columns)
                metal_items.push_back({{x[j] - half_line, ty[t] - half_line, x[j + 1] + half_line, ty[t] + half_line},
                                       metal_across(j, t), owner});
            if (t < 6)
                metal_items.push_back({{x[j] - half_line, ty[t] - half_line, x[j] + half_line, ty[t + 1] + half_line},
                                       metal_up(j, t), owner});
        }
        metal_items.push_back({{x[j] - half_line, ty[0], x[j] + half_line, ty[1] + half_line}, metal_up(j, 0),
                               std::to_string(vss)});
        metal_items.push_back({{x[j] - half_line, ty[6] - half_line, x[j] + half_line, ty[7]}, metal_up(j, 6),
                               std::to_string(vdd)});
        for (int r = 0; r < 2; ++r) {
            std::string owner = poly_owner(j, r);
            int t = contact_track(r);
            Coord low = std::min(ty[t], row_y[r]) - half_line, high = std::max(ty[t], row_y[r]) + half_line;
            metal_items.push_back({{x[j] - half_contact_pad, low, x[j] + half_contact_pad, high}, contact(j, r),
                                   metal_owner(j, t)});
            poly_items.push_back({{x[j] - half_poly, row_y[r] - half_poly, x[j] + half_poly, row_y[r] + half_poly},
                                  Builder::used(owner), owner});
            poly_items.push_back({{x[j] - half_gate_pad, row_y[r] - half_gate_pad, x[j] + half_gate_pad,
                                   row_y[r] + half_gate_pad},
                                  contact(j, r), owner});
            if (j + 1 < columns)
                poly_items.push_back({{x[j] - half_poly, row_y[r] - half_poly, x[j + 1] + half_poly,
                                       row_y[r] + half_poly},
                                      poly_across(j, r), owner});
            cont_items.push_back({{x[j] - half_cont, row_y[r] - half_cont, x[j] + half_cont, row_y[r] + half_cont},
                                  contact(j, r), name("contact", {j, r})});
        }
        poly_items.push_back({{x[j] - half_poly, row_y[0] - half_poly, x[j] + half_poly, row_y[1] + half_poly},
                              poly_up(j), poly_owner(j, 0)});
    }
    for (int row : {Nmos, Pmos}) {
        for (size_t c = 0; c < frame.terminal[row].size(); ++c) {
            const Terminal& terminal = frame.terminal[row][c];
            if (!terminal.contacted)
                continue;
            Coord xc = x[2 * c];
            metal_items.push_back({{xc + terminal.strap.x0, terminal.strap.y0, xc + terminal.strap.x1,
                                    terminal.strap.y1},
                                   "true", std::to_string(b.net(terminal.net))});
            for (Coord y : terminal.contacts)
                cont_items.push_back({{xc - half_cont, y, xc + half_cont, y + 2 * half_cont}, "true", "diffusion"});
        }
        for (int k = 0; k < frame.gates; ++k) {
            int index = frame.device[row][k];
            if (index < 0)
                continue;
            Coord xg = x[2 * k + 1];
            Rect gate = row == Nmos ? Rect{xg - half_poly, nmos_bottom - end_cap, xg + half_poly, row_y[0] + half_poly}
                                    : Rect{xg - half_poly, row_y[1] - half_poly, xg + half_poly, pmos_top + end_cap};
            poly_items.push_back({gate, "true", std::to_string(b.net(cell.devices[index].gate))});
        }
    }
    metal_items.push_back({{0, -rail_half, frame.width, rail_half}, "true", std::to_string(vss)});
    metal_items.push_back({{0, frame.height - rail_half, frame.width, frame.height + rail_half}, "true",
                           std::to_string(vdd)});

    // ---- spacing ------------------------------------------------------------
    // Near shapes of two nets are never both drawn. Near shapes of one net
    // that do not touch are joined by a bridge over their common span, or
    // never both drawn where that span is narrower than the layer's width.
    std::vector<Bridge> bridges;
    auto exclude = [&](const std::vector<Item>& items, Coord space, Coord least_width, const std::string& layer) {
        std::vector<Item> fills;
        for (size_t i = 0; i < items.size(); ++i) {
            for (size_t k = i + 1; k < items.size(); ++k) {
                const Item& a = items[i];
                const Item& c = items[k];
                if (!rect_near(a.rect, c.rect, space))
                    continue;
                if (a.active == "true" && c.active == "true")
                    continue;   // fixed shapes: the template's own business
                if (a.owner != c.owner)
                    out << "(assert (=> (and " << a.active << " " << c.active << ") (= " << a.owner << " " << c.owner
                        << ")))\n";
                if (rect_near(a.rect, c.rect, 1))
                    continue;   // touching or overlapping: one piece
                Coord x0 = std::max(a.rect.x0, c.rect.x0), x1 = std::min(a.rect.x1, c.rect.x1);
                Coord y0 = std::max(a.rect.y0, c.rect.y0), y1 = std::min(a.rect.y1, c.rect.y1);
                Rect fill;
                if (x1 - x0 >= least_width)
                    fill = Rect{x0, std::min(a.rect.y1, c.rect.y1), x1, std::max(a.rect.y0, c.rect.y0)};
                else if (y1 - y0 >= least_width)
                    fill = Rect{std::min(a.rect.x1, c.rect.x1), y0, std::max(a.rect.x0, c.rect.x0), y1};
                else {
                    out << "(assert (not (and " << a.active << " " << c.active << ")))\n";
                    continue;
                }
                std::string symbol = "br_" + std::to_string(bridges.size());
                b.declare(symbol, "Bool");
                out << "(assert (= " << symbol << " (and " << a.active << " " << c.active << ")))\n";
                bridges.push_back({layer, fill, symbol, a.owner});
                fills.push_back({fill, symbol, a.owner});
            }
        }
        for (const Item& fill : fills)
            for (const Item& item : items)
                if (fill.owner != item.owner && rect_near(fill.rect, item.rect, space))
                    out << "(assert (=> (and " << fill.active << " " << item.active << ") (= " << fill.owner << " "
                        << item.owner << ")))\n";
        for (size_t i = 0; i < fills.size(); ++i)
            for (size_t k = i + 1; k < fills.size(); ++k)
                if (fills[i].owner != fills[k].owner && rect_near(fills[i].rect, fills[k].rect, space))
                    out << "(assert (=> (and " << fills[i].active << " " << fills[k].active << ") (= "
                        << fills[i].owner << " " << fills[k].owner << ")))\n";
    };
    exclude(metal_items, metal_space, rules.nm("M1.a"), "Metal1");
    exclude(poly_items, poly_space, rules.nm("Gat.a"), "GatPoly");
    for (size_t i = 0; i < cont_items.size(); ++i)
        for (size_t k = i + 1; k < cont_items.size(); ++k)
            if (rect_near(cont_items[i].rect, cont_items[k].rect, cont_space) &&
                !(cont_items[i].active == "true" && cont_items[k].active == "true"))
                out << "(assert (not (and " << cont_items[i].active << " " << cont_items[k].active << ")))\n";

    // ---- every used node reaches its net's root; no dangling ends --------
    auto metal_node_links = [&](int j, int t) {
        std::vector<Link> links = metal_links[{j, t}];
        if (j > 0)
            links.push_back({metal_across(j - 1, t), metal_rank(j - 1, t)});
        if (j + 1 < columns)
            links.push_back({metal_across(j, t), metal_rank(j + 1, t)});
        links.push_back({metal_up(j, t - 1), t - 1 >= 1 ? metal_rank(j, t - 1) : ""});
        links.push_back({metal_up(j, t), t + 1 <= 6 ? metal_rank(j, t + 1) : ""});
        for (int r = 0; r < 2; ++r)
            if (contact_track(r) == t)
                links.push_back({contact(j, r), poly_rank(j, r)});
        return links;
    };
    auto poly_node_links = [&](int j, int r) {
        std::vector<Link> links;
        if (j > 0)
            links.push_back({poly_across(j - 1, r), poly_rank(j - 1, r)});
        if (j + 1 < columns)
            links.push_back({poly_across(j, r), poly_rank(j + 1, r)});
        links.push_back({poly_up(j), poly_rank(j, 1 - r)});
        links.push_back({contact(j, r), metal_rank(j, contact_track(r))});
        return links;
    };
    auto reach = [&](const std::string& owner, const std::string& rank, const std::vector<Link>& links, bool root,
                     bool forced) {
        if (!root) {
            out << "(assert (=> " << Builder::used(owner) << " (or";
            for (const Link& link : links) {
                if (link.rank.empty() && link.used.rfind("l_", 0) == 0)
                    continue;   // a landing hangs off the net
                if (link.rank.empty())
                    out << " " << link.used;
                else
                    out << " (and " << link.used << " (< " << link.rank << " " << rank << "))";
            }
            out << ")))\n";
        }
        if (!forced) {
            out << "(assert (=> " << Builder::used(owner) << " (>= (+";
            for (const Link& link : links)
                out << " (ite " << link.used << " 1 0)";
            out << ") 2)))\n";
        }
    };
    for (int j = 0; j < columns; ++j) {
        for (int t = 1; t <= 6; ++t)
            reach(metal_owner(j, t), metal_rank(j, t), metal_node_links(j, t), b.root_metal.count({j, t}) > 0,
                  b.forced_metal.count({j, t}) > 0);
        for (int r = 0; r < 2; ++r)
            reach(poly_owner(j, r), poly_rank(j, r), poly_node_links(j, r), b.root_poly.count({j, r}) > 0,
                  b.forced_poly.count({j, r}) > 0);
    }

    out << "(check-sat)\n(get-info :reason-unknown)\n";
    return RoutingProblem{Problem{out.str(), b.symbols}, bridges};
}

Routing read_routing(const Subckt& cell, const Frame& frame, const RoutingProblem& problem,
                     const SolverAnswer& answer) {
    Routing routing;
    routing.nets = net_order(cell);
    const int columns = static_cast<int>(frame.x.size());
    auto value = [&](const std::string& symbol) { return answer.model.at(symbol); };
    auto owner = [&](const std::string& symbol) {
        std::string text = value(symbol);
        return text == "(- 1)" ? -1 : std::stoi(text);
    };
    auto on = [&](const std::string& symbol) { return value(symbol) == "true"; };

    for (int j = 0; j < columns; ++j) {
        for (int t = 1; t <= 6; ++t) {
            int n = owner(metal_owner(j, t));
            if (n >= 0)
                routing.metal[{j, t}] = n;
            if (j + 1 < columns && on(metal_across(j, t)))
                routing.metal_across.push_back({j, t});
        }
        for (int t = 0; t <= 6; ++t)
            if (on(metal_up(j, t)))
                routing.metal_up.push_back({j, t});
        for (int r = 0; r < 2; ++r) {
            int n = owner(poly_owner(j, r));
            if (n >= 0)
                routing.poly[{j, r}] = n;
            if (j + 1 < columns && on(poly_across(j, r)))
                routing.poly_across.push_back({j, r});
            if (on(contact(j, r)))
                routing.contacts.push_back({j, r});
        }
        if (on(poly_up(j)))
            routing.poly_up.push_back(j);
    }
    for (const auto& [symbol, text] : answer.model) {
        if (symbol.rfind("l_", 0) != 0 || text != "true")
            continue;
        Landing landing;
        if (std::sscanf(symbol.c_str(), "l_%d_%d_%d_%d", &landing.net, &landing.landing, &landing.track,
                        &landing.column) != 4)
            throw std::runtime_error(cell.name + ": unreadable landing symbol " + symbol);
        routing.landings.push_back(landing);
    }
    for (const Bridge& bridge : problem.bridges) {
        if (!on(bridge.symbol))
            continue;
        bool variable = bridge.owner.rfind("o", 0) == 0;
        routing.fills.push_back({bridge.layer, bridge.rect});
        routing.fill_nets.push_back(variable ? owner(bridge.owner) : std::stoi(bridge.owner));
    }
    return routing;
}

}  // namespace jutick
