// ---------------------------------------------------------------------------
// config.cpp : reader of the characterisation setup
// ---------------------------------------------------------------------------
#include "config.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <set>

#include <toml++/toml.hpp>

namespace jutick::character {

namespace {

[[noreturn]] void fail(const std::string& path, const std::string& message) {
    throw CharError(path + ": " + message);
}

double number(const std::string& path, const toml::node* node, const std::string& key) {
    if (!node)
        fail(path, "missing key " + key);
    if (auto value = node->value<double>())
        return *value;
    fail(path, "key " + key + " is not a number");
}

std::string text(const std::string& path, const toml::node* node, const std::string& key) {
    if (!node)
        fail(path, "missing key " + key);
    if (auto value = node->value<std::string>())
        return *value;
    fail(path, "key " + key + " is not a string");
}

std::string text_or(const std::string& path, const toml::node* node, const std::string& key,
                    const std::string& fallback) {
    return node ? text(path, node, key) : fallback;
}

std::vector<double> numbers(const std::string& path, const toml::node* node, const std::string& key) {
    const toml::array* array = node ? node->as_array() : nullptr;
    if (!array)
        fail(path, "key " + key + " is missing or not an array");
    std::vector<double> values;
    for (std::size_t i = 0; i < array->size(); ++i)
        values.push_back(number(path, array->get(i), key + "[" + std::to_string(i) + "]"));
    return values;
}

// an index grid: positive and strictly rising
std::vector<double> grid(const std::string& path, const toml::node* node, const std::string& key) {
    std::vector<double> values = numbers(path, node, key);
    if (values.size() < 2)
        fail(path, key + " needs at least two points");
    for (std::size_t i = 0; i < values.size(); ++i) {
        if (!(values[i] > 0) || !std::isfinite(values[i]))
            fail(path, key + "[" + std::to_string(i) + "] is not a positive number");
        if (i && !(values[i] > values[i - 1]))
            fail(path, key + " does not rise at [" + std::to_string(i) + "]");
    }
    return values;
}

std::pair<std::size_t, std::size_t> index_pair(const std::string& path, const toml::node* node,
                                               const std::string& key, std::size_t slews, std::size_t loads) {
    std::vector<double> values = numbers(path, node, key);
    if (values.size() != 2)
        fail(path, key + " takes a slew index and a load index");
    for (double value : values)
        if (value < 0 || value != std::floor(value))
            fail(path, key + " holds an index that is not a whole number");
    auto pair = std::make_pair(static_cast<std::size_t>(values[0]), static_cast<std::size_t>(values[1]));
    if (pair.first >= slews || pair.second >= loads)
        fail(path, key + " lies outside the grid");
    return pair;
}

}  // namespace

std::string expand(const std::string& text) {
    std::string out;
    for (std::size_t i = 0; i < text.size(); ++i) {
        if (text[i] != '$') {
            out += text[i];
            continue;
        }
        std::size_t begin = i + 1, end;
        if (begin < text.size() && text[begin] == '{') {
            end = text.find('}', begin);
            if (end == std::string::npos)
                throw CharError("unclosed ${ in '" + text + "'");
            ++begin;
        } else {
            end = begin;
            while (end < text.size() && (std::isalnum(static_cast<unsigned char>(text[end])) || text[end] == '_'))
                ++end;
        }
        const std::string name = text.substr(begin, end - begin);
        const char* value = std::getenv(name.c_str());
        if (name.empty() || !value)
            throw CharError("environment variable " + (name.empty() ? std::string("''") : name) +
                            " is not set, in '" + text + "'");
        out += value;
        i = text[end] == '}' ? end : end - 1;
    }
    return out;
}

std::string fill(const std::string& pattern, const std::string& key, const std::string& value) {
    std::string out = pattern;
    const std::string token = "{" + key + "}";
    for (std::size_t at = out.find(token); at != std::string::npos; at = out.find(token, at + value.size()))
        out.replace(at, token.size(), value);
    return out;
}

CharConfig CharConfig::load(const std::string& path) {
    toml::table root;
    try {
        root = toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        fail(path, std::string("not readable as TOML: ") + std::string(error.description()));
    }

    CharConfig config;
    config.path = path;
    config.library = text(path, root.get("library"), "library");
    config.netlist = text(path, root.get("netlist"), "netlist");
    config.lef = text(path, root.get("lef"), "lef");

    // simulator
    const toml::table* spice = root["spice"].as_table();
    if (!spice)
        fail(path, "missing table [spice]");
    config.models = text(path, spice->get("models"), "spice.models");
    config.section = text(path, spice->get("section"), "spice.section");
    if (const toml::array* osdi = (*spice)["osdi"].as_array()) {
        for (std::size_t i = 0; i < osdi->size(); ++i)
            config.osdi.push_back(text(path, osdi->get(i), "spice.osdi"));
    } else {
        fail(path, "spice.osdi is missing or not an array");
    }
    config.reltol = number(path, spice->get("reltol"), "spice.reltol");
    config.power = text_or(path, spice->get("power"), "spice.power", "VDD");
    config.ground = text_or(path, spice->get("ground"), "spice.ground", "VSS");

    // corners
    const toml::array* corners = root["corner"].as_array();
    if (!corners || corners->empty())
        fail(path, "no [[corner]]");
    for (const toml::node& node : *corners) {
        const toml::table* table = node.as_table();
        if (!table)
            fail(path, "a [[corner]] is not a table");
        Corner corner;
        corner.name = text(path, table->get("name"), "corner.name");
        corner.process = text(path, table->get("process"), "corner.process");
        corner.vdd = number(path, table->get("vdd"), "corner.vdd");
        corner.temp = number(path, table->get("temp"), "corner.temp");
        if (!(corner.vdd > 0))
            fail(path, "corner " + corner.name + " has no positive vdd");
        config.corners.push_back(corner);
    }

    // grid and window
    const toml::table* grid_table = root["grid"].as_table();
    if (!grid_table)
        fail(path, "missing table [grid]");
    config.slew_ns = grid(path, grid_table->get("slew_ns"), "grid.slew_ns");
    config.load_pf = grid(path, grid_table->get("load_pf"), "grid.load_pf");
    config.capacitance_at = index_pair(path, grid_table->get("capacitance_at"), "grid.capacitance_at",
                                       config.slew_ns.size(), config.load_pf.size());
    config.specify_at = index_pair(path, grid_table->get("specify_at"), "grid.specify_at",
                                   config.slew_ns.size(), config.load_pf.size());

    const toml::table* window = root["window"].as_table();
    if (!window)
        fail(path, "missing table [window]");
    Window& w = config.window;
    w.start_ns = number(path, window->get("start_ns"), "window.start_ns");
    w.settle_ns = number(path, window->get("settle_ns"), "window.settle_ns");
    w.settle_ns_per_pf = number(path, window->get("settle_ns_per_pf"), "window.settle_ns_per_pf");
    w.settle_tolerance = number(path, window->get("settle_tolerance"), "window.settle_tolerance");
    w.step_fraction = number(path, window->get("step_fraction"), "window.step_fraction");
    w.step_ps_per_pf = number(path, window->get("step_ps_per_pf"), "window.step_ps_per_pf");
    w.step_min_ps = number(path, window->get("step_min_ps"), "window.step_min_ps");
    w.step_max_ps = number(path, window->get("step_max_ps"), "window.step_max_ps");
    if (!(w.start_ns > 0 && w.settle_ns > 0 && w.settle_ns_per_pf >= 0 && w.step_fraction >= 1 &&
          w.step_ps_per_pf >= 0 && w.step_min_ps > 0 && w.step_max_ps >= w.step_min_ps))
        fail(path, "[window] needs positive times and a step range from step_min_ps up");
    if (!(w.settle_tolerance > 0 && w.settle_tolerance < 0.5))
        fail(path, "window.settle_tolerance must lie between 0 and 0.5 of vdd");

    // cells
    const toml::array* cells = root["cell"].as_array();
    if (!cells || cells->empty())
        fail(path, "no [[cell]]");
    std::set<std::string> names;
    for (const toml::node& node : *cells) {
        const toml::table* table = node.as_table();
        if (!table)
            fail(path, "a [[cell]] is not a table");
        CellSpec cell;
        cell.name = text(path, table->get("name"), "cell.name");
        if (!names.insert(cell.name).second)
            fail(path, "cell " + cell.name + " is listed twice");
        cell.physical = text_or(path, table->get("physical"), "cell.physical", "");
        cell.footprint = text_or(path, table->get("footprint"), "cell.footprint", "");
        if (!cell.physical.empty() && cell.physical != "tap" && cell.physical != "filler")
            fail(path, "cell " + cell.name + ": physical is 'tap' or 'filler', not '" + cell.physical + "'");
        const toml::table* outputs = (*table)["outputs"].as_table();
        if (cell.physical.empty()) {
            if (!outputs || outputs->empty())
                fail(path, "cell " + cell.name + " has no outputs");
            for (const auto& [pin, function] : *outputs)
                cell.outputs.push_back({std::string(pin.str()),
                                        text(path, &function, "cell " + cell.name + " output " + std::string(pin.str()))});
        } else if (outputs) {
            fail(path, "cell " + cell.name + " is physical and has outputs");
        }
        config.cells.push_back(cell);
    }
    return config;
}

const Corner& CharConfig::corner(const std::string& name) const {
    for (const Corner& corner : corners)
        if (corner.name == name)
            return corner;
    throw CharError(path + ": no corner " + name);
}

const CellSpec& CharConfig::cell(const std::string& name) const {
    for (const CellSpec& cell : cells)
        if (cell.name == name)
            return cell;
    throw CharError(path + ": no cell " + name);
}

std::string CharConfig::netlist_of(const std::string& cell) const {
    return expand(fill(netlist, "cell", cell));
}

std::string CharConfig::lef_of(const std::string& cell) const {
    return expand(fill(lef, "cell", cell));
}

std::string CharConfig::section_of(const Corner& corner) const {
    return fill(section, "process", corner.process);
}

}  // namespace jutick::character
