// ---------------------------------------------------------------------------
// route_area.cpp : least-area clauses of small Metal1 pieces
// ---------------------------------------------------------------------------
#include <algorithm>
#include <stdexcept>

#include "check.h"
#include "place.h"
#include "route_builder.h"
#include "rules.h"

namespace jutick {
namespace route_detail {

namespace {

// A shape that may join a node's piece: a gate-contact pad, a landing or the
// metal of a diffusion's contact option ("true" where it is the only one).
struct Attachment {
    std::string symbol;   // "true" for a strap
    std::vector<Rect> rects;
    bool landing = false;
};

}  // namespace

// Pieces with an up edge, or three nodes in a row, are large enough by the
// check below; the rest are one node or two joined across, with their pads,
// landings and straps. Each such piece below M1.d is forbidden. Bridges are
// left out, so the bound errs on the large side.
void write_least_area(Builder& b) {
    const Coord least = b.numbers.metal1.least_area;
    const int columns = b.columns;

    for (int j = 0; j < columns; ++j) {
        for (int t = 1; t < 6; ++t)
            if (union_area({b.up_rect(j, t)}) < least)
                throw std::runtime_error(b.cell.name + ": a Metal1 step between tracks is below M1.d");
        if (j + 2 < columns && union_area({b.across_rect(j, 1), b.across_rect(j + 1, 1)}) < least)
            throw std::runtime_error(b.cell.name + ": three Metal1 nodes in a row are below M1.d");
    }

    auto incident = [&](int j, int t, std::vector<std::string>& edges, int skip_across) {
        if (j > 0 && j - 1 != skip_across)
            edges.push_back(metal_across(j - 1, t));
        if (j + 1 < columns && j != skip_across)
            edges.push_back(metal_across(j, t));
        edges.push_back(metal_up(j, t - 1));
        edges.push_back(metal_up(j, t));
        return !b.forced(metal_up(j, t - 1)) && !b.forced(metal_up(j, t));
    };
    auto attachments = [&](int j, int t) {
        std::vector<Attachment> list;
        // gate contacts of this column and the shifted ones of the gate columns beside it
        for (int r = 0; r < 2; ++r) {
            if (contact_track(r) != t)
                continue;
            for (int from = std::max(0, j - 1); from <= std::min(columns - 1, j + 1); ++from)
                for (const GateContact& offered : gate_contacts(from, r)) {
                    GateContactShapes shapes = gate_contact_shapes(b.frame, b.rules, offered);
                    if (shapes.metal_column == j)
                        list.push_back({Builder::contact_symbol(offered), shapes.metal, false});
                }
        }
        for (const LandingChoice& choice : b.landings)
            if (choice.column == j && choice.track == t)
                list.push_back({choice.symbol, choice.drawn, true});
        for (const LandingChoice& choice : b.vias)
            if (choice.column == j && choice.track == t)
                list.push_back({choice.symbol, choice.drawn, false});
        for (const DiffusionChoice& choice : b.diffusion) {
            const ContactOption& option = b.option_of(choice);
            if (2 * choice.column != j || std::find(option.tracks.begin(), option.tracks.end(), t) == option.tracks.end())
                continue;
            std::vector<Rect> rects;
            for (const Rect& r : option.metal)
                rects.push_back({b.frame.x[j] + r.x0, r.y0, b.frame.x[j] + r.x1, r.y1});
            list.push_back({choice.symbol, rects, false});
        }
        return list;
    };

    // every subset of pads with at most one landing; straps always
    auto forbid_small = [&](const std::vector<Rect>& base, const std::vector<std::string>& config,
                            const std::vector<Attachment>& list) {
        std::vector<size_t> optional;
        std::vector<Rect> fixed = base;
        for (size_t i = 0; i < list.size(); ++i) {
            if (list[i].symbol == "true")
                fixed.insert(fixed.end(), list[i].rects.begin(), list[i].rects.end());
            else
                optional.push_back(i);
        }
        const size_t subsets = size_t{1} << optional.size();
        for (size_t mask = 0; mask < subsets; ++mask) {
            int landings = 0;
            std::vector<Rect> rects = fixed;
            std::vector<std::string> terms = config;
            for (size_t bit = 0; bit < optional.size(); ++bit) {
                const Attachment& item = list[optional[bit]];
                bool on = mask >> bit & 1;
                landings += on && item.landing;
                if (on)
                    rects.insert(rects.end(), item.rects.begin(), item.rects.end());
                terms.push_back(on ? item.symbol : "(not " + item.symbol + ")");
            }
            if (landings > 1 || union_area(rects) >= least)
                continue;
            b.assert_that("(not " + conjunction(terms) + ")");
        }
    };

    for (int j = 0; j < columns; ++j) {
        for (int t = 1; t <= 6; ++t) {
            // a node alone
            std::vector<std::string> edges;
            if (incident(j, t, edges, -1)) {
                std::vector<std::string> config{used(metal_owner(j, t))};
                for (const std::string& edge : edges)
                    config.push_back("(not " + edge + ")");
                forbid_small({b.node_rect(j, t)}, config, attachments(j, t));
            }

            // two nodes joined across
            if (j + 1 >= columns)
                continue;
            std::vector<std::string> left, right;
            if (!incident(j, t, left, j) || !incident(j + 1, t, right, j))
                continue;
            std::vector<std::string> config{metal_across(j, t)};
            for (const std::string& edge : left)
                config.push_back("(not " + edge + ")");
            for (const std::string& edge : right)
                config.push_back("(not " + edge + ")");
            std::vector<Attachment> list = attachments(j, t);
            for (const Attachment& item : attachments(j + 1, t))
                list.push_back(item);
            forbid_small({b.across_rect(j, t)}, config, list);
        }
    }
}

}  // namespace route_detail
}  // namespace jutick
