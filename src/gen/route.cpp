// ---------------------------------------------------------------------------
// route.cpp : routing problem on GatPoly, Cont and Metal1
// ---------------------------------------------------------------------------
#include "route.h"

#include <algorithm>
#include <cstdio>
#include <set>
#include <functional>
#include <stdexcept>

#include "check.h"
#include "route_builder.h"
#include "rules.h"
#include "solver.h"

namespace jutick {

int contact_track(int row) { return row == 0 ? 3 : 4; }

int metal2_tracks(const Subckt& cell, const Frame& frame) {
    return cell.options.metal2 ? static_cast<int>(frame.landing_x.size()) : 0;
}

std::vector<std::string> net_order(const Subckt& cell) {
    std::vector<std::string> nets;
    auto add = [&](const std::string& net) {
        if (std::find(nets.begin(), nets.end(), net) == nets.end())
            nets.push_back(net);
    };
    for (const Device& device : cell.devices)
        for (const std::string& net : {device.drain, device.gate, device.source})
            add(net);
    for (const std::string& port : cell.ports)
        add(port);
    return nets;
}

namespace route_detail {

std::string name(const std::string& stem, std::initializer_list<int> indices) {
    std::string result = stem;
    for (int index : indices)
        result += "_" + std::to_string(index);
    return result;
}

int Builder::net(const std::string& text) const {
    return static_cast<int>(std::find(nets.begin(), nets.end(), text) - nets.begin());
}

void Builder::declare(const std::string& symbol, const char* sort) {
    out << "(declare-const " << symbol << " " << sort << ")\n";
    symbols.push_back(symbol);
}

void Builder::assert_that(const std::string& formula) {
    out << "(assert " << formula << ")\n";
    ++clauses;
}

void Builder::assert_one_of(const std::vector<std::string>& symbols) {
    std::string any = "(or";
    for (const std::string& symbol : symbols)
        any += " " + symbol;
    assert_that(any + ")");
    assert_at_most_one(symbols);
}

void Builder::assert_at_most_one(const std::vector<std::string>& symbols) {
    const int id = static_cast<int>(group.size());
    for (size_t i = 0; i < symbols.size(); ++i) {
        if (!group.emplace(symbols[i], id).second)
            throw std::logic_error("symbol " + symbols[i] + " is in two exclusive groups");
        for (size_t k = i + 1; k < symbols.size(); ++k)
            assert_that("(not (and " + symbols[i] + " " + symbols[k] + "))");
    }
}

bool Builder::reaches(int landing, int column) const {
    const Coord reach = numbers.pitch.landing_long / 2 + numbers.metal1.width / 2;
    return std::llabs(frame.x.at(column) - frame.landing_x.at(landing)) <= reach;
}

// the pad as the spacing model sees it, and its square and joint for area
LandingChoice Builder::landing_choice(const std::string& symbol, int net, int landing, int track, int column) const {
    const Coord half_line = numbers.metal1.width / 2;
    const Coord half_long = numbers.pitch.landing_long / 2;
    const Coord half_short = numbers.pitch.landing_short / 2;
    const Coord lx = frame.landing_x.at(landing), xj = frame.x.at(column), y = frame.track_y.at(track);
    Rect square{lx - half_long, y - half_short, lx + half_long, y + half_short};
    Rect joint{std::min(lx, xj - half_line), y - half_line, std::max(lx, xj + half_line), y + half_line};
    return {symbol, net, column, track, landing_rect(frame, rules, landing, track, column), {square, joint}, landing};
}

void Builder::edge(const std::string& symbol, int from, int to) {
    declare(symbol, "Bool");
    edges.push_back({symbol, from, to});
    const std::string& a = nodes[from].owner;
    const std::string& c = nodes[to].owner;
    assert_that("(=> " + symbol + " (and " + used(a) + " (= " + a + " " + c + ")))");
}

bool Builder::exclusive(const std::string& first, const std::string& second) const {
    if (first == second)
        return false;
    auto a = group.find(first), c = group.find(second);
    return a != group.end() && c != group.end() && a->second == c->second;
}

namespace {

// a line of half width `half` at height y, from column x0 to column x1
Rect line_rect(Coord x0, Coord x1, Coord y, Coord half) { return {x0 - half, y - half, x1 + half, y + half}; }

}  // namespace

Rect Builder::node_rect(int j, int t) const {
    return line_rect(frame.x[j], frame.x[j], frame.track_y[t], numbers.metal1.width / 2);
}

Rect Builder::across_rect(int j, int t) const {
    return line_rect(frame.x[j], frame.x[j + 1], frame.track_y[t], numbers.metal1.width / 2);
}

Rect Builder::up_rect(int j, int t) const {
    const Coord half = numbers.metal1.width / 2;
    Coord y0 = t == 0 ? frame.track_y[0] : frame.track_y[t] - half;
    Coord y1 = t == 6 ? frame.track_y[7] : frame.track_y[t + 1] + half;
    return {frame.x[j] - half, y0, frame.x[j] + half, y1};
}

std::string Builder::contact_symbol(const GateContact& contact) {
    return contact.shift == 0 ? route_detail::contact(contact.column, contact.row)
                              : shifted_contact(contact.column, contact.row, contact.shift);
}

Rect Builder::poly_link_rect(int j, int r) const { return jutick::poly_link_rect(frame, rules, j, r); }

}  // namespace route_detail

std::vector<GateContact> gate_contacts(int column, int row) {
    std::vector<GateContact> offered{{column, row, 0}};
    if (column % 2 == 1)
        for (int shift : {-1, 1})
            offered.push_back({column, row, shift});
    return offered;
}

GateContactShapes gate_contact_shapes(const Frame& frame, const Rules& rules, const GateContact& contact) {
    const RuleNumbers& n = rules.numbers();
    const int j = contact.column;
    const std::vector<GateContact> offered = gate_contacts(j, contact.row);
    if (contact.row < 0 || contact.row > 1 || j < 0 || j >= static_cast<int>(frame.x.size()) ||
        std::none_of(offered.begin(), offered.end(), [&](const GateContact& o) { return o.shift == contact.shift; }))
        throw std::runtime_error("no gate contact at column " + std::to_string(j) + ", row " +
                                 std::to_string(contact.row) + ", shift " + std::to_string(contact.shift));
    const Coord half_line = n.metal1.width / 2;
    const Coord half_cont = n.contact.size / 2;
    const Coord half_pad = n.layout.gate_pad / 2;
    const Coord xc = frame.x[j] + contact.shift * n.routes.gate_contact_shift;
    const Coord row_y = contact.row == 0 ? frame.lower_row : frame.upper_row;
    const Coord track_y = frame.track_y[contact_track(contact.row)];

    GateContactShapes shapes;
    shapes.poly = {xc - half_pad, row_y - half_pad, xc + half_pad, row_y + half_pad};
    shapes.cont = {xc - half_cont, row_y - half_cont, xc + half_cont, row_y + half_cont};
    shapes.metal_column = j + contact.shift;
    if (contact.shift == 0) {
        // end caps left and right, on to the track
        const Coord half_long = n.pitch.contact_pad_long / 2;
        shapes.metal.push_back({xc - half_long, std::min(track_y, row_y) - half_line, xc + half_long,
                                std::max(track_y, row_y) + half_line});
        return shapes;
    }

    // end caps above and below, and a joint along the track to the contact column
    const Coord cap = half_cont + n.metal1.end_cap;
    shapes.metal.push_back({xc - half_line, std::min(track_y - half_line, row_y - cap), xc + half_line,
                            std::max(track_y + half_line, row_y + cap)});
    const Coord line_x = frame.x[shapes.metal_column];
    shapes.metal.push_back({std::min(xc, line_x) - half_line, track_y - half_line, std::max(xc, line_x) + half_line,
                            track_y + half_line});
    return shapes;
}

Rect landing_rect(const Frame& frame, const Rules& rules, int landing, int track, int column) {
    const RuleNumbers& n = rules.numbers();
    const Coord half_line = n.metal1.width / 2;
    const Coord half_long = n.pitch.landing_long / 2;
    const Coord half_short = n.pitch.landing_short / 2;
    const Coord lx = frame.landing_x.at(landing), xj = frame.x.at(column), y = frame.track_y.at(track);
    return {std::min(lx - half_long, xj - half_line), y - half_short, std::max(lx + half_long, xj + half_line),
            y + half_short};
}

Rect poly_link_rect(const Frame& frame, const Rules& rules, int j, int r) {
    const Coord half_poly = rules.numbers().poly.width / 2;
    const int row = r <= 3 ? Nmos : Pmos;
    Rect gate = gate_rect(frame, rules, row, (j - 1) / 2);
    const Coord y = frame.poly_y[r];
    if (row == Nmos)
        return {gate.x0, y - half_poly, gate.x1, std::max(gate.y0, y + half_poly)};
    return {gate.x0, std::min(gate.y1, y - half_poly), gate.x1, y + half_poly};
}

namespace route_detail {

Rect Builder::poly_rect(int j, int r) const {
    return line_rect(frame.x[j], frame.x[j], frame.poly_y[r], numbers.poly.width / 2);
}

Rect Builder::poly_across_rect(int j, int r) const {
    return line_rect(frame.x[j], frame.x[j + 1], frame.poly_y[r], numbers.poly.width / 2);
}

bool Builder::clear_of_activ(const Rect& rect) const {
    const Coord space = numbers.poly.to_activ;
    return std::none_of(activ.begin(), activ.end(), [&](const Rect& a) { return rect_near(rect, a, space); });
}

// The contact rows lie in the gap and are always open; a margin or band
// node is admitted column by column where it keeps Gat.d from all Activ.
bool Builder::open(int j, int r) const { return r < 2 || clear_of_activ(poly_rect(j, r)); }

bool Builder::forced(const std::string& edge) const {
    auto it = forcers.find(edge);
    return it != forcers.end() && std::find(it->second.begin(), it->second.end(), "true") != it->second.end();
}

const ContactOption& Builder::option_of(const DiffusionChoice& choice) const {
    return frame.terminal[choice.row].at(choice.column).options.at(choice.option);
}

// ---- variables, terminals and edges ---------------------------------------
void write_grid(Builder& b) {
    const int columns = b.columns;
    const int net_count = static_cast<int>(b.nets.size());
    const Frame& frame = b.frame;
    const Subckt& cell = b.cell;

    // nodes; a closed GatPoly node has none
    b.activ = activ_rects(frame, b.rules);
    b.nodes.assign(b.index().count(), GraphNode{});
    for (int j = 0; j < columns; ++j) {
        for (int t = 1; t <= 6; ++t)
            b.nodes[b.metal_node(j, t)] = {metal_owner(j, t), metal_rank(j, t), false};
        for (int r = 0; r < kPolyRows; ++r)
            if (b.open(j, r))
                b.nodes[b.poly_node(j, r)] = {poly_owner(j, r), poly_rank(j, r), false};
    }
    b.nodes[b.rail_node(Nmos)] = {std::to_string(b.vss), "", true};
    b.nodes[b.rail_node(Pmos)] = {std::to_string(b.vdd), "", true};
    for (int j = 0; j < columns; ++j) {
        for (int t = 1; t <= 6; ++t) {
            b.declare(metal_owner(j, t), "Int");
            b.assert_that("(and (<= -1 " + metal_owner(j, t) + ") (< " + metal_owner(j, t) + " " +
                          std::to_string(net_count) + "))");
        }
        for (int r = 0; r < kPolyRows; ++r) {
            if (!b.open(j, r))
                continue;
            b.declare(poly_owner(j, r), "Int");
            b.assert_that("(and (<= -1 " + poly_owner(j, r) + ") (< " + poly_owner(j, r) + " " +
                          std::to_string(net_count) + "))");
        }
    }

    auto edge = [&](const std::string& symbol, int from, int to) { b.edge(symbol, from, to); };
    for (int j = 0; j < columns; ++j) {
        for (int t = 1; t <= 6; ++t) {
            if (j + 1 < columns)
                edge(metal_across(j, t), b.metal_node(j, t), b.metal_node(j + 1, t));
            if (t < 6)
                edge(metal_up(j, t), b.metal_node(j, t), b.metal_node(j, t + 1));
        }
        edge(metal_up(j, 0), b.metal_node(j, 1), b.rail_node(Nmos));
        edge(metal_up(j, 6), b.metal_node(j, 6), b.rail_node(Pmos));
        for (int r = 0; r < kPolyRows; ++r)
            if (j + 1 < columns && b.open(j, r) && b.open(j + 1, r) && b.clear_of_activ(b.poly_across_rect(j, r)))
                edge(poly_across(j, r), b.poly_node(j, r), b.poly_node(j + 1, r));
        for (int r = 0; r < 2; ++r) {
            std::vector<std::string> offers;
            for (const GateContact& offered : gate_contacts(j, r)) {
                offers.push_back(Builder::contact_symbol(offered));
                edge(offers.back(), b.poly_node(j, r), b.metal_node(j + offered.shift, contact_track(r)));
            }
            // their contacts overlap
            if (offers.size() > 1)
                b.assert_at_most_one(offers);
        }
        // in a split column this would short the two gates
        edge(poly_up(j), b.poly_node(j, 0), b.poly_node(j, 1));
    }
    // a gate reaches the margin and band lines of its own half
    for (int k = 0; k < frame.gates; ++k) {
        const int j = 2 * k + 1;
        if (frame.device[Nmos][k] >= 0)
            for (int r : {2, 3})
                if (b.open(j, r))
                    edge(poly_link(j, r), b.poly_node(j, 0), b.poly_node(j, r));
        if (frame.device[Pmos][k] >= 0)
            for (int r : {4, 5})
                if (b.open(j, r))
                    edge(poly_link(j, r), b.poly_node(j, 1), b.poly_node(j, r));
    }

    // terminals: the rails first, then gates, then diffusions
    b.terminals.push_back({b.vss, "rail VSS", {{b.rail_node(Nmos), "true"}}});
    b.terminals.push_back({b.vdd, "rail VDD", {{b.rail_node(Pmos), "true"}}});
    for (int row : {Nmos, Pmos}) {
        for (int k = 0; k < frame.gates; ++k) {
            int index = frame.device[row][k];
            if (index < 0)
                continue;
            int n = b.net(cell.devices[index].gate);
            b.forced_poly[{2 * k + 1, row}] = n;
            b.terminals.push_back({n, "gate of " + cell.devices[index].name, {{b.poly_node(2 * k + 1, row), "true"}}});
        }
    }
    for (int row : {Nmos, Pmos}) {
        for (size_t c = 0; c < frame.terminal[row].size(); ++c) {
            const Terminal& terminal = frame.terminal[row][c];
            if (!terminal.contacted)
                continue;
            const int n = b.net(terminal.net);
            const int j = static_cast<int>(2 * c);
            NetTerminal item{n, "diffusion " + std::to_string(c) + " of row " + std::to_string(row), {}};
            std::vector<std::string> symbols;
            for (size_t i = 0; i < terminal.options.size(); ++i) {
                const ContactOption& option = terminal.options[i];
                std::string symbol = terminal.options.size() == 1
                                         ? "true"
                                         : diffusion_choice(row, static_cast<int>(c), static_cast<int>(i));
                if (symbol != "true") {
                    b.declare(symbol, "Bool");
                    symbols.push_back(symbol);
                }
                b.diffusion.push_back({symbol, row, static_cast<int>(c), static_cast<int>(i), n});
                item.sites.push_back({b.metal_node(j, option.tracks.front()), symbol});
                std::string then = "(and";
                for (size_t k = 0; k < option.tracks.size(); ++k) {
                    int t = option.tracks[k];
                    b.covered.push_back({b.metal_node(j, t), symbol});
                    then += " (= " + metal_owner(j, t) + " " + std::to_string(n) + ")";
                    if (symbol == "true") {
                        auto [it, fresh] = b.forced_metal.emplace(std::make_pair(j, t), n);
                        if (!fresh && it->second != n)
                            throw std::runtime_error(cell.name + ": two nets forced onto one Metal1 node");
                    }
                    if (k + 1 < option.tracks.size()) {
                        then += " " + metal_up(j, t);
                        b.forcers[metal_up(j, t)].push_back(symbol);
                    }
                }
                if (option.rail) {
                    std::string step = metal_up(j, row == Nmos ? 0 : 6);
                    then += " " + step;
                    b.forcers[step].push_back(symbol);
                }
                b.assert_that(symbol == "true" ? then + ")" : "(=> " + symbol + " " + then + "))");
            }
            if (!symbols.empty())
                b.assert_one_of(symbols);
            b.terminals.push_back(item);
        }
    }
    for (const auto& [node, n] : b.forced_poly)
        b.assert_that("(= " + poly_owner(node.first, node.second) + " " + std::to_string(n) + ")");
}

// ---- landings of signal pins ---------------------------------------------
void write_landings(Builder& b) {
    const int pin_first = b.numbers.layout.pin_track_first;
    const int pin_last = b.numbers.layout.pin_track_last;

    for (int n = 0; n < static_cast<int>(b.nets.size()); ++n) {
        const std::string& net_name = b.nets[n];
        bool port = std::find(b.cell.ports.begin(), b.cell.ports.end(), net_name) != b.cell.ports.end();
        if (!port || n == b.vss || n == b.vdd)
            continue;
        std::vector<std::string> choices;
        for (int m = 0; m < static_cast<int>(b.frame.landing_x.size()); ++m) {
            for (int t = pin_first; t <= pin_last; ++t) {
                for (int j = 0; j < b.columns; ++j) {
                    if (!b.reaches(m, j))
                        continue;
                    std::string symbol = landing(n, m, t, j);
                    b.declare(symbol, "Bool");
                    choices.push_back(symbol);
                    b.assert_that("(=> " + symbol + " (= " + metal_owner(j, t) + " " + std::to_string(n) + "))");
                    b.landings.push_back(b.landing_choice(symbol, n, m, t, j));
                }
            }
        }
        if (choices.empty())
            throw std::runtime_error(b.cell.name + ": no Via1 landing can reach pin " + net_name);
        NetTerminal pin{n, "pin " + net_name, {}};
        for (size_t i = b.landings.size() - choices.size(); i < b.landings.size(); ++i)
            pin.sites.push_back({b.metal_node(b.landings[i].column, b.landings[i].track), b.landings[i].symbol});
        b.terminals.push_back(pin);
        b.assert_one_of(choices);
    }
}

// ---- shapes that may be drawn ----------------------------------------------
void collect_candidates(Builder& b) {
    const Rules& rules = b.rules;
    const Frame& frame = b.frame;
    const Coord half_poly = b.numbers.poly.width / 2;
    const Coord half_cont = b.numbers.contact.size / 2;
    const Coord rail_half = b.numbers.layout.rail_width / 2;
    const auto& row_y = frame.poly_y;
    const auto& x = frame.x;
    const int columns = b.columns;
    auto& items = b.candidates;
    auto net_text = [&](int n) { return std::to_string(n); };
    std::set<std::string> across;   // GatPoly edges that exist
    for (const GraphEdge& edge : b.edges)
        across.insert(edge.symbol);

    for (const LandingChoice& choice : b.landings)
        items.push_back({"Metal1", choice.pad, choice.symbol, net_text(choice.net)});
    for (int j = 0; j < columns; ++j) {
        for (int t = 1; t <= 6; ++t) {
            std::string owner = metal_owner(j, t);
            items.push_back({"Metal1", b.node_rect(j, t), used(owner), owner});
            if (j + 1 < columns)
                items.push_back({"Metal1", b.across_rect(j, t), metal_across(j, t), owner});
            if (t < 6)
                items.push_back({"Metal1", b.up_rect(j, t), metal_up(j, t), owner});
        }
        items.push_back({"Metal1", b.up_rect(j, 0), metal_up(j, 0), net_text(b.vss)});
        items.push_back({"Metal1", b.up_rect(j, 6), metal_up(j, 6), net_text(b.vdd)});
        for (int r = 0; r < kPolyRows; ++r) {
            if (!b.open(j, r))
                continue;
            std::string owner = poly_owner(j, r);
            items.push_back({"GatPoly", b.poly_rect(j, r), used(owner), owner});
            if (j + 1 < columns && across.count(poly_across(j, r)))
                items.push_back({"GatPoly", b.poly_across_rect(j, r), poly_across(j, r), owner});
            if (r >= 2)
                continue;
            for (const GateContact& offered : gate_contacts(j, r)) {
                const std::string symbol = Builder::contact_symbol(offered);
                GateContactShapes shapes = gate_contact_shapes(frame, rules, offered);
                for (const Rect& rect : shapes.metal)
                    items.push_back({"Metal1", rect, symbol, metal_owner(shapes.metal_column, contact_track(r))});
                items.push_back({"GatPoly", shapes.poly, symbol, owner});
                items.push_back({"Cont", shapes.cont, symbol, "contact"});
            }
        }
        items.push_back({"GatPoly", {x[j] - half_poly, row_y[0] - half_poly, x[j] + half_poly, row_y[1] + half_poly},
                         poly_up(j), poly_owner(j, 0)});
    }

    // links of gates to the margin and band lines
    for (const GraphEdge& edge : b.edges) {
        int j = 0, r = 0;
        if (std::sscanf(edge.symbol.c_str(), "epg_%d_%d", &j, &r) == 2)
            items.push_back({"GatPoly", b.poly_link_rect(j, r), edge.symbol, poly_owner(j, r)});
    }

    // diffusion contacts and their metal, one set for each option
    for (const DiffusionChoice& choice : b.diffusion) {
        const ContactOption& option = b.option_of(choice);
        Coord xc = x[2 * choice.column];
        for (const Rect& r : option.metal)
            items.push_back({"Metal1", {xc + r.x0, r.y0, xc + r.x1, r.y1}, choice.symbol, net_text(choice.net)});
        for (Coord y : option.contacts)
            items.push_back({"Cont", {xc - half_cont, y, xc + half_cont, y + 2 * half_cont}, choice.symbol, "diffusion"});
    }

    // straps: Metal2 over each crossing and each step, Via1 with its pad,
    // and the Metal2 that the block router drops on each pin landing
    if (b.metal2_tracks > 0) {
        for (int m = 0; m < b.metal2_tracks; ++m)
            for (int t = 1; t <= 6; ++t) {
                if (!strap_track(frame, rules, t))
                    continue;
                const std::string owner = metal2_owner(m, t);
                items.push_back({"Metal2", strap_rect(frame, rules, m, t, t), used(owner), owner});
                if (t < 6 && strap_track(frame, rules, t + 1)) {
                    Rect step = strap_rect(frame, rules, m, t, t + 1);
                    step.y0 = frame.track_y[t];
                    step.y1 = frame.track_y[t + 1];
                    items.push_back({"Metal2", step, metal2_up(m, t), owner});
                }
            }
        for (const LandingChoice& choice : b.vias) {
            items.push_back({"Via1", via_rect(frame, rules, choice.landing, choice.track), choice.symbol, "via"});
            items.push_back({"Metal1", choice.pad, choice.symbol, metal_owner(choice.column, choice.track)});
        }
        for (const LandingChoice& choice : b.landings)
            items.push_back({"Metal2", landing_metal2_rect(frame, rules, choice.landing, choice.track), choice.symbol,
                             "pin"});
    }

    // fixed shapes: Activ, gates and rails
    for (const Rect& rect : activ_rects(frame, rules))
        items.push_back({"Activ", rect, "true", "activ"});
    for (int row : {Nmos, Pmos}) {
        for (int k = 0; k < frame.gates; ++k) {
            int index = frame.device[row][k];
            if (index < 0)
                continue;
            Rect gate = gate_rect(frame, rules, row, k);
            items.push_back({"GatPoly", gate, "true", net_text(b.net(b.cell.devices[index].gate))});
        }
    }
    items.push_back({"Metal1", {0, -rail_half, frame.width, rail_half}, "true", net_text(b.vss)});
    items.push_back({"Metal1", {0, frame.height - rail_half, frame.width, frame.height + rail_half}, "true",
                     net_text(b.vdd)});
}

}  // namespace route_detail

using namespace route_detail;

RoutingProblem routing_problem(const Subckt& cell, const Frame& frame, const Rules& rules) {
    check_edges(cell, frame);
    Builder b(cell, frame, rules);
    b.nets = net_order(cell);
    b.columns = static_cast<int>(frame.x.size());
    const int net_count = static_cast<int>(b.nets.size());
    b.metal2_tracks = metal2_tracks(cell, frame);
    b.vss = b.net("VSS");
    b.vdd = b.net("VDD");
    if (b.vss == net_count || b.vdd == net_count)
        throw std::runtime_error(cell.name + ": ports VDD and VSS are needed for the rails");

    b.out << problem_header(rules, "routing of " + cell.name + " in " + std::to_string(frame.gates) + " gate columns");
    b.out << "; grid\n";
    write_grid(b);
    b.out << "; landings\n";
    write_landings(b);
    b.out << "; straps\n";
    write_straps(b);
    collect_candidates(b);
    b.out << "; spacing\n";
    write_spacing(b);
    b.out << "; connectivity\n";
    write_connectivity(b);
    b.out << "; least area\n";
    write_least_area(b);
    b.out << "(check-sat)\n(get-info :reason-unknown)\n";

    RoutingProblem problem;
    problem.problem = Problem{b.out.str(), b.symbols};
    problem.bridges = b.bridges;
    problem.candidates = b.candidates;
    problem.pairs = b.pairs;
    problem.diffusion = b.diffusion;
    problem.size.candidates = b.candidates.size();
    std::map<std::string, size_t> per_layer;
    for (const Candidate& candidate : b.candidates)
        per_layer[candidate.layer]++;
    for (const auto& [layer, count] : per_layer)
        if (layer != "Activ")
            problem.size.all_pairs += count * (count - 1) / 2;
    problem.size.near_pairs = b.pairs.size();
    problem.size.clauses = b.clauses;
    problem.size.bytes = problem.problem.text.size();
    return problem;
}

namespace {

// Every drawn piece of routing holds a terminal: a gate, a chosen contact,
// a landing or a rail. The flow form admits a closed loop of a net that
// touches none, so a model with such a piece is refused here.
void check_joined(const Subckt& cell, const Frame& frame, const Routing& routing) {
    const NodeIndex index{static_cast<int>(frame.x.size()), metal2_tracks(cell, frame)};
    auto metal = [&](int j, int t) { return index.metal(j, t); };
    auto metal2 = [&](int m, int t) { return index.metal2(m, t); };
    auto poly = [&](int j, int r) { return index.poly(j, r); };
    const int rails = index.rail(Nmos);
    std::vector<int> parent(index.count());
    for (size_t i = 0; i < parent.size(); ++i)
        parent[i] = static_cast<int>(i);
    std::function<int(int)> find = [&](int i) { return parent[i] == i ? i : parent[i] = find(parent[i]); };
    auto join = [&](int a, int b) { parent[find(a)] = find(b); };

    for (auto [j, t] : routing.metal_across)
        join(metal(j, t), metal(j + 1, t));
    for (auto [j, t] : routing.metal_up)
        join(t == 0 ? rails : metal(j, t), t == 6 ? rails + 1 : metal(j, t + 1));
    for (auto [j, r] : routing.poly_across)
        join(poly(j, r), poly(j + 1, r));
    for (int j : routing.poly_up)
        join(poly(j, 0), poly(j, 1));
    for (const GateContact& contact : routing.contacts)
        join(poly(contact.column, contact.row), metal(contact.column + contact.shift, contact_track(contact.row)));
    for (auto [j, r] : routing.poly_links)
        join(poly(j, r <= 3 ? 0 : 1), poly(j, r));
    for (auto [m, t] : routing.metal2_up)
        join(metal2(m, t), metal2(m, t + 1));
    for (const Via& via : routing.vias)
        join(metal2(via.landing, via.track), metal(via.column, via.track));

    std::set<int> held = {find(rails), find(rails + 1)};
    for (int row : {Nmos, Pmos})
        for (int k = 0; k < frame.gates; ++k)
            if (frame.device[row][k] >= 0)
                held.insert(find(poly(2 * k + 1, row)));
    for (const auto& [where, index] : routing.diffusion) {
        const ContactOption& option = frame.terminal[where.first].at(where.second).options.at(index);
        const int j = 2 * where.second;
        for (size_t i = 0; i + 1 < option.tracks.size(); ++i)
            join(metal(j, option.tracks[i]), metal(j, option.tracks[i + 1]));
        if (option.rail)
            join(metal(j, option.tracks.front()), where.first == Nmos ? rails : rails + 1);
    }
    for (const auto& [where, index] : routing.diffusion)
        held.insert(find(metal(2 * where.second, frame.terminal[where.first].at(where.second).options.at(index).tracks.front())));
    for (const Landing& landing : routing.landings)
        held.insert(find(metal(landing.column, landing.track)));
    std::set<int> roots;
    for (int root : held)
        roots.insert(find(root));

    auto refuse = [&](int n, const std::string& where) {
        throw std::runtime_error(cell.name + ": the routing of " + routing.nets.at(n) + " at " + where +
                                 " joins no terminal");
    };
    for (const auto& [node, n] : routing.metal)
        if (!roots.count(find(metal(node.first, node.second))))
            refuse(n, "Metal1 column " + std::to_string(node.first) + ", track " + std::to_string(node.second));
    for (const auto& [node, n] : routing.poly)
        if (!roots.count(find(poly(node.first, node.second))))
            refuse(n, "GatPoly column " + std::to_string(node.first) + ", row " + std::to_string(node.second));
    for (const auto& [node, n] : routing.metal2)
        if (!roots.count(find(metal2(node.first, node.second))))
            refuse(n, "Metal2 track " + std::to_string(node.first) + ", track " + std::to_string(node.second));
}

}  // namespace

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
    auto on = [&](const std::string& symbol) { return symbol == "true" || value(symbol) == "true"; };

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
        for (int r = 0; r < kPolyRows; ++r) {
            if (!answer.model.count(poly_owner(j, r)))
                continue;   // a closed node
            int n = owner(poly_owner(j, r));
            if (n >= 0)
                routing.poly[{j, r}] = n;
            if (j + 1 < columns && answer.model.count(poly_across(j, r)) && on(poly_across(j, r)))
                routing.poly_across.push_back({j, r});
            if (r < 2)
                for (const GateContact& offered : gate_contacts(j, r))
                    if (on(Builder::contact_symbol(offered)))
                        routing.contacts.push_back(offered);
            if (r >= 2 && j % 2 == 1 && answer.model.count(poly_link(j, r)) && on(poly_link(j, r)))
                routing.poly_links.push_back({j, r});
        }
        if (on(poly_up(j)))
            routing.poly_up.push_back(j);
    }
    for (int m = 0; m < metal2_tracks(cell, frame); ++m)
        for (int t = 1; t <= 6; ++t) {
            if (!answer.model.count(metal2_owner(m, t)))
                continue;   // a track no strap reaches
            int n = owner(metal2_owner(m, t));
            if (n >= 0)
                routing.metal2[{m, t}] = n;
            if (answer.model.count(metal2_up(m, t)) && on(metal2_up(m, t)))
                routing.metal2_up.push_back({m, t});
        }
    for (const auto& [symbol, text] : answer.model) {
        if (symbol.rfind("v_", 0) != 0 || text != "true")
            continue;
        Via via;
        if (std::sscanf(symbol.c_str(), "v_%d_%d_%d", &via.landing, &via.track, &via.column) != 3)
            throw std::runtime_error(cell.name + ": unreadable Via1 symbol " + symbol);
        routing.vias.push_back(via);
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
    for (const DiffusionChoice& choice : problem.diffusion)
        if (on(choice.symbol))
            routing.diffusion[{choice.row, choice.column}] = choice.option;
    check_joined(cell, frame, routing);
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
