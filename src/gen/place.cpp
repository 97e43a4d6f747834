// ---------------------------------------------------------------------------
// place.cpp : placement problem of transistors into gate columns
// ---------------------------------------------------------------------------
#include "place.h"

#include <algorithm>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include "rules.h"
#include "solver.h"

namespace jutick {

namespace {

std::string device_column(size_t index) { return "col_" + std::to_string(index); }
std::string device_flip(size_t index) { return "flip_" + std::to_string(index); }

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

int diffusion_bound(const Subckt& cell) {
    std::vector<const Device*> nmos, pmos;
    for (const Device& device : cell.devices)
        (device.pmos ? pmos : nmos).push_back(&device);
    int n_width = static_cast<int>(nmos.size()) + row_breaks(nmos);
    int p_width = static_cast<int>(pmos.size()) + row_breaks(pmos);
    return std::max(n_width, p_width);
}

std::string problem_header(const Rules& rules, const std::string& title) {
    std::ostringstream out;
    long seed = rules.integer("solver.seed");
    out << "; " << title << "\n"
        << "(set-option :rlimit " << rules.integer("solver.rlimit") << ")\n"
        << "(set-option :smt.random_seed " << seed << ")\n"
        << "(set-option :sat.random_seed " << seed << ")\n"
        << "(set-logic QF_LIA)\n";
    return out.str();
}

Problem placement_problem(const Subckt& cell, int columns, const Rules& rules) {
    Problem problem;
    std::ostringstream out;
    out << problem_header(rules, "placement of " + cell.name + " in " + std::to_string(columns) + " columns");

    const auto& devices = cell.devices;

    // columns and orientations
    for (size_t i = 0; i < devices.size(); ++i) {
        out << "(declare-const " << device_column(i) << " Int)\n"
            << "(declare-const " << device_flip(i) << " Bool)\n"
            << "(assert (and (<= 0 " << device_column(i) << ") (< " << device_column(i) << " "
            << columns << ")))\n";
        problem.symbols.push_back(device_column(i));
        problem.symbols.push_back(device_flip(i));
    }

    for (size_t i = 0; i < devices.size(); ++i) {
        for (size_t j = i + 1; j < devices.size(); ++j) {
            const Device& a = devices[i];
            const Device& b = devices[j];

            // one device for each row and column; a shared column shares its gate
            if (a.pmos == b.pmos || a.gate != b.gate)
                out << "(assert (distinct " << device_column(i) << " " << device_column(j) << "))\n";
        }
    }

    // neighbours in a row share their touching diffusion
    for (size_t i = 0; i < devices.size(); ++i) {
        for (size_t j = 0; j < devices.size(); ++j) {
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
            out << "(assert (=> (= " << device_column(j) << " (+ " << device_column(i) << " 1)) ";
            if (allowed.empty())
                out << "false";
            else
                out << "(or";
            for (const std::string& term : allowed)
                out << " " << term;
            if (!allowed.empty())
                out << ")";
            out << "))\n";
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
        const std::string& column = answer.model.at(device_column(i));
        const std::string& flip = answer.model.at(device_flip(i));
        int value = std::stoi(column);
        if (value < 0 || value >= columns || (flip != "true" && flip != "false"))
            throw std::runtime_error(cell.name + ": placement model out of range for " + cell.devices[i].name);
        placement.column.push_back(value);
        placement.flip.push_back(flip == "true");
    }
    return placement;
}

}  // namespace jutick
