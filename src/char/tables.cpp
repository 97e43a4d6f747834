// ---------------------------------------------------------------------------
// tables.cpp : measured values reduced to Liberty tables
// ---------------------------------------------------------------------------
#include "tables.h"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace jutick::character {

namespace {

Table blank(std::size_t slews, std::size_t loads, double fill) {
    return Table(slews, std::vector<double>(loads, fill));
}

std::string at_point(const CharConfig& config, std::size_t i, std::size_t j) {
    std::ostringstream out;
    out << "slew " << config.slew_ns[i] << " ns, load " << config.load_pf[j] << " pF";
    return out.str();
}

std::size_t state_index(const std::vector<std::string>& inputs, const Levels& levels) {
    std::size_t index = 0;
    for (const std::string& input : inputs)
        index = index * 2 + (levels.at(input) ? 1 : 0);
    return index;
}

}  // namespace

Table worst(const Table& a, const Table& b) {
    if (a.size() != b.size())
        throw CharError("tables of different sizes");
    Table out = a;
    for (std::size_t i = 0; i < a.size(); ++i) {
        if (a[i].size() != b[i].size())
            throw CharError("tables of different sizes");
        for (std::size_t j = 0; j < a[i].size(); ++j)
            out[i][j] = std::max(a[i][j], b[i][j]);
    }
    return out;
}

CellResult reduce(const CharConfig& config, const Corner& corner, const CellSetup& cell,
                  const std::map<std::string, double>& values) {
    auto value = [&](const std::string& key) {
        auto found = values.find(key);
        if (found == values.end())
            throw CharError("missing measurement " + key);
        return found->second;
    };
    const double vdd = corner.vdd;
    const std::size_t slews = config.slew_ns.size(), loads = config.load_pf.size();
    const std::string where = cell.spec.name + " at " + corner.name;

    CellResult result;
    result.cell = cell.spec.name;
    result.corner = corner.name;
    result.slew_ns = config.slew_ns;
    result.load_pf = config.load_pf;
    result.outputs = cell.spec.outputs;

    // leakage, W: Liberty's from every source, the power supply's for the energy
    const std::vector<Levels> states = all_states(cell.inputs);
    std::vector<double> leakage;
    for (std::size_t s = 0; s < states.size(); ++s) {
        const double watts = value(leakage_key(s));
        const double supply = value(supply_leakage_key(s));
        if (watts < 0 || supply < 0)
            throw CharError(where + ": negative leakage in state " + when_of(states[s], cell.inputs));
        leakage.push_back(supply);
        result.leakage.push_back({when_of(states[s], cell.inputs), watts * 1e12});
    }

    std::map<std::string, PinResult> pins;
    std::map<std::string, bool> pin_seen;
    for (std::size_t a = 0; a < cell.arcs.size(); ++a) {
        const Arc& arc = cell.arcs[a];
        ArcResult out;
        out.type = arc.type;
        out.input = arc.input;
        out.output = arc.output;
        out.sense = arc.sense;
        const double lowest = -1e300;
        out.cell_rise = out.rise_transition = out.cell_fall = out.fall_transition = blank(slews, loads, lowest);
        out.rise_energy = out.fall_energy = blank(slews, loads, lowest);
        PinResult& pin = pins[arc.input];
        pin.name = arc.input;

        for (std::size_t c = 0; c < arc.cases.size(); ++c) {
            const ArcCase& arc_case = arc.cases[c];
            Levels before = arc_case.side, after = arc_case.side;
            before[arc.input] = false;
            after[arc.input] = true;
            const double leak_low = leakage[state_index(cell.inputs, before)];
            const double leak_high = leakage[state_index(cell.inputs, after)];

            for (std::size_t i = 0; i < slews; ++i) {
                for (std::size_t j = 0; j < loads; ++j) {
                    const PointTiming t = point_timing(config.window, config.slew_ns[i], config.load_pf[j]);
                    const std::size_t point = i * loads + j;
                    auto get = [&](const char* name) { return value(point_key(a, c, point, name)); };

                    // settled at each window's end
                    const bool high_first = arc_case.output_high_after_rise;
                    const double end1 = get("v1"), end2 = get("v2");
                    const double want1 = high_first ? vdd : 0, want2 = high_first ? 0 : vdd;
                    const double tolerance = config.window.settle_tolerance * vdd;
                    for (auto [end, want] : {std::make_pair(end1, want1), std::make_pair(end2, want2)})
                        if (std::fabs(end - want) > tolerance)
                            throw CharError(where + ": " + arc.output + " has not settled at the window's end (" +
                                            std::to_string(end) + " V against " + std::to_string(want) + " V, " +
                                            at_point(config, i, j) + "); lengthen [window]");

                    // edges 1 and 2 as output rise and fall
                    const double d1 = get("d1") * 1e9, s1 = get("s1") * 1e9;
                    const double d2 = get("d2") * 1e9, s2 = get("s2") * 1e9;
                    if (!(s1 > 0) || !(s2 > 0))
                        throw CharError(where + ": output slew is not positive at " + at_point(config, i, j));

                    // internal energy: supply charge, less the load's where the supply charged it,
                    // less leakage before and after the input's midpoint
                    auto energy = [&](const char* supply, const char* load, bool output_rises,
                                      double leak_before, double leak_after) {
                        double joules = -get(supply) * vdd;
                        if (output_rises)
                            joules -= get(load) * vdd;
                        joules -= leak_before * t.ramp / 2 + leak_after * (t.window - t.ramp / 2);
                        return joules * 1e12;
                    };
                    const double e1 = energy("qs1", "ql1", high_first, leak_low, leak_high);
                    const double e2 = energy("qs2", "ql2", !high_first, leak_high, leak_low);

                    const double rise_delay = high_first ? d1 : d2, rise_slew = high_first ? s1 : s2;
                    const double fall_delay = high_first ? d2 : d1, fall_slew = high_first ? s2 : s1;
                    const double rise_energy = high_first ? e1 : e2, fall_energy = high_first ? e2 : e1;
                    out.cell_rise[i][j] = std::max(out.cell_rise[i][j], rise_delay);
                    out.rise_transition[i][j] = std::max(out.rise_transition[i][j], rise_slew);
                    out.cell_fall[i][j] = std::max(out.cell_fall[i][j], fall_delay);
                    out.fall_transition[i][j] = std::max(out.fall_transition[i][j], fall_slew);
                    out.rise_energy[i][j] = std::max(out.rise_energy[i][j], rise_energy);
                    out.fall_energy[i][j] = std::max(out.fall_energy[i][j], fall_energy);

                    // input charge over swing
                    const double rise_cap = -get("qi1") / vdd * 1e12;
                    const double fall_cap = get("qi2") / vdd * 1e12;
                    if (!(rise_cap > 0) || !(fall_cap > 0))
                        throw CharError(where + ": input " + arc.input + " took no charge at " +
                                        at_point(config, i, j));
                    if (!pin_seen[arc.input]) {
                        pin.rise_least = pin.rise_greatest = rise_cap;
                        pin.fall_least = pin.fall_greatest = fall_cap;
                        pin_seen[arc.input] = true;
                    }
                    pin.rise_least = std::min(pin.rise_least, rise_cap);
                    pin.rise_greatest = std::max(pin.rise_greatest, rise_cap);
                    pin.fall_least = std::min(pin.fall_least, fall_cap);
                    pin.fall_greatest = std::max(pin.fall_greatest, fall_cap);
                    if (std::make_pair(i, j) == config.capacitance_at) {
                        pin.rise = std::max(pin.rise, rise_cap);
                        pin.fall = std::max(pin.fall, fall_cap);
                    }
                    ++result.transients;
                }
            }
        }
        result.arcs.push_back(out);
    }

    for (const std::string& input : cell.inputs) {
        if (!pins.count(input))
            throw CharError(where + ": input " + input + " changes no output, so nothing measures its capacitance");
        result.inputs.push_back(pins.at(input));
    }
    return result;
}

// ---- JSON --------------------------------------------------------------------

nlohmann::json to_json(const CellResult& result) {
    nlohmann::json json;
    json["cell"] = result.cell;
    json["corner"] = result.corner;
    json["slew_ns"] = result.slew_ns;
    json["load_pf"] = result.load_pf;
    json["seconds"] = result.seconds;
    json["transients"] = result.transients;
    for (const PinResult& pin : result.inputs)
        json["inputs"].push_back({{"name", pin.name}, {"rise", pin.rise}, {"fall", pin.fall},
                                  {"rise_least", pin.rise_least}, {"rise_greatest", pin.rise_greatest},
                                  {"fall_least", pin.fall_least}, {"fall_greatest", pin.fall_greatest}});
    for (const OutputPin& pin : result.outputs)
        json["outputs"].push_back({{"name", pin.name}, {"function", pin.function}});
    for (const ArcResult& arc : result.arcs)
        json["arcs"].push_back({{"type", arc.type}, {"input", arc.input}, {"output", arc.output},
                                {"sense", arc.sense}, {"cell_rise", arc.cell_rise},
                                {"rise_transition", arc.rise_transition}, {"cell_fall", arc.cell_fall},
                                {"fall_transition", arc.fall_transition}, {"rise_energy", arc.rise_energy},
                                {"fall_energy", arc.fall_energy}});
    for (const LeakageResult& state : result.leakage)
        json["leakage"].push_back({{"when", state.when}, {"pw", state.pw}});
    return json;
}

CellResult from_json(const nlohmann::json& json, const std::string& where) {
    try {
        CellResult result;
        result.cell = json.at("cell").get<std::string>();
        result.corner = json.at("corner").get<std::string>();
        result.slew_ns = json.at("slew_ns").get<std::vector<double>>();
        result.load_pf = json.at("load_pf").get<std::vector<double>>();
        result.seconds = json.at("seconds").get<double>();
        result.transients = json.at("transients").get<std::size_t>();
        for (const auto& pin : json.at("inputs"))
            result.inputs.push_back({pin.at("name"), pin.at("rise"), pin.at("fall"), pin.at("rise_least"),
                                     pin.at("rise_greatest"), pin.at("fall_least"), pin.at("fall_greatest")});
        for (const auto& pin : json.at("outputs"))
            result.outputs.push_back({pin.at("name"), pin.at("function")});
        for (const auto& arc : json.at("arcs")) {
            ArcResult out;
            out.type = arc.at("type");
            out.input = arc.at("input");
            out.output = arc.at("output");
            out.sense = arc.at("sense");
            out.cell_rise = arc.at("cell_rise").get<Table>();
            out.rise_transition = arc.at("rise_transition").get<Table>();
            out.cell_fall = arc.at("cell_fall").get<Table>();
            out.fall_transition = arc.at("fall_transition").get<Table>();
            out.rise_energy = arc.at("rise_energy").get<Table>();
            out.fall_energy = arc.at("fall_energy").get<Table>();
            for (const Table* table : {&out.cell_rise, &out.rise_transition, &out.cell_fall,
                                       &out.fall_transition, &out.rise_energy, &out.fall_energy}) {
                if (table->size() != result.slew_ns.size())
                    throw CharError(where + ": a table of " + out.input + " to " + out.output + " has " +
                                    std::to_string(table->size()) + " rows for " +
                                    std::to_string(result.slew_ns.size()) + " slews");
                for (const auto& row : *table)
                    if (row.size() != result.load_pf.size())
                        throw CharError(where + ": a table row of " + out.input + " to " + out.output +
                                        " does not match the loads");
            }
            result.arcs.push_back(out);
        }
        for (const auto& state : json.at("leakage"))
            result.leakage.push_back({state.at("when"), state.at("pw")});
        return result;
    } catch (const nlohmann::json::exception& error) {
        throw CharError(where + ": garbled result: " + error.what());
    }
}

}  // namespace jutick::character
