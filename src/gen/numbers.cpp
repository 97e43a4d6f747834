// ---------------------------------------------------------------------------
// numbers.cpp : rule-file numbers of the stages, read once
// ---------------------------------------------------------------------------
#include "numbers.h"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <limits>
#include <optional>
#include <string>
#include <vector>

#include "rules.h"

namespace jutick {

namespace {

// um2 to nm2, rounded
Coord area_nm2(const Rules& rules, const std::string& key) { return std::llround(rules.um(key) * 1e6); }

int count(const Rules& rules, const std::string& key) {
    const long value = rules.integer(key);
    if (value < 0 || value > std::numeric_limits<int>::max())
        throw RuleError(rules.path() + ": " + key + " = " + std::to_string(value) + " is out of range");
    return static_cast<int>(value);
}

std::vector<long> seed_list(const Rules& rules) {
    const std::string key = "solver.seeds";
    auto fail = [&](const std::string& what) { return RuleError(rules.path() + ": " + key + " " + what); };
    const std::vector<long> seeds = rules.integers(key);
    if (seeds.empty())
        throw fail("is an empty list");
    for (size_t i = 0; i < seeds.size(); ++i) {
        if (seeds[i] < 0 || seeds[i] > static_cast<long>(std::numeric_limits<std::uint32_t>::max()))
            throw fail("holds " + std::to_string(seeds[i]) + ", out of range");
        if (std::find(seeds.begin(), seeds.begin() + i, seeds[i]) != seeds.begin() + i)
            throw fail("holds " + std::to_string(seeds[i]) + " twice");
    }
    return seeds;
}

}  // namespace

RuleNumbers RuleNumbers::read(const Rules& rules) {
    RuleNumbers n;
    n.grid = rules.nm("units.grid_um");

    n.site.width = rules.nm("site.width");
    n.site.height = rules.nm("site.height");

    n.metal1.width = rules.nm("M1.a");
    n.metal1.space = rules.nm("M1.b");
    n.metal1.end_cap = rules.nm("M1.c1");
    n.metal1.least_area = area_nm2(rules, "M1.d");
    n.metal1.wide_space = rules.nm("M1.e");
    n.metal1.wide_width = rules.nm("M1.e_width");
    n.metal1.wide_run = rules.nm("M1.e_run");

    n.metal2.least_width = rules.nm("M2.a");
    n.metal2.width = rules.nm("routes.metal2_width");
    n.metal2.space = rules.nm("M2.b");
    n.metal2.end_cap = rules.nm("routes.metal2_end_cap");
    n.metal2.via_end_cap = rules.nm("M2.c1");
    n.metal2.least_area = area_nm2(rules, "M2.d");
    n.metal2.edge_keepout = rules.nm("routes.metal2_edge_keepout");
    n.via1.size = rules.nm("V1.a");
    n.via1.space = rules.nm("V1.b");

    n.poly.width = rules.nm("Gat.a");
    n.poly.space = rules.nm("Gat.b");
    n.poly.to_activ = rules.nm("Gat.d");
    n.poly.least_area = area_nm2(rules, "Gat.e");
    n.activ.least_area = area_nm2(rules, "Act.d");

    n.contact.size = rules.nm("Cnt.a");
    n.contact.space = rules.nm("Cnt.b");
    n.contact.activ_enclosure = rules.nm("Cnt.c");
    n.contact.poly_to_activ = rules.nm("Cnt.e");
    n.contact.activ_to_poly = rules.nm("Cnt.f");
    n.contact.psd_space = rules.nm("Cnt.g1");

    n.layout.rail_width = rules.nm("template.rail_width");
    n.layout.well_edge = rules.nm("template.well_edge");
    n.layout.nwell_overhang = rules.nm("template.nwell_overhang");
    n.layout.gate_pad = rules.nm("template.gate_pad");
    n.layout.pin_track_first = count(rules, "template.pin_track_first");
    n.layout.pin_track_last = count(rules, "template.pin_track_last");

    n.pitch.contact_pad_long = rules.nm("pitch.contact_pad_long");
    n.pitch.landing_long = rules.nm("pitch.landing_long");
    n.pitch.landing_short = rules.nm("pitch.landing_short");

    n.routes.gate_contact_shift = rules.nm("routes.gate_contact_shift");

    n.taps.sites = count(rules, "taps.sites");
    n.taps.window_side = rules.nm("taps.window_side");
    n.taps.window_top = rules.nm("taps.window_top");
    n.taps.substrate_inset = rules.nm("taps.substrate_inset");
    n.taps.substrate_top = rules.nm("taps.substrate_top");
    n.taps.nwell_tie_bottom = rules.nm("taps.nwell_tie_bottom");
    n.taps.nwell_tie_top = rules.nm("taps.nwell_tie_top");
    n.taps.substrate_tie_bottom = rules.nm("taps.substrate_tie_bottom");
    n.taps.substrate_tie_top = rules.nm("taps.substrate_tie_top");
    n.taps.tie_width = rules.nm("taps.tie_width");
    n.taps.tie_left = rules.nm("taps.tie_left");

    n.solver.rlimit = rules.integer("solver.rlimit");
    n.solver.search_rlimit = rules.integer("solver.search_rlimit");
    n.solver.seeds = seed_list(rules);
    n.solver.widths_tried = count(rules, "solver.widths_tried");
    n.solver.placements_tried = count(rules, "solver.placements_tried");
    n.solver.channel_density = count(rules, "solver.channel_density");
    return n;
}

}  // namespace jutick
