// ---------------------------------------------------------------------------
// route_straps.cpp : vertical Metal2 straps and their Via1
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cstdlib>

#include "route_builder.h"
#include "rules.h"

namespace jutick {

namespace {

// half height of a strap's Metal2 beyond the centre of its end Via1
Coord strap_end(const RuleNumbers& n) { return n.via1.size / 2 + n.metal2.end_cap; }

}  // namespace

bool strap_track(const Frame& frame, const Rules& rules, int t) {
    const RuleNumbers& n = rules.numbers();
    if (t < 1 || t > 6)
        return false;
    const Coord y = frame.track_y.at(t);
    return y - strap_end(n) >= n.metal2.edge_keepout && y + strap_end(n) <= frame.height - n.metal2.edge_keepout;
}

Rect strap_rect(const Frame& frame, const Rules& rules, int landing, int first, int last) {
    const RuleNumbers& n = rules.numbers();
    const Coord x = frame.landing_x.at(landing);
    const Coord half = n.metal2.width / 2;
    return {x - half, frame.track_y.at(first) - strap_end(n), x + half, frame.track_y.at(last) + strap_end(n)};
}

Rect via_rect(const Frame& frame, const Rules& rules, int landing, int track) {
    const Coord half = rules.numbers().via1.size / 2;
    const Coord x = frame.landing_x.at(landing), y = frame.track_y.at(track);
    return {x - half, y - half, x + half, y + half};
}

Rect landing_metal2_rect(const Frame& frame, const Rules& rules, int landing, int track) {
    const RuleNumbers& n = rules.numbers();
    const Coord half_width = n.metal2.least_width / 2;
    const Coord half_height = n.via1.size / 2 + n.metal2.via_end_cap;
    const Coord x = frame.landing_x.at(landing), y = frame.track_y.at(track);
    return {x - half_width, y - half_height, x + half_width, y + half_height};
}

std::vector<Strap> straps(const Routing& routing) {
    std::vector<std::pair<int, int>> steps = routing.metal2_up;
    std::sort(steps.begin(), steps.end());
    std::vector<Strap> runs;
    for (auto [m, t] : steps) {
        if (!runs.empty() && runs.back().landing == m && runs.back().last == t) {
            runs.back().last = t + 1;
            continue;
        }
        runs.push_back({m, t, t + 1, routing.metal2.at({m, t})});
    }
    return runs;
}

namespace route_detail {

// Metal2 nodes on the tracks a strap may reach, a step between each two
// of them, and Via1 from each node to the Metal1 nodes whose column its
// pad reaches. A strap carries no port's net, because its Via1 pad would
// then be a landing of that pin under the strap's obstruction.
void write_straps(Builder& b) {
    if (b.metal2_tracks == 0)
        return;
    const int net_count = static_cast<int>(b.nets.size());
    auto open = [&](int t) { return strap_track(b.frame, b.rules, t); };

    for (int m = 0; m < b.metal2_tracks; ++m)
        for (int t = 1; t <= 6; ++t) {
            if (!open(t))
                continue;
            const std::string owner = metal2_owner(m, t);
            b.nodes[b.metal2_node(m, t)] = {owner, metal2_rank(m, t), false};
            b.declare(owner, "Int");
            std::string range = "(and (<= -1 " + owner + ") (< " + owner + " " + std::to_string(net_count) + ")";
            for (int k = 0; k < net_count; ++k)
                if (std::find(b.cell.ports.begin(), b.cell.ports.end(), b.nets[k]) != b.cell.ports.end())
                    range += " (not (= " + owner + " " + std::to_string(k) + "))";
            b.assert_that(range + ")");
        }

    for (int m = 0; m < b.metal2_tracks; ++m) {
        for (int t = 1; t <= 6; ++t) {
            if (!open(t))
                continue;
            if (t < 6 && open(t + 1))
                b.edge(metal2_up(m, t), b.metal2_node(m, t), b.metal2_node(m, t + 1));

            std::vector<std::string> here;
            for (int j = 0; j < b.columns; ++j) {
                if (!b.reaches(m, j))
                    continue;
                const std::string symbol = via(m, t, j);
                b.edge(symbol, b.metal2_node(m, t), b.metal_node(j, t));
                here.push_back(symbol);
                b.vias.push_back(b.landing_choice(symbol, -1, m, t, j));
            }
            // one Via1 a crossing: two would join two columns through the pad alone
            if (here.size() > 1)
                b.assert_at_most_one(here);
        }
    }

    // a strap runs on Metal2 beyond each of its Via1
    for (int m = 0; m < b.metal2_tracks; ++m)
        for (int t = 1; t <= 6; ++t) {
            if (!open(t))
                continue;
            std::vector<std::string> steps;
            if (open(t - 1))
                steps.push_back(metal2_up(m, t - 1));
            if (t < 6 && open(t + 1))
                steps.push_back(metal2_up(m, t));
            b.assert_that("(=> " + used(metal2_owner(m, t)) + " " + disjunction(steps) + ")");
        }
}

}  // namespace route_detail
}  // namespace jutick
