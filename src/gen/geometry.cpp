// ---------------------------------------------------------------------------
// geometry.cpp : rectangles of a cell from its models or its template
// ---------------------------------------------------------------------------
#include "geometry.h"

#include <algorithm>
#include <functional>
#include <map>
#include <stdexcept>
#include <tuple>

#include "check.h"
#include "rules.h"

namespace jutick {

std::vector<Port> port_list(const Subckt& cell) {
    std::vector<Port> ports;
    for (const std::string& name : cell.ports) {
        Port port{name, "INPUT", "SIGNAL"};
        if (name == "VDD" || name == "VSS") {
            port.direction = "INOUT";
            port.use = name == "VDD" ? "POWER" : "GROUND";
        } else {
            for (const Device& device : cell.devices)
                if (device.drain == name || device.source == name)
                    port.direction = "OUTPUT";
        }
        ports.push_back(port);
    }
    return ports;
}

std::vector<std::vector<Rect>> pieces(const std::vector<Shape>& shapes, const std::string& layer) {
    std::vector<Rect> rects;
    for (const Shape& shape : shapes)
        if (shape.layer == layer)
            rects.push_back(shape.rect);

    // rectangles that overlap or share an edge
    std::vector<int> parent(rects.size());
    for (size_t i = 0; i < rects.size(); ++i)
        parent[i] = static_cast<int>(i);
    std::function<int(int)> find = [&](int i) { return parent[i] == i ? i : parent[i] = find(parent[i]); };
    for (size_t i = 0; i < rects.size(); ++i)
        for (size_t k = i + 1; k < rects.size(); ++k) {
            const Rect& a = rects[i];
            const Rect& c = rects[k];
            if (a.x0 <= c.x1 && c.x0 <= a.x1 && a.y0 <= c.y1 && c.y0 <= a.y1 &&
                (std::min(a.x1, c.x1) > std::max(a.x0, c.x0) || std::min(a.y1, c.y1) > std::max(a.y0, c.y0)))
                parent[find(static_cast<int>(i))] = find(static_cast<int>(k));
        }
    std::map<int, std::vector<Rect>> grouped;
    for (size_t i = 0; i < rects.size(); ++i)
        grouped[find(static_cast<int>(i))].push_back(rects[i]);
    std::vector<std::vector<Rect>> result;
    for (auto& [root, piece] : grouped)
        result.push_back(std::move(piece));
    return result;
}

std::vector<Rect> small_pieces(const std::vector<Shape>& shapes, const std::string& layer, Coord least) {
    std::vector<Rect> small;
    for (const std::vector<Rect>& piece : pieces(shapes, layer)) {
        Rect box = piece.front();
        for (const Rect& r : piece)
            box = Rect{std::min(box.x0, r.x0), std::min(box.y0, r.y0), std::max(box.x1, r.x1), std::max(box.y1, r.y1)};
        if (union_area(piece) < least)
            small.push_back(box);
    }
    return small;
}

namespace {

struct Drawing {
    CellLayout layout;
    void add(const std::string& layer, Rect rect, const std::string& net = "") {
        layout.shapes.push_back({layer, rect, net});
    }
};

// rails, wells, implants, boundary, port labels and pin shapes
void draw_template(Drawing& d, const Rules& rules, bool band_whole) {
    CellLayout& cell = d.layout;
    const Coord w = cell.width, h = cell.height;
    const RuleNumbers& n = rules.numbers();
    const Coord rail = n.layout.rail_width / 2;
    const Coord well = n.layout.well_edge;
    const Coord overhang = n.layout.nwell_overhang;
    d.add("Metal1", {0, -rail, w, rail}, "VSS");
    d.add("Metal1", {0, h - rail, w, h + rail}, "VDD");
    d.add("NWell", {-overhang, well, w + overhang, h + overhang});
    if (band_whole)
        d.add("pSD", {0, well, w, h});
    d.add("prBoundary", {0, 0, w, h});
}

void finish(Drawing& d, const Rules& rules, const std::map<std::string, std::pair<Coord, Coord>>& label_at,
            bool refusable) {
    CellLayout& cell = d.layout;
    for (const Port& port : cell.ports) {
        auto it = label_at.find(port.name);
        if (it == label_at.end())
            throw std::runtime_error(cell.name + ": no label place for port " + port.name);
        cell.labels.push_back({"Metal1_text", port.name, it->second.first, it->second.second});
    }

    // pin shapes copy every port net's Metal1
    std::vector<Shape> pins;
    for (const Shape& shape : cell.shapes)
        if (shape.layer == "Metal1")
            for (const Port& port : cell.ports)
                if (shape.net == port.name)
                    pins.push_back({"Metal1_pin", shape.rect, shape.net});
    cell.shapes.insert(cell.shapes.end(), pins.begin(), pins.end());

    check_drawn(cell, rules, refusable);
}

std::string too_near(const std::string& cell, const std::vector<Conflict>& conflicts) {
    return cell + ": drawn shapes too near, " + describe(conflicts.front()) + " (" +
           std::to_string(conflicts.size()) + " in all)";
}

std::string at_text(const Rect& r) { return "(" + std::to_string(r.x0) + ", " + std::to_string(r.y0) + ") nm"; }

// Between two facing edges: across, the space between them; along, their
// common run, or the gap between their ends and half a width past each.
// At least `width` along, so that the fill is never narrower than a line.
Rect fill_between(const Edge& a, const Edge& b, Coord width, Coord grid) {
    const Edge& below = a.outward > 0 ? a : b;
    const Edge& above = a.outward > 0 ? b : a;
    Coord low = std::max(a.low, b.low), high = std::min(a.high, b.high);
    if (high <= low) {
        low = std::min(a.high, b.high) - width / 2;
        high = std::max(a.low, b.low) + width / 2;
    }
    if (high - low < width) {
        const Coord grow = (width - (high - low) + 2 * grid - 1) / (2 * grid) * grid;
        low -= grow;
        high += grow;
    }
    Coord near = below.at, far = above.at;
    if (far == near) {
        near -= width / 2;
        far += width / 2;
    }
    return a.horizontal ? Rect{low, near, high, far} : Rect{near, low, far, high};
}

void draw_contacts(Drawing& d, Coord x, const std::vector<Coord>& ys, Coord size) {
    for (Coord y : ys)
        d.add("Cont", {x - size / 2, y, x + size / 2, y + size});
}

}  // namespace

CellLayout draw_cell(const Subckt& cell, const Frame& frame, const Routing& routing, const Rules& rules) {
    Drawing d;
    d.layout.name = cell.name;
    d.layout.cls = CellClass::Core;
    d.layout.width = frame.width;
    d.layout.height = frame.height;
    d.layout.ports = port_list(cell);
    const auto& x = frame.x;
    const auto& ty = frame.track_y;
    const auto& nets = routing.nets;

    const RuleNumbers& n = rules.numbers();
    const Coord half_line = n.metal1.width / 2;
    const Coord half_poly = n.poly.width / 2;
    const Coord cont = n.contact.size;
    const auto& row_y = frame.poly_y;

    draw_template(d, rules, true);

    // diffusion, gates and the chosen contacts
    for (const Rect& rect : activ_rects(frame, rules))
        d.add("Activ", rect);
    for (int row : {Nmos, Pmos}) {
        for (int k = 0; k < frame.gates; ++k) {
            int index = frame.device[row][k];
            if (index >= 0)
                d.add("GatPoly", gate_rect(frame, rules, row, k), cell.devices[index].gate);
        }
        for (size_t c = 0; c < frame.terminal[row].size(); ++c) {
            const Terminal& terminal = frame.terminal[row][c];
            if (!terminal.contacted)
                continue;
            const ContactOption& option = terminal.options.at(routing.diffusion.at({row, static_cast<int>(c)}));
            Coord xc = x[2 * c];
            draw_contacts(d, xc, option.contacts, cont);
            for (const Rect& r : option.metal)
                d.add("Metal1", {xc + r.x0, r.y0, xc + r.x1, r.y1}, terminal.net);
        }
    }

    // GatPoly routes and gate contacts
    for (const auto& [node, net] : routing.poly) {
        auto [j, r] = node;
        d.add("GatPoly", {x[j] - half_poly, row_y[r] - half_poly, x[j] + half_poly, row_y[r] + half_poly}, nets[net]);
    }
    for (auto [j, r] : routing.poly_across)
        d.add("GatPoly", {x[j] - half_poly, row_y[r] - half_poly, x[j + 1] + half_poly, row_y[r] + half_poly},
              nets[routing.poly.at({j, r})]);
    for (int j : routing.poly_up)
        d.add("GatPoly", {x[j] - half_poly, row_y[0] - half_poly, x[j] + half_poly, row_y[1] + half_poly},
              nets[routing.poly.at({j, 0})]);
    for (auto [j, r] : routing.poly_links)
        d.add("GatPoly", poly_link_rect(frame, rules, j, r), nets[routing.poly.at({j, r})]);
    for (const GateContact& contact : routing.contacts) {
        const std::string& net = nets[routing.poly.at({contact.column, contact.row})];
        GateContactShapes shapes = gate_contact_shapes(frame, rules, contact);
        d.add("GatPoly", shapes.poly, net);
        d.add("Cont", shapes.cont);
        for (const Rect& rect : shapes.metal)
            d.add("Metal1", rect, net);
    }

    // Metal1 routes
    for (const auto& [node, net] : routing.metal) {
        auto [j, t] = node;
        d.add("Metal1", {x[j] - half_line, ty[t] - half_line, x[j] + half_line, ty[t] + half_line}, nets[net]);
    }
    for (auto [j, t] : routing.metal_across)
        d.add("Metal1", {x[j] - half_line, ty[t] - half_line, x[j + 1] + half_line, ty[t] + half_line},
              nets[routing.metal.at({j, t})]);
    for (auto [j, t] : routing.metal_up) {
        Coord y0 = t == 0 ? ty[0] : ty[t] - half_line;
        Coord y1 = t == 6 ? ty[7] : ty[t + 1] + half_line;
        int owner = routing.metal.at({j, t == 0 ? 1 : t});
        d.add("Metal1", {x[j] - half_line, y0, x[j] + half_line, y1}, nets[owner]);
    }

    // Metal2 straps, each with its Via1 and their pads
    std::vector<Rect> strap_rects;
    for (const Strap& strap : straps(routing)) {
        strap_rects.push_back(strap_rect(frame, rules, strap.landing, strap.first, strap.last));
        d.add("Metal2", strap_rects.back(), nets[strap.net]);
    }
    for (const Via& via : routing.vias) {
        const std::string& net = nets[routing.metal2.at({via.landing, via.track})];
        d.add("Via1", via_rect(frame, rules, via.landing, via.track), net);
        d.add("Metal1", landing_rect(frame, rules, via.landing, via.track, via.column), net);
    }

    // bridges between near pieces of one net; one inside a strap is left
    // out, so that each strap is one rectangle and one LEF obstruction
    auto inside_strap = [&](const std::string& layer, const Rect& fill) {
        return layer == "Metal2" && std::any_of(strap_rects.begin(), strap_rects.end(), [&](const Rect& strap) {
                   return strap.x0 <= fill.x0 && strap.y0 <= fill.y0 && fill.x1 <= strap.x1 && fill.y1 <= strap.y1;
               });
    };
    for (size_t i = 0; i < routing.fills.size(); ++i)
        if (!inside_strap(routing.fills[i].first, routing.fills[i].second))
            d.add(routing.fills[i].first, routing.fills[i].second, nets[routing.fill_nets[i]]);

    // Via1 landings
    std::map<std::string, std::pair<Coord, Coord>> label_at;
    label_at["VSS"] = {frame.width / 2, 0};
    label_at["VDD"] = {frame.width / 2, frame.height};
    for (const Landing& landing : routing.landings) {
        // drawn whole, as the spacing model and its bridges see it
        const std::string& net = nets[landing.net];
        d.add("Metal1", landing_rect(frame, rules, landing.landing, landing.track, landing.column), net);
        label_at[net] = {frame.landing_x[landing.landing], ty[landing.track]};
    }
    const size_t before_fills = d.layout.shapes.size();

    // nothing of two nets too near before the fills, which assume it
    std::vector<Conflict> between = net_spacing_conflicts(d.layout.shapes, rules);
    if (!between.empty())
        throw std::runtime_error(too_near(cell.name, between));
    try {
        for (const Shape& fill : notch_fills(d.layout.shapes, rules))
            d.add(fill.layer, fill.rect, fill.net);
    } catch (const DrawingRefused& refused) {
        throw DrawingRefused(cell.name + ": " + refused.what());
    }
    d.layout.notch_fills = d.layout.shapes.size() - before_fills;

    finish(d, rules, label_at, true);
    return d.layout;
}

CellLayout draw_template_cell(const Subckt& cell, CellClass cls, const Rules& rules) {
    if (!cell.devices.empty())
        throw std::runtime_error(cell.name + ": a tap or spacer cell has no devices in its schematic");
    Drawing d;
    d.layout.name = cell.name;
    d.layout.cls = cls;
    const RuleNumbers& n = rules.numbers();
    d.layout.height = n.site.height;
    d.layout.ports = port_list(cell);
    const Coord site = n.site.width;
    const Coord h = d.layout.height;

    if (cls == CellClass::Spacer) {
        d.layout.width = site;
        draw_template(d, rules, true);
    } else {
        const Coord w = n.taps.sites * site;
        d.layout.width = w;
        draw_template(d, rules, false);
        const Coord well = n.layout.well_edge;
        const Coord side = n.taps.window_side;
        const Coord top = n.taps.window_top;
        const Coord inset = n.taps.substrate_inset;
        const Coord tie = n.taps.tie_width;
        const Coord tie_left = n.taps.tie_left;
        const Coord cont = n.contact.size;
        const Coord space = n.contact.space;
        const Coord enclosure = n.contact.activ_enclosure;
        const Coord endcap = n.metal1.end_cap;
        const Coord half_line = n.metal1.width / 2;
        const Coord rail = n.layout.rail_width / 2;

        // pSD band around the N+ tie window
        d.add("pSD", {0, well, side, h});
        d.add("pSD", {w - side, well, w, h});
        d.add("pSD", {side, h - top, w - side, h});

        // pSD of the substrate tie
        d.add("pSD", {inset, inset, w - inset, n.taps.substrate_top});

        auto tie_column = [&](Coord y0, Coord y1, Coord contact_low, Coord contact_high, const std::string& net) {
            d.add("Activ", {tie_left, y0, tie_left + tie, y1});
            std::vector<Coord> ys = contact_stack(contact_low, contact_high, cont, space, n.grid);
            draw_contacts(d, w / 2, ys, cont);
            Coord low = net == "VSS" ? -rail : ys.front() - endcap;
            Coord high = net == "VSS" ? ys.back() + cont + endcap : h + rail;
            d.add("Metal1", {w / 2 - half_line, low, w / 2 + half_line, high}, net);
        };

        // N+ NWell tie in the window, kept Cnt.g1 from the band above it
        Coord n0 = n.taps.nwell_tie_bottom, n1 = n.taps.nwell_tie_top;
        tie_column(n0, n1, n0 + enclosure, std::min(n1 - enclosure, h - top - n.contact.psd_space), "VDD");

        // P+ substrate tie
        Coord s0 = n.taps.substrate_tie_bottom, s1 = n.taps.substrate_tie_top;
        tie_column(s0, s1, s0 + enclosure, s1 - enclosure, "VSS");
    }

    std::map<std::string, std::pair<Coord, Coord>> label_at;
    label_at["VSS"] = {d.layout.width / 2, 0};
    label_at["VDD"] = {d.layout.width / 2, h};
    finish(d, rules, label_at, false);
    return d.layout;
}

std::vector<Shape> notch_fills(const std::vector<Shape>& shapes, const Rules& rules) {
    const RuleNumbers& n = rules.numbers();
    constexpr int rounds = 4;
    struct Layer {
        const char* name;
        const char* rule;
        Coord space, width;
    };
    const Layer layers[] = {{"GatPoly", "Gat.b", n.poly.space, n.poly.width},
                            {"Metal1", "M1.b", n.metal1.space, n.metal1.width},
                            {"Metal2", "M2.b", n.metal2.space, n.metal2.width}};

    // what a GatPoly fill keeps away from: Activ, and contacts on it
    std::vector<Rect> activ, activ_contacts;
    for (const Shape& shape : shapes)
        if (shape.layer == "Activ")
            activ.push_back(shape.rect);
    for (const Shape& shape : shapes)
        if (shape.layer == "Cont" &&
            std::any_of(activ.begin(), activ.end(), [&](const Rect& a) { return rect_overlap(a, shape.rect); }))
            activ_contacts.push_back(shape.rect);

    std::vector<Shape> fills;
    for (const Layer& layer : layers) {
        std::map<std::string, std::vector<Rect>> by_net;
        for (const Shape& shape : shapes)
            if (shape.layer == layer.name && !shape.net.empty())
                by_net[shape.net].push_back(shape.rect);
        for (int round = 0;; ++round) {
            bool found = false;
            for (auto& [net, rects] : by_net) {
                const std::vector<Edge> edges = boundary(rects);
                std::vector<Rect> added;
                for (const FacingEdges& pair : facing_edges(edges, edges, layer.space, -1, true)) {
                    found = true;
                    const Rect gap = edges[pair.first].rect();
                    const std::string what = std::string("a notch or gap of ") + std::to_string(pair.distance) +
                                             " nm within " + layer.name + " of " + net + " at " + at_text(gap);
                    if (std::string(layer.name) == "Metal2")
                        throw DrawingRefused(what + ", and a strap is never filled");
                    if (round == rounds)
                        throw DrawingRefused(what + " is left after " + std::to_string(rounds) + " rounds of fills");
                    const Rect fill = fill_between(edges[pair.first], edges[pair.second], layer.width, n.grid);
                    // other nets' shapes, and their fills so far
                    auto keep_space = [&](const Shape& other) {
                        if (other.layer == layer.name && !other.net.empty() && other.net != net &&
                            rect_near(fill, other.rect, layer.space))
                            throw DrawingRefused("the fill of " + what + " would come within " + layer.rule + " of " +
                                                 other.net + " at " + at_text(other.rect));
                    };
                    std::for_each(shapes.begin(), shapes.end(), keep_space);
                    std::for_each(fills.begin(), fills.end(), keep_space);
                    if (std::string(layer.name) == "GatPoly") {
                        for (const Rect& a : activ)
                            if (rect_near(fill, a, n.poly.to_activ))
                                throw DrawingRefused("the fill of " + what + " would come within Gat.d of Activ at " +
                                                     at_text(a));
                        for (const Rect& c : activ_contacts)
                            if (rect_near(fill, c, n.contact.activ_to_poly))
                                throw DrawingRefused("the fill of " + what +
                                                     " would come within Cnt.f of a contact at " + at_text(c));
                    }
                    if (std::find(added.begin(), added.end(), fill) == added.end())
                        added.push_back(fill);
                }
                for (const Rect& fill : added) {
                    rects.push_back(fill);
                    fills.push_back({layer.name, fill, net});
                }
            }
            if (!found)
                break;
        }
    }
    return fills;
}

void check_drawn(const CellLayout& cell, const Rules& rules, bool refusable) {
    // spacing of the drawn shapes
    std::vector<Conflict> conflicts = spacing_conflicts(cell.shapes, rules);
    if (!conflicts.empty()) {
        const std::string what = too_near(cell.name, conflicts);
        bool refused = refusable && std::all_of(conflicts.begin(), conflicts.end(), [](const Conflict& conflict) {
                           return conflict.notch || conflict.rule == "M1.e";
                       });
        if (refused)
            throw DrawingRefused(what);
        throw std::runtime_error(what);
    }

    // least areas of the drawn layers
    const RuleNumbers& n = rules.numbers();
    const std::tuple<const char*, const char*, Coord> least[] = {{"Metal1", "M1.d", n.metal1.least_area},
                                                                 {"Metal2", "M2.d", n.metal2.least_area},
                                                                 {"GatPoly", "Gat.e", n.poly.least_area},
                                                                 {"Activ", "Act.d", n.activ.least_area}};
    for (auto [layer, rule, area] : least) {
        auto small = small_pieces(cell.shapes, layer, area);
        if (!small.empty()) {
            const Rect& r = small.front();
            throw std::runtime_error(cell.name + ": " + layer + " piece at (" + std::to_string(r.x0) + ", " +
                                     std::to_string(r.y0) + ") nm is below " + rule);
        }
    }
}

}  // namespace jutick
