// ---------------------------------------------------------------------------
// deck.cpp : ngspice decks of one cell at one corner
// ---------------------------------------------------------------------------
#include "deck.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>

namespace jutick::character {

const std::vector<std::string> point_names = {"d1", "s1", "v1", "qs1", "ql1", "qi1",
                                              "d2", "s2", "v2", "qs2", "ql2", "qi2"};

namespace {

std::string lower(std::string text) {
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string number(double value) {
    std::ostringstream out;
    out.precision(10);
    out << value;
    return out.str();
}

}  // namespace

std::vector<std::string> read_ports(const std::string& netlist, const std::string& cell) {
    std::ifstream in(netlist);
    if (!in)
        throw CharError("no netlist " + netlist + " for " + cell + " (signoff extract writes it)");

    // joined lines, continuations folded in
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(in, line)) {
        if (!line.empty() && line[0] == '+' && !lines.empty())
            lines.back() += " " + line.substr(1);
        else
            lines.push_back(line);
    }

    for (const std::string& joined : lines) {
        std::istringstream words(joined);
        std::string word, name;
        words >> word >> name;
        if (lower(word) != ".subckt" || lower(name) != lower(cell))
            continue;
        std::vector<std::string> ports;
        while (words >> word && word.find('=') == std::string::npos)
            ports.push_back(word);
        if (ports.empty())
            throw CharError(netlist + ": subcircuit " + cell + " has no ports");
        return ports;
    }
    throw CharError(netlist + ": no subcircuit " + cell);
}

CellSetup CellSetup::read(const CharConfig& config, const std::string& name, const std::string& netlist) {
    CellSetup cell;
    cell.spec = config.cell(name);
    if (!cell.spec.physical.empty())
        throw CharError(name + " is a physical cell and has nothing to simulate");
    cell.netlist = std::filesystem::absolute(netlist).lexically_normal().string();
    cell.ports = read_ports(netlist, name);

    auto has_port = [&](const std::string& pin) {
        return std::find(cell.ports.begin(), cell.ports.end(), pin) != cell.ports.end();
    };
    for (const std::string& supply : {config.power, config.ground})
        if (!has_port(supply))
            throw CharError(netlist + ": " + name + " has no supply port " + supply);
    for (const OutputPin& output : cell.spec.outputs) {
        if (!has_port(output.name))
            throw CharError(netlist + ": " + name + " has no port " + output.name);
        cell.functions.emplace_back(output.name, Function::parse(output.function));
    }
    for (const std::string& port : cell.ports) {
        bool output = std::any_of(cell.spec.outputs.begin(), cell.spec.outputs.end(),
                                  [&](const OutputPin& pin) { return pin.name == port; });
        if (!output && port != config.power && port != config.ground)
            cell.inputs.push_back(port);
    }
    cell.arcs = combinational_arcs(cell.inputs, cell.functions);
    if (cell.arcs.empty())
        throw CharError(name + ": no input changes any output");
    return cell;
}

PointTiming point_timing(const Window& window, double slew_ns, double load_pf) {
    PointTiming timing;
    timing.start = window.start_ns * 1e-9;
    timing.ramp = slew_ns / 0.6 * 1e-9;
    timing.window = timing.ramp + (window.settle_ns + window.settle_ns_per_pf * load_pf) * 1e-9;
    // a small load gives a fast output edge even from a slow input
    const double step = std::min(timing.ramp / window.step_fraction,
                                 (window.step_min_ps + window.step_ps_per_pf * load_pf) * 1e-12);
    timing.step = std::clamp(step, window.step_min_ps * 1e-12, window.step_max_ps * 1e-12);
    timing.stop = timing.start + 2 * timing.window + 10 * timing.step;
    return timing;
}

std::string point_key(std::size_t arc, std::size_t arc_case, std::size_t point, const std::string& name) {
    return "a" + std::to_string(arc) + "." + std::to_string(arc_case) + "." + std::to_string(point) + "." + name;
}

std::string leakage_key(std::size_t state) {
    return "leak." + std::to_string(state);
}

std::string supply_leakage_key(std::size_t state) {
    return "supply." + std::to_string(state);
}

std::string spice_init(const CharConfig& config) {
    std::string text = "set num_threads=1\nset ng_nomodcheck\n";
    for (const std::string& osdi : config.osdi)
        text += "osdi " + expand(osdi) + "\n";
    return text;
}

Deck combinational_deck(const CharConfig& config, const Corner& corner, const CellSetup& cell) {
    Deck deck;
    const double vdd = corner.vdd;
    std::ostringstream out;

    // circuit
    out << "* jutick-char " << cell.spec.name << " at " << corner.name << "\n"
        << ".lib " << expand(config.models) << " " << config.section_of(corner) << "\n"
        << ".temp " << number(corner.temp) << "\n"
        << ".options reltol=" << number(config.reltol) << "\n"
        << ".include " << cell.netlist << "\n\n";

    PointTiming first = point_timing(config.window, config.slew_ns[0], config.load_pf[0]);
    out << ".param ramp=" << number(first.ramp) << " window=" << number(first.window) << "\n";
    for (const std::string& input : cell.inputs)
        out << ".param lo_" << input << "=0 hi_" << input << "=0\n";
    for (const auto& [output, function] : cell.functions)
        out << ".param cl_" << output << "=" << number(config.load_pf[0] * 1e-12) << "\n";

    out << "xdut";
    for (const std::string& port : cell.ports)
        out << " " << port;
    out << " " << cell.spec.name << "\n";
    out << "vsupply_" << config.power << " " << config.power << " 0 " << number(vdd) << "\n"
        << "vsupply_" << config.ground << " " << config.ground << " 0 0\n";
    const std::string t1 = number(first.start);
    for (const std::string& input : cell.inputs)
        out << "vin_" << input << " " << input << " 0 pwl(0 {lo_" << input << "} " << t1 << " {lo_" << input
            << "} {" << t1 << "+ramp} {hi_" << input << "} {" << t1 << "+window} {hi_" << input << "} {" << t1
            << "+window+ramp} {lo_" << input << "})\n";
    for (const auto& [output, function] : cell.functions)
        out << "vload_" << output << " " << output << " " << output << "_load 0\n"
            << "cload_" << output << " " << output << "_load 0 {cl_" << output << "}\n";

    out << "\n.control\nset noaskquit\n";
    const std::string power_branch = lower("vsupply_" + config.power) + "#branch";

    // leakage in each input state: from every source, and from the power supply alone
    const std::vector<Levels> states = all_states(cell.inputs);
    for (std::size_t s = 0; s < states.size(); ++s) {
        for (const std::string& input : cell.inputs) {
            const std::string level = states[s].at(input) ? number(vdd) : "0";
            out << "alterparam lo_" << input << "=" << level << "\nalterparam hi_" << input << "=" << level << "\n";
        }
        out << "reset\nop\nlet supply = -" << power_branch << " * " << number(vdd) << "\nlet leak = supply";
        for (const std::string& input : cell.inputs)
            if (states[s].at(input))
                out << " - " << lower("vin_" + input) << "#branch * " << number(vdd);
        out << "\necho \"jc " << leakage_key(s) << " $&leak\"\necho \"jc " << supply_leakage_key(s)
            << " $&supply\"\ndestroy all\n";
        deck.keys.push_back(leakage_key(s));
        deck.keys.push_back(supply_leakage_key(s));
    }

    // each arc, side state and grid point
    const std::string half = number(0.5 * vdd), low = number(0.2 * vdd), high = number(0.8 * vdd);
    const std::size_t loads = config.load_pf.size();
    for (std::size_t a = 0; a < cell.arcs.size(); ++a) {
        const Arc& arc = cell.arcs[a];
        for (std::size_t c = 0; c < arc.cases.size(); ++c) {
            const ArcCase& arc_case = arc.cases[c];
            for (const std::string& input : cell.inputs) {
                std::string lo = "0", hi = number(vdd);
                if (input != arc.input)
                    lo = hi = arc_case.side.at(input) ? number(vdd) : "0";
                out << "alterparam lo_" << input << "=" << lo << "\nalterparam hi_" << input << "=" << hi << "\n";
            }
            for (std::size_t i = 0; i < config.slew_ns.size(); ++i) {
                for (std::size_t j = 0; j < loads; ++j) {
                    const PointTiming t = point_timing(config.window, config.slew_ns[i], config.load_pf[j]);
                    const std::size_t point = i * loads + j;
                    const std::string in = "v(" + lower(arc.input) + ")";
                    const std::string y = "v(" + lower(arc.output) + ")";
                    const std::string second = number(t.start + t.window);
                    const char* out1 = arc_case.output_high_after_rise ? "rise" : "fall";
                    const char* out2 = arc_case.output_high_after_rise ? "fall" : "rise";
                    auto slew_terms = [&](const char* edge, const std::string& td) {
                        return std::string(edge) == "rise"
                                   ? "val=" + low + td + " rise=1 targ " + y + " val=" + high + td + " rise=1"
                                   : "val=" + high + td + " fall=1 targ " + y + " val=" + low + td + " fall=1";
                    };

                    out << "alterparam ramp=" << number(t.ramp) << "\nalterparam window=" << number(t.window) << "\n";
                    for (const auto& [output, function] : cell.functions)
                        out << "alterparam cl_" << output << "="
                            << number((output == arc.output ? config.load_pf[j] : config.load_pf[0]) * 1e-12) << "\n";
                    out << "reset\ntran " << number(t.step) << " " << number(t.stop) << "\n";

                    const std::string from1 = " from=" + number(t.start) + " to=" + second;
                    const std::string end = number(t.start + 2 * t.window);
                    const std::string from2 = " from=" + second + " to=" + end;
                    const std::string supply = "i(" + lower("vsupply_" + config.power) + ")";
                    const std::string load = "i(" + lower("vload_" + arc.output) + ")";
                    const std::string source = "i(" + lower("vin_" + arc.input) + ")";
                    out << "meas tran d1 trig " << in << " val=" << half << " rise=1 targ " << y << " val=" << half
                        << " " << out1 << "=1\n"
                        << "meas tran s1 trig " << y << " " << slew_terms(out1, "") << "\n"
                        << "meas tran v1 find " << y << " at=" << second << "\n"
                        << "meas tran qs1 integ " << supply << from1 << "\n"
                        << "meas tran ql1 integ " << load << from1 << "\n"
                        << "meas tran qi1 integ " << source << from1 << "\n"
                        << "meas tran d2 trig " << in << " val=" << half << " td=" << second << " fall=1 targ " << y
                        << " val=" << half << " td=" << second << " " << out2 << "=1\n"
                        << "meas tran s2 trig " << y << " " << slew_terms(out2, " td=" + second) << "\n"
                        << "meas tran v2 find " << y << " at=" << end << "\n"
                        << "meas tran qs2 integ " << supply << from2 << "\n"
                        << "meas tran ql2 integ " << load << from2 << "\n"
                        << "meas tran qi2 integ " << source << from2 << "\n";
                    for (const std::string& name : point_names) {
                        const std::string key = point_key(a, c, point, name);
                        out << "echo \"jc " << key << " $&" << name << "\"\n";
                        deck.keys.push_back(key);
                    }
                    out << "destroy all\n";
                }
            }
        }
    }
    out << "quit\n.endc\n.end\n";
    deck.text = out.str();
    return deck;
}

}  // namespace jutick::character
