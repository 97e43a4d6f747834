// ---------------------------------------------------------------------------
// frame.cpp : physical columns and diffusion of a placed cell
// ---------------------------------------------------------------------------
#include "frame.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <stdexcept>

#include "rules.h"

namespace jutick {

Coord grid_nm(double um, Coord grid, const std::string& what) {
    Coord nm = std::llround(um * 1000.0);
    if (nm % grid != 0 || std::fabs(um * 1000.0 - static_cast<double>(nm)) > 1e-6)
        throw std::runtime_error(what + ": " + std::to_string(um) + " um is off the " + std::to_string(grid) +
                                 " nm grid");
    return nm;
}

std::vector<Coord> contact_stack(Coord low, Coord high, Coord size, Coord space, Coord grid) {
    Coord length = high - low;
    int count = static_cast<int>(std::max<Coord>(1, (length + space) / (size + space)));
    Coord stack = count * size + (count - 1) * space;
    Coord start = low + (length - stack) / 2 / grid * grid;
    std::vector<Coord> result;
    for (int i = 0; i < count; ++i)
        result.push_back(start + i * (size + space));
    return result;
}

std::pair<Coord, Coord> activ_span(const Rules& rules, int row, bool at_gap, Coord width) {
    if (row == Nmos) {
        if (at_gap) {
            Coord top = rules.nm("template.nmos_activ_top");
            return {top - width, top};
        }
        Coord bottom = rules.nm("template.nmos_activ_bottom");
        return {bottom, bottom + width};
    }
    if (at_gap) {
        Coord bottom = rules.nm("template.pmos_activ_bottom");
        return {bottom, bottom + width};
    }
    Coord top = rules.nm("template.pmos_activ_top");
    return {top - width, top};
}

Rect gate_rect(const Frame& frame, const Rules& rules, int row, int gate) {
    const Coord half_poly = rules.nm("Gat.a") / 2;
    const Coord end_cap = rules.nm("Gat.c");
    const Coord xg = frame.x.at(2 * gate + 1);
    const int index = frame.device[row].at(gate);
    const bool at_gap = frame.at_gap.at(index) != 0;
    auto [y0, y1] = activ_span(rules, row, at_gap, frame.device_width.at(index));
    // a gate at the rail edge runs on to the margin line's outer edge
    const Coord rail_end = rules.nm("routes.rail_edge_gate_end");
    if (row == Nmos)
        return {xg - half_poly, at_gap ? y0 - end_cap : rail_end, xg + half_poly, frame.lower_row + half_poly};
    return {xg - half_poly, frame.upper_row - half_poly, xg + half_poly, at_gap ? y1 + end_cap : frame.height - rail_end};
}

std::vector<Rect> activ_rects(const Frame& frame, const Rules& rules) {
    const Coord contact_end = rules.nm("pitch.contact_end");
    std::vector<Rect> rects;
    for (int row : {Nmos, Pmos}) {
        for (int k = 0; k < frame.gates; ++k) {
            int index = frame.device[row][k];
            if (index < 0)
                continue;
            auto [y0, y1] = activ_span(rules, row, frame.at_gap[index] != 0, frame.device_width[index]);
            rects.push_back({frame.x[2 * k] - contact_end, y0, frame.x[2 * k + 2] + contact_end, y1});
        }
        for (size_t c = 0; c < frame.terminal[row].size(); ++c) {
            const Terminal& terminal = frame.terminal[row][c];
            if (!terminal.contacted)
                continue;
            auto [y0, y1] = activ_span(rules, row, terminal.at_gap, terminal.activ_height);
            rects.push_back({frame.x[2 * c] - contact_end, y0, frame.x[2 * c] + contact_end, y1});
        }
    }
    return rects;
}

Frame make_frame(const Subckt& cell, const Placement& placement, const Rules& rules) {
    Frame frame;
    frame.gates = placement.columns;
    frame.height = rules.nm("site.height");
    const int gates = placement.columns;
    const Coord grid = rules.nm("units.grid_um");

    const Coord narrow = rules.nm("pitch.narrow_width");
    const Coord cont = rules.nm("Cnt.a");
    const Coord cont_space = rules.nm("Cnt.b");
    const Coord cont_enclosure = rules.nm("Cnt.c");
    const Coord half_line = rules.nm("M1.a") / 2;
    const Coord metal_space = rules.nm("M1.b");
    const Coord pitch = rules.nm("site.track_pitch");

    for (int t = 0; t <= 7; ++t)
        frame.track_y.push_back(t * pitch);
    frame.lower_row = rules.nm("template.contact_row_lower");
    frame.upper_row = rules.nm("template.contact_row_upper");
    frame.poly_y = {frame.lower_row, frame.upper_row, rules.nm("routes.nmos_margin_line"),
                    rules.nm("routes.nmos_band_line"), rules.nm("routes.pmos_band_line"),
                    rules.nm("routes.pmos_margin_line")};

    // devices in gate columns
    for (int row : {Nmos, Pmos}) {
        frame.device[row].assign(gates, -1);
        frame.terminal[row].assign(gates + 1, Terminal{});
    }
    std::vector<Coord>& device_width = frame.device_width;
    device_width.resize(cell.devices.size());
    for (size_t i = 0; i < cell.devices.size(); ++i) {
        const Device& device = cell.devices[i];
        int row = device.pmos ? Pmos : Nmos;
        // the netlist reader has refused a device wider than its row's band
        device_width[i] = grid_nm(device.w_um, grid, cell.name + ": width of " + device.name);
        int column = placement.column[i];
        if (frame.device[row][column] != -1)
            throw std::runtime_error(cell.name + ": two devices in one column of a row");
        frame.device[row][column] = static_cast<int>(i);
    }

    // nets on the diffusion of each contact column
    std::map<std::string, int> terminal_count;   // net and row -> touching contact columns
    for (int row : {Nmos, Pmos}) {
        for (int k = 0; k < gates; ++k) {
            int index = frame.device[row][k];
            if (index < 0)
                continue;
            const Device& device = cell.devices[index];
            bool flip = placement.flip[index];
            const std::string& left = flip ? device.drain : device.source;
            const std::string& right = flip ? device.source : device.drain;
            for (auto [column, net] : {std::pair<int, std::string>{k, left}, {k + 1, right}}) {
                Terminal& terminal = frame.terminal[row][column];
                if (!terminal.net.empty() && terminal.net != net)
                    throw std::runtime_error(cell.name + ": shared diffusion joins " + terminal.net + " and " + net);
                terminal.net = net;
                terminal.activ_height = std::max(terminal.activ_height, device_width[index]);
            }
        }
    }

    // A diffusion needs a contact unless its net lives on this one shared
    // column alone: the inner node of a series stack.
    std::map<std::string, int> uses;
    for (const std::string& port : cell.ports)
        uses[port] += 2;
    for (const Device& device : cell.devices)
        uses[device.gate] += 2;
    for (int row : {Nmos, Pmos})
        for (const Terminal& terminal : frame.terminal[row])
            if (!terminal.net.empty())
                uses[terminal.net] += 1;
    for (int row : {Nmos, Pmos}) {
        for (Terminal& terminal : frame.terminal[row]) {
            if (terminal.net.empty())
                continue;
            terminal.contacted = uses[terminal.net] > 1;
            if (terminal.contacted)
                terminal.activ_height = std::max(terminal.activ_height, narrow);
        }
    }

    // Device edges: a chain of devices joined by shared diffusion goes to
    // the gap edge where every device is narrow enough for a band line
    // beside it and no diffusion of the chain is a supply.
    const Coord band_max[2] = {rules.nm("routes.nmos_band_device_max"), rules.nm("routes.pmos_band_device_max")};
    frame.at_gap.assign(cell.devices.size(), 0);
    for (int row : {Nmos, Pmos}) {
        const std::string rail_net = row == Nmos ? "VSS" : "VDD";
        int k = 0;
        while (k < gates) {
            if (frame.device[row][k] < 0) {
                ++k;
                continue;
            }
            int end = k;   // the chain spans gate columns k .. end
            while (end + 1 < gates && frame.device[row][end + 1] >= 0)
                ++end;
            bool gap = true;
            for (int m = k; m <= end; ++m)
                gap = gap && device_width[frame.device[row][m]] <= band_max[row];
            for (int c = k; c <= end + 1; ++c)
                gap = gap && frame.terminal[row][c].net != rail_net;
            for (int m = k; m <= end; ++m)
                frame.at_gap[frame.device[row][m]] = gap;
            for (int c = k; c <= end + 1; ++c)
                frame.terminal[row][c].at_gap = gap;
            k = end + 1;
        }
    }

    // Contact options. A signal diffusion takes one contact on the track
    // that it can reach without coming within M1.b of another track or of
    // its rail, or a stack of contacts where two fit; a supply diffusion
    // takes one contact at its rail edge joined to the rail, or a stack.
    const Coord rail_half = rules.nm("template.rail_width") / 2;
    const Coord half_pad = rules.nm("pitch.contact_pad_long") / 2;
    for (int row : {Nmos, Pmos}) {
        const std::string rail_net = row == Nmos ? "VSS" : "VDD";
        const int first = row == Nmos ? 1 : 4;
        for (Terminal& terminal : frame.terminal[row]) {
            if (!terminal.contacted)
                continue;
            const bool supply = terminal.net == rail_net;
            const auto [bottom, top] = activ_span(rules, row, terminal.at_gap, terminal.activ_height);
            const Coord low = bottom + cont_enclosure, high = top - cont_enclosure - cont;

            // the metal of a set of contacts, grown over the tracks it reaches
            auto option = [&](const std::vector<Coord>& contacts, int track, bool rail) {
                ContactOption made;
                made.contacts = contacts;
                made.rail = rail;
                Coord y0 = contacts.front(), y1 = contacts.back() + cont;
                if (track > 0) {
                    y0 = std::min(y0, frame.track_y[track] - half_line);
                    y1 = std::max(y1, frame.track_y[track] + half_line);
                }
                if (rail && row == Nmos)
                    y0 = 0;
                if (rail && row == Pmos)
                    y1 = frame.height;
                for (int t = 1; t <= 6; ++t) {
                    Coord line_low = frame.track_y[t] - half_line, line_high = frame.track_y[t] + half_line;
                    if (line_low < y1 + metal_space && line_high > y0 - metal_space)
                        made.tracks.push_back(t);
                }
                for (int t : made.tracks) {
                    y0 = std::min(y0, frame.track_y[t] - half_line);
                    y1 = std::max(y1, frame.track_y[t] + half_line);
                }
                // a pad covers the whole line of a track it meets, so that
                // Metal1 of its net beside it can join it without a notch
                for (Coord y : contacts) {
                    Coord pad0 = y, pad1 = y + cont;
                    for (int t : made.tracks) {
                        Coord line_low = frame.track_y[t] - half_line, line_high = frame.track_y[t] + half_line;
                        if (line_low < y + cont && line_high > y) {
                            pad0 = std::min(pad0, line_low);
                            pad1 = std::max(pad1, line_high);
                        }
                    }
                    made.metal.push_back({-half_pad, pad0, half_pad, pad1});
                }
                made.metal.push_back({-half_line, y0, half_line, y1});
                return made;
            };
            auto clear_of_rail = [&](const ContactOption& made) {
                if (supply)
                    return true;
                const Rect& strap = made.metal.back();
                return row == Nmos ? strap.y0 - rail_half >= metal_space
                                   : frame.height - rail_half - strap.y1 >= metal_space;
            };

            if (supply) {
                terminal.options.push_back(option({row == Nmos ? low : high}, 0, true));
            } else {
                for (int t = first; t < first + 3; ++t) {
                    Coord y = std::clamp(frame.track_y[t] - cont / 2, low, high);
                    ContactOption made = option({y}, t, false);
                    if (made.tracks == std::vector<int>{t} && clear_of_rail(made))
                        terminal.options.push_back(made);
                }
            }
            std::vector<Coord> stack = contact_stack(low, high + cont, cont, cont_space, grid);
            if (stack.size() > 1) {
                ContactOption made = option(stack, 0, supply);
                if (clear_of_rail(made))
                    terminal.options.push_back(made);
            }
            if (terminal.options.empty())
                throw std::runtime_error(cell.name + ": no contact fits the " + terminal.net + " diffusion");
        }
    }

    // contact-to-gate distance, wider where Activ steps next to a gate
    const Coord normal_gap = rules.nm("pitch.contact_to_gate");
    const Coord narrow_gap = rules.nm("pitch.contact_to_gate_narrow");
    auto gap = [&](int gate, int contact) {
        for (int row : {Nmos, Pmos}) {
            int index = frame.device[row][gate];
            if (index < 0)
                continue;
            if (frame.terminal[row][contact].activ_height > device_width[index])
                return narrow_gap;
        }
        return normal_gap;
    };

    const Coord contact_end = rules.nm("pitch.contact_end");
    const Coord margin = std::max(rules.nm("template.activ_edge"), rules.nm("template.pmos_activ_side")) + contact_end;
    std::vector<Coord> x(2 * gates + 1);
    x[0] = margin;
    for (int k = 0; k < gates; ++k) {
        x[2 * k + 1] = x[2 * k] + gap(k, k);
        x[2 * k + 2] = x[2 * k + 1] + gap(k, k + 1);
    }
    const Coord site = rules.nm("site.width");
    Coord used = x.back() + margin;
    frame.width = (used + site - 1) / site * site;
    Coord shift = (frame.width - used) / 2 / grid * grid;
    for (Coord& position : x)
        position += shift;
    frame.x = x;

    // Metal2 tracks, where pins take their Via1 landings
    const Coord m2_offset = rules.nm("site.tracks.Metal2.x_offset");
    const Coord m2_pitch = rules.nm("site.tracks.Metal2.x_pitch");
    for (Coord track = m2_offset; track < frame.width; track += m2_pitch)
        frame.landing_x.push_back(track);

    return frame;
}

void check_edges(const Subckt& cell, const Frame& frame) {
    for (int row : {Nmos, Pmos}) {
        const std::string rail_net = row == Nmos ? "VSS" : "VDD";
        for (int c = 0; c <= frame.gates; ++c) {
            std::vector<int> touching;
            for (int k : {c - 1, c})
                if (k >= 0 && k < frame.gates && frame.device[row][k] >= 0)
                    touching.push_back(frame.device[row][k]);
            if (touching.size() == 2 && frame.at_gap[touching[0]] != frame.at_gap[touching[1]])
                throw std::runtime_error(cell.name + ": " + cell.devices[touching[0]].name + " and " +
                                         cell.devices[touching[1]].name + " share " + frame.terminal[row][c].net +
                                         " at opposite edges");
            for (int index : touching) {
                if (frame.terminal[row][c].net == rail_net && frame.at_gap[index])
                    throw std::runtime_error(cell.name + ": " + cell.devices[index].name +
                                             " has its supply diffusion at the gap edge");
                if ((frame.at_gap[index] != 0) != frame.terminal[row][c].at_gap)
                    throw std::runtime_error(cell.name + ": " + cell.devices[index].name +
                                             " and its diffusion " + frame.terminal[row][c].net +
                                             " sit at opposite edges");
            }
        }
    }
}

}  // namespace jutick
