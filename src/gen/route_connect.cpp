// ---------------------------------------------------------------------------
// route_connect.cpp : every used node reaches its net's root, no dangling ends
// ---------------------------------------------------------------------------
#include "route_builder.h"

namespace jutick {
namespace route_detail {

void write_connectivity(Builder& b) {
    const int columns = b.columns;
    std::map<std::pair<int, int>, std::vector<Link>> landing_links;
    for (const LandingChoice& choice : b.landings)
        landing_links[{choice.column, choice.track}].push_back({choice.symbol, ""});

    auto metal_links = [&](int j, int t) {
        std::vector<Link> links = landing_links[{j, t}];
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
    auto poly_links = [&](int j, int r) {
        std::vector<Link> links;
        if (j > 0)
            links.push_back({poly_across(j - 1, r), poly_rank(j - 1, r)});
        if (j + 1 < columns)
            links.push_back({poly_across(j, r), poly_rank(j + 1, r)});
        links.push_back({poly_up(j), poly_rank(j, 1 - r)});
        links.push_back({contact(j, r), metal_rank(j, contact_track(r))});
        return links;
    };

    // Nets on gates only (input pins) may end in a stub, which gives a small
    // piece of pad and landing its least area.
    std::vector<int> gate_only;
    for (int n = 0; n < static_cast<int>(b.nets.size()); ++n) {
        bool diffusion = n == b.vss || n == b.vdd;
        for (const Device& device : b.cell.devices)
            diffusion = diffusion || device.drain == b.nets[n] || device.source == b.nets[n];
        if (!diffusion)
            gate_only.push_back(n);
    }

    // A node that is not its net's root has a neighbour of lower rank, or a
    // rail; a landing hangs off the net and leads nowhere. A node that is
    // not forced has at least two connections, or one at a stub.
    auto reach = [&](const std::string& owner, const std::string& rank, const std::vector<Link>& links, bool root,
                     bool forced, bool metal) {
        if (!root) {
            std::string any = "(or";
            for (const Link& link : links) {
                if (link.rank.empty() && link.used.rfind("l_", 0) == 0)
                    continue;
                if (link.rank.empty())
                    any += " " + link.used;
                else
                    any += " (and " + link.used + " (< " + link.rank + " " + rank + "))";
            }
            b.assert_that("(=> " + used(owner) + " " + any + "))");
        }
        if (!forced) {
            std::string degree = "(+";
            for (const Link& link : links)
                degree += " (ite " + link.used + " 1 0)";
            degree += ")";
            std::string stub;
            if (metal && !gate_only.empty()) {
                stub = " (and (>= " + degree + " 1) (or";
                for (int n : gate_only)
                    stub += " (= " + owner + " " + std::to_string(n) + ")";
                stub += "))";
            }
            if (stub.empty())
                b.assert_that("(=> " + used(owner) + " (>= " + degree + " 2))");
            else
                b.assert_that("(=> " + used(owner) + " (or (>= " + degree + " 2)" + stub + "))");
        }
    };
    for (int j = 0; j < columns; ++j) {
        for (int t = 1; t <= 6; ++t)
            reach(metal_owner(j, t), metal_rank(j, t), metal_links(j, t), b.root_metal.count({j, t}) > 0,
                  b.forced_metal.count({j, t}) > 0, true);
        for (int r = 0; r < 2; ++r)
            reach(poly_owner(j, r), poly_rank(j, r), poly_links(j, r), b.root_poly.count({j, r}) > 0,
                  b.forced_poly.count({j, r}) > 0, false);
    }
}

}  // namespace route_detail
}  // namespace jutick
