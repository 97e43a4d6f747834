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

Rect gate_rect(const Frame& frame, const Rules& rules, int row, int gate) {
    const Coord half_poly = rules.nm("Gat.a") / 2;
    const Coord end_cap = rules.nm("Gat.c");
    const Coord xg = frame.x.at(2 * gate + 1);
    if (row == Nmos)
        return {xg - half_poly, rules.nm("template.nmos_activ_bottom") - end_cap, xg + half_poly,
                frame.lower_row + half_poly};
    return {xg - half_poly, frame.upper_row - half_poly, xg + half_poly, rules.nm("template.pmos_activ_top") + end_cap};
}

Frame make_frame(const Subckt& cell, const Placement& placement, const Rules& rules) {
    Frame frame;
    frame.gates = placement.columns;
    frame.height = rules.nm("site.height");
    const int gates = placement.columns;
    const Coord grid = rules.nm("units.grid_um");

    const Coord nmos_bottom = rules.nm("template.nmos_activ_bottom");
    const Coord pmos_top = rules.nm("template.pmos_activ_top");
    const Coord row_max[2] = {rules.nm("devices.nmos_max"), rules.nm("devices.pmos_max")};
    const Coord narrow = rules.nm("pitch.narrow_width");
    const Coord cont = rules.nm("Cnt.a");
    const Coord cont_space = rules.nm("Cnt.b");
    const Coord cont_enclosure = rules.nm("Cnt.c");
    const Coord endcap = rules.nm("M1.c1");
    const Coord half_line = rules.nm("M1.a") / 2;
    const Coord metal_space = rules.nm("M1.b");
    const Coord pitch = rules.nm("site.track_pitch");

    for (int t = 0; t <= 7; ++t)
        frame.track_y.push_back(t * pitch);
    frame.lower_row = rules.nm("template.contact_row_lower");
    frame.upper_row = rules.nm("template.contact_row_upper");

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
        device_width[i] = grid_nm(device.w_um, grid, cell.name + ": width of " + device.name);
        if (device_width[i] > row_max[row])
            throw std::runtime_error(cell.name + ": " + device.name + " is wider than one finger allows");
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

    // Contacts and straps. A signal pad keeps M1.b from its row's rail; where
    // the centred contact would bring it closer, the contact moves inward and
    // the Activ under it grows to enclose it (a widened landing).
    const Coord rail_clear = rules.nm("template.rail_width") / 2 + metal_space + endcap;
    for (int row : {Nmos, Pmos}) {
        const std::string rail_net = row == Nmos ? "VSS" : "VDD";
        for (Terminal& terminal : frame.terminal[row]) {
            if (!terminal.contacted)
                continue;
            Coord bottom = row == Nmos ? nmos_bottom : pmos_top - terminal.activ_height;
            Coord top = bottom + terminal.activ_height;
            terminal.contacts = contact_stack(bottom + cont_enclosure, top - cont_enclosure, cont, cont_space, grid);
            if (terminal.net != rail_net) {
                Coord shift = 0;
                if (row == Nmos && terminal.contacts.front() < rail_clear)
                    shift = rail_clear - terminal.contacts.front();
                if (row == Pmos && terminal.contacts.back() + cont > frame.height - rail_clear)
                    shift = frame.height - rail_clear - terminal.contacts.back() - cont;
                for (Coord& y : terminal.contacts)
                    y += shift;
                if (row == Nmos)
                    terminal.activ_height =
                        std::max(terminal.activ_height, terminal.contacts.back() + cont + cont_enclosure - bottom);
                else
                    terminal.activ_height =
                        std::max(terminal.activ_height, top - (terminal.contacts.front() - cont_enclosure));
            }
            Coord low = terminal.contacts.front() - endcap;
            Coord high = terminal.contacts.back() + cont + endcap;
            for (int t = 1; t <= 6; ++t) {
                Coord line_low = frame.track_y[t] - half_line, line_high = frame.track_y[t] + half_line;
                if (line_low < high + metal_space && line_high > low - metal_space)
                    terminal.tracks.push_back(t);
            }
            for (int t : terminal.tracks) {
                low = std::min(low, frame.track_y[t] - half_line);
                high = std::max(high, frame.track_y[t] + half_line);
            }
            terminal.strap = Rect{-half_line, low, half_line, high};   // x is relative to the column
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

}  // namespace jutick
