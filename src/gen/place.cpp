// ---------------------------------------------------------------------------
// place.cpp : placement problem of transistors into gate columns
// ---------------------------------------------------------------------------
#include "place.h"

#include <algorithm>
#include <cstdlib>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include "rules.h"
#include "solver.h"

namespace jutick {

namespace {

std::string in_column(size_t index, int column) { return "p_" + std::to_string(index) + "_" + std::to_string(column); }
std::string device_flip(size_t index) { return "flip_" + std::to_string(index); }
std::string up_to(size_t index, int column) { return "a_" + std::to_string(index) + "_" + std::to_string(column); }
std::string crossing(size_t net, int boundary) { return "x_" + std::to_string(net) + "_" + std::to_string(boundary); }
std::string split(int column) { return "s_" + std::to_string(column); }

bool is_supply(const std::string& net) { return net == "VDD" || net == "VSS"; }

// Literal for "net is on the device's left (or right) diffusion", from its
// flip; "true" or "false" where the flip does not matter.
std::string side_literal(const Device& device, size_t index, const std::string& net, bool left) {
    bool source = device.source == net, drain = device.drain == net;
    if (source && drain)
        return "true";
    if (!source && !drain)
        return "false";
    // left holds the source unless flipped
    bool needs_flip = left ? drain : source;
    return needs_flip ? device_flip(index) : "(not " + device_flip(index) + ")";
}


// Breaks one diffusion row needs: for each connected component of the graph
// with nets as vertices and devices as edges, max(1, odd / 2) trails, and
// every trail beyond the first overall costs a break.
int row_breaks(const std::vector<const Device*>& devices) {
    if (devices.empty())
        return 0;
    std::map<std::string, std::string> parent;
    std::map<std::string, int> degree;
    auto find = [&](std::string net) {
        while (parent[net] != net)
            net = parent[net] = parent[parent[net]];
        return net;
    };
    for (const Device* device : devices) {
        for (const std::string& net : {device->source, device->drain}) {
            if (!parent.count(net))
                parent[net] = net;
            degree[net]++;
        }
        parent[find(device->source)] = find(device->drain);
    }
    std::map<std::string, int> odd;
    std::set<std::string> components;
    for (const auto& [net, count] : degree) {
        components.insert(find(net));
        if (count % 2)
            odd[find(net)]++;
    }
    int trails = 0;
    for (const std::string& root : components)
        trails += std::max(1, odd[root] / 2);
    return trails - 1;
}

}  // namespace

namespace {

std::string joined(const char* op, const char* none, const std::vector<std::string>& terms) {
    if (terms.empty())
        return none;
    if (terms.size() == 1)
        return terms.front();
    std::string text = std::string("(") + op;
    for (const std::string& term : terms)
        text += " " + term;
    return text + ")";
}

}  // namespace

std::string conjunction(const std::vector<std::string>& terms) { return joined("and", "true", terms); }
std::string disjunction(const std::vector<std::string>& terms) { return joined("or", "false", terms); }

int diffusion_bound(const Subckt& cell) {
    std::vector<const Device*> nmos, pmos;
    for (const Device& device : cell.devices)
        (device.pmos ? pmos : nmos).push_back(&device);
    int n_width = static_cast<int>(nmos.size()) + row_breaks(nmos);
    int p_width = static_cast<int>(pmos.size()) + row_breaks(pmos);
    return std::max(n_width, p_width);
}


std::vector<std::string> wall_nets(const Subckt& cell) {
    std::vector<std::string> walls;
    for (const Device& first : cell.devices) {
        for (const std::string& net : {first.drain, first.source}) {
            if (is_supply(net) || std::find(walls.begin(), walls.end(), net) != walls.end())
                continue;
            bool rows[2] = {false, false};
            bool gate = false;
            for (const Device& device : cell.devices) {
                if (device.drain == net || device.source == net)
                    rows[device.pmos ? 1 : 0] = true;
                gate = gate || device.gate == net;
            }
            if (rows[0] && rows[1] && !gate)
                walls.push_back(net);
        }
    }
    return walls;
}

std::string problem_header(const Rules& rules, const std::string& title, const std::string& logic) {
    std::ostringstream out;
    const RuleNumbers::Solver& solver = rules.numbers().solver;
    // the search's other seeds are written in by with_seed
    const long seed = solver.seeds.front();
    out << "; " << title << "\n"
        << "(set-option :rlimit " << solver.rlimit << ")\n"
        << "(set-option :smt.random_seed " << seed << ")\n"
        << "(set-option :sat.random_seed " << seed << ")\n"
        << "(set-logic " << logic << ")\n";
    return out.str();
}

std::vector<std::string> paired_gates(const Subckt& cell) {
    std::map<std::string, std::vector<size_t>> gates[2];   // row -> gate net -> devices
    std::vector<std::string> order;
    for (size_t i = 0; i < cell.devices.size(); ++i) {
        const Device& device = cell.devices[i];
        if (std::find(order.begin(), order.end(), device.gate) == order.end())
            order.push_back(device.gate);
        gates[device.pmos][device.gate].push_back(i);
    }
    std::vector<std::string> paired;
    for (const std::string& net : order) {
        if (gates[0][net].size() != 1 || gates[1][net].size() != 1)
            continue;
        const Device& n = cell.devices[gates[0][net].front()];
        const Device& p = cell.devices[gates[1][net].front()];
        bool joined = false;
        for (const std::string& a : {n.drain, n.source})
            for (const std::string& b : {p.drain, p.source})
                joined = joined || (a == b && !is_supply(a));
        if (joined)
            paired.push_back(net);
    }
    return paired;
}

std::vector<std::pair<size_t, size_t>> stack_pairs(const Subckt& cell) {
    std::vector<std::pair<size_t, size_t>> pairs;
    std::map<std::string, std::vector<size_t>> on_diffusion;
    std::set<std::string> other_use(cell.ports.begin(), cell.ports.end());
    for (size_t i = 0; i < cell.devices.size(); ++i) {
        const Device& device = cell.devices[i];
        other_use.insert(device.gate);
        for (const std::string& net : {device.drain, device.source})
            on_diffusion[net].push_back(i);
    }
    std::vector<std::string> order;
    for (const Device& device : cell.devices)
        for (const std::string& net : {device.drain, device.source})
            if (std::find(order.begin(), order.end(), net) == order.end())
                order.push_back(net);
    for (const std::string& net : order) {
        const std::vector<size_t>& users = on_diffusion[net];
        if (other_use.count(net) || is_supply(net) || users.size() != 2 || users[0] == users[1] ||
            cell.devices[users[0]].pmos != cell.devices[users[1]].pmos)
            continue;
        pairs.push_back({users[0], users[1]});
    }
    return pairs;
}

int forced_splits(const Subckt& cell) {
    std::map<std::string, int> surplus;   // NMOS gates minus PMOS gates
    for (const Device& device : cell.devices)
        surplus[device.gate] += device.pmos ? -1 : 1;
    int nmos = 0, pmos = 0;
    for (const auto& [net, count] : surplus)
        (count > 0 ? nmos : pmos) += std::abs(count);
    return std::min(nmos, pmos);
}

int split_limit(const Subckt& cell, int columns) {
    int nmos = 0, pmos = 0;
    for (const Device& device : cell.devices)
        ++(device.pmos ? pmos : nmos);
    return std::min({nmos, pmos, columns});
}

int split_columns(const Subckt& cell, const Placement& placement) {
    std::map<int, std::string> gate[2];
    for (size_t i = 0; i < cell.devices.size(); ++i)
        gate[cell.devices[i].pmos][placement.column.at(i)] = cell.devices[i].gate;
    int count = 0;
    for (const auto& [column, net] : gate[0]) {
        auto above = gate[1].find(column);
        count += above != gate[1].end() && above->second != net;
    }
    return count;
}

Problem placement_problem(const Subckt& cell, int columns, const Rules& rules, const std::vector<Placement>& excluded,
                          int splits) {
    Problem problem;
    std::ostringstream out;
    out << problem_header(rules, "placement of " + cell.name + " in " + std::to_string(columns) + " columns", "ALL");
    const auto& devices = cell.devices;
    const size_t count = devices.size();

    // one column for each device
    for (size_t i = 0; i < count; ++i) {
        for (int k = 0; k < columns; ++k) {
            out << "(declare-const " << in_column(i, k) << " Bool)\n";
            problem.symbols.push_back(in_column(i, k));
        }
        out << "(declare-const " << device_flip(i) << " Bool)\n";
        problem.symbols.push_back(device_flip(i));
        out << "(assert ((_ pbeq 1";
        for (int k = 0; k < columns; ++k)
            out << " 1";
        out << ")";
        for (int k = 0; k < columns; ++k)
            out << " " << in_column(i, k);
        out << "))\n";
        for (int k = 0; k < columns; ++k) {
            out << "(define-fun " << up_to(i, k) << " () Bool ";
            if (k == 0)
                out << in_column(i, 0);
            else
                out << "(or " << up_to(i, k - 1) << " " << in_column(i, k) << ")";
            out << ")\n";
        }
    }

    // at most one device in each row and column
    for (bool pmos : {false, true}) {
        std::vector<size_t> row;
        for (size_t i = 0; i < count; ++i)
            if (devices[i].pmos == pmos)
                row.push_back(i);
        if (row.size() > 1) {
            for (int k = 0; k < columns; ++k) {
                out << "(assert ((_ at-most 1)";
                for (size_t i : row)
                    out << " " << in_column(i, k);
                out << "))\n";
            }
        }

        // no row starts with an empty column
        if (!row.empty()) {
            std::vector<std::string> first;
            for (size_t i : row)
                first.push_back(in_column(i, 0));
            out << "(assert " << disjunction(first) << ")\n";
        }
    }

    // neighbours in a row share their touching diffusion
    for (size_t i = 0; i < count; ++i) {
        for (size_t j = 0; j < count; ++j) {
            if (i == j || devices[i].pmos != devices[j].pmos)
                continue;
            const Device& left = devices[i];
            const Device& right = devices[j];
            std::vector<std::string> allowed;
            for (int left_flip = 0; left_flip < 2; ++left_flip) {
                for (int right_flip = 0; right_flip < 2; ++right_flip) {
                    const std::string& left_net = left_flip ? left.source : left.drain;
                    const std::string& right_net = right_flip ? right.drain : right.source;
                    if (left_net != right_net)
                        continue;
                    std::string a = left_flip ? device_flip(i) : "(not " + device_flip(i) + ")";
                    std::string b = right_flip ? device_flip(j) : "(not " + device_flip(j) + ")";
                    allowed.push_back("(and " + a + " " + b + ")");
                }
            }
            std::string shared = disjunction(allowed);
            for (int k = 0; k + 1 < columns; ++k)
                out << "(assert (=> (and " << in_column(i, k) << " " << in_column(j, k + 1) << ") " << shared << "))\n";
        }
    }

    // A gate net with one NMOS and one PMOS gate, whose devices also share a
    // signal diffusion net, puts both in one column, so that its gates join
    // there: such a pair apart is a crossing that the routing may not have
    // room for (the master latch's unsat core at eight columns held D and
    // net013 so).
    for (const std::string& gate : paired_gates(cell)) {
        size_t n = count, p = count;
        for (size_t i = 0; i < count; ++i)
            if (devices[i].gate == gate)
                (devices[i].pmos ? p : n) = i;
        for (int k = 0; k < columns; ++k)
            out << "(assert (= " << in_column(n, k) << " " << in_column(p, k) << "))\n";
    }

    // The inner node of a series stack (a net on the diffusion of two
    // devices of one row and nothing else) is shared by the two devices:
    // apart, it needs contacts and a line across the cell (the latch's
    // unsat core at nine columns held net45 from one end to the other).
    for (auto [i, j] : stack_pairs(cell)) {
        std::vector<std::string> beside;
        for (int k = 0; k + 1 < columns; ++k) {
            beside.push_back("(and " + in_column(i, k) + " " + in_column(j, k + 1) + ")");
            beside.push_back("(and " + in_column(j, k) + " " + in_column(i, k + 1) + ")");
        }
        out << "(assert " << disjunction(beside) << ")\n";
    }

    // partitions in order: no device of one lies right of a device of the next
    for (size_t part = 0; part + 1 < cell.partitions.size(); ++part)
        for (size_t a : cell.partitions[part])
            for (size_t b : cell.partitions[part + 1])
                for (int k = 0; k < columns; ++k)
                    out << "(assert (=> " << in_column(b, k) << " " << up_to(a, k) << "))\n";

    // Walls at the ends: the first such net is the rightmost diffusion of
    // each row (empty columns may follow it), the second the leftmost.
    std::vector<std::string> walls = wall_nets(cell);
    for (size_t w = 0; w < walls.size() && w < 2; ++w) {
        bool right_end = w == 0;
        for (bool pmos : {false, true}) {
            std::vector<std::string> ends;
            for (size_t i = 0; i < count; ++i) {
                if (devices[i].pmos != pmos)
                    continue;
                std::string side = side_literal(devices[i], i, walls[w], !right_end);
                if (side == "false")
                    continue;
                if (!right_end) {
                    std::string place = in_column(i, 0);
                    ends.push_back(side == "true" ? place : "(and " + place + " " + side + ")");
                    continue;
                }
                for (int k = 0; k < columns; ++k) {
                    std::vector<std::string> last{in_column(i, k)};
                    if (side != "true")
                        last.push_back(side);
                    for (size_t j = 0; j < count; ++j)
                        if (j != i && devices[j].pmos == pmos)
                            last.push_back(up_to(j, k));
                    ends.push_back(conjunction(last));
                }
            }
            out << "(assert " << disjunction(ends) << ")\n";
        }
    }

    // without a wall or an order of partitions the mirror image is cut by
    // the first device's column
    if (walls.empty() && cell.partitions.size() < 2 && count > 0)
        for (int k = 0; k < columns; ++k)
            if (2 * k > columns - 1)
                out << "(assert (not " << in_column(0, k) << "))\n";

    // split columns
    if (splits >= 0 && splits < split_limit(cell, columns)) {
        std::vector<std::string> split_terms;
        for (int k = 0; k < columns; ++k) {
            std::vector<std::string> pairs;
            for (size_t i = 0; i < count; ++i)
                for (size_t p = 0; p < count; ++p)
                    if (!devices[i].pmos && devices[p].pmos && devices[i].gate != devices[p].gate)
                        pairs.push_back("(and " + in_column(i, k) + " " + in_column(p, k) + ")");
            if (pairs.empty())
                continue;
            out << "(define-fun " << split(k) << " () Bool " << disjunction(pairs) << ")\n";
            split_terms.push_back(split(k));
        }
        if (static_cast<int>(split_terms.size()) > splits) {
            out << "(assert ((_ at-most " << splits << ")";
            for (const std::string& term : split_terms)
                out << " " << term;
            out << "))\n";
        }
    }

    // channel density at every boundary between gate columns
    const long density = rules.numbers().solver.channel_density;
    std::vector<std::string> nets;
    for (const Device& device : devices)
        for (const std::string& net : {device.drain, device.gate, device.source})
            if (!is_supply(net) && std::find(nets.begin(), nets.end(), net) == nets.end())
                nets.push_back(net);
    for (int b = 1; b < columns && static_cast<long>(nets.size()) > density; ++b) {
        std::vector<std::string> crossings;
        for (size_t n = 0; n < nets.size(); ++n) {
            std::vector<std::string> before, after;
            for (size_t i = 0; i < count; ++i) {
                const Device& device = devices[i];
                // terminal positions: left contact 2k, gate 2k + 1, right contact 2k + 2
                if (device.gate == nets[n]) {
                    before.push_back(up_to(i, b - 1));
                    after.push_back("(not " + up_to(i, b - 1) + ")");
                }
                std::string left = side_literal(device, i, nets[n], true);
                std::string right = side_literal(device, i, nets[n], false);
                if (left != "false") {
                    before.push_back(left == "true" ? up_to(i, b - 1) : "(and " + up_to(i, b - 1) + " " + left + ")");
                    after.push_back(left == "true" ? "(not " + up_to(i, b) + ")"
                                                   : "(and (not " + up_to(i, b) + ") " + left + ")");
                }
                if (right != "false") {
                    if (b >= 2)
                        before.push_back(right == "true" ? up_to(i, b - 2)
                                                         : "(and " + up_to(i, b - 2) + " " + right + ")");
                    after.push_back(right == "true" ? "(not " + up_to(i, b - 1) + ")"
                                                    : "(and (not " + up_to(i, b - 1) + ") " + right + ")");
                }
            }
            if (before.empty() || after.empty())
                continue;
            out << "(define-fun " << crossing(n, b) << " () Bool (and " << disjunction(before) << " "
                << disjunction(after) << "))\n";
            crossings.push_back(crossing(n, b));
        }
        if (static_cast<long>(crossings.size()) > density) {
            out << "(assert ((_ at-most " << density << ")";
            for (const std::string& term : crossings)
                out << " " << term;
            out << "))\n";
        }
    }

    // placements whose routing failed, with their mirror images
    for (const Placement& placement : excluded) {
        if (placement.columns != columns || placement.column.size() != count)
            throw std::runtime_error(cell.name + ": excluded placement does not match the problem");
        for (bool mirror : {false, true}) {
            std::vector<std::string> terms;
            for (size_t i = 0; i < count; ++i) {
                int k = mirror ? columns - 1 - placement.column[i] : placement.column[i];
                bool flip = placement.flip[i] != mirror;
                terms.push_back(in_column(i, k));
                terms.push_back(flip ? device_flip(i) : "(not " + device_flip(i) + ")");
            }
            out << "(assert (not " << conjunction(terms) << "))\n";
        }
    }

    out << "(check-sat)\n(get-info :reason-unknown)\n";
    problem.text = out.str();
    return problem;
}

Placement read_placement(const Subckt& cell, int columns, const SolverAnswer& answer) {
    Placement placement;
    placement.columns = columns;
    for (size_t i = 0; i < cell.devices.size(); ++i) {
        int found = -1;
        for (int k = 0; k < columns; ++k) {
            const std::string& value = answer.model.at(in_column(i, k));
            if (value != "true" && value != "false")
                throw std::runtime_error(cell.name + ": placement model garbled for " + cell.devices[i].name);
            if (value == "true") {
                if (found >= 0)
                    throw std::runtime_error(cell.name + ": " + cell.devices[i].name + " placed in two columns");
                found = k;
            }
        }
        const std::string& flip = answer.model.at(device_flip(i));
        if (found < 0 || (flip != "true" && flip != "false"))
            throw std::runtime_error(cell.name + ": placement model out of range for " + cell.devices[i].name);
        placement.column.push_back(found);
        placement.flip.push_back(flip == "true");
    }
    return placement;
}

std::vector<int> channel_density(const Subckt& cell, const Placement& placement) {
    // span of each net in routing-column positions
    std::map<std::string, std::pair<int, int>> span;
    auto note = [&](const std::string& net, int position) {
        if (is_supply(net))
            return;
        auto [it, fresh] = span.emplace(net, std::make_pair(position, position));
        if (!fresh) {
            it->second.first = std::min(it->second.first, position);
            it->second.second = std::max(it->second.second, position);
        }
    };
    for (size_t i = 0; i < cell.devices.size(); ++i) {
        const Device& device = cell.devices[i];
        int k = placement.column.at(i);
        bool flip = placement.flip.at(i);
        note(flip ? device.drain : device.source, 2 * k);
        note(device.gate, 2 * k + 1);
        note(flip ? device.source : device.drain, 2 * k + 2);
    }
    std::vector<int> density;
    for (int b = 1; b < placement.columns; ++b) {
        int crossing = 0;
        for (const auto& [net, range] : span)
            if (range.first < 2 * b && range.second > 2 * b)
                ++crossing;
        density.push_back(crossing);
    }
    return density;
}

}  // namespace jutick
