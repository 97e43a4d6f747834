// ---------------------------------------------------------------------------
// netlist.cpp : SPICE subcircuit reader for the cell netlists
// ---------------------------------------------------------------------------
#include "netlist.h"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

#include <toml++/toml.hpp>

#include "rules.h"

namespace jutick {

namespace {

struct Statement {
    int line = 0;                       // first physical line
    std::vector<std::string> fields;
};

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

[[noreturn]] void fail(const std::string& origin, int line, const std::string& fault)
{
    throw NetlistError(origin + ":" + std::to_string(line) + ": " + fault);
}

std::string strip_comment(const std::string& line)
{
    std::size_t cut = line.find(';');
    for (std::size_t i = line.find('$'); i != std::string::npos && i < cut;
         i = line.find('$', i + 1)) {
        if (i + 1 == line.size() || std::isspace(static_cast<unsigned char>(line[i + 1]))) {
            cut = i;
            break;
        }
    }
    return line.substr(0, cut);
}

std::string decimal(double value)
{
    std::ostringstream text;
    text << value;
    return text.str();
}

std::vector<std::string> split(const std::string& text)
{
    std::istringstream stream(text);
    std::vector<std::string> fields;
    for (std::string field; stream >> field;)
        fields.push_back(field);
    return fields;
}

// Joins continuation lines and drops comments. The first line of a deck is
// its title unless it is blank, a comment or a dot command.
std::vector<Statement> statements(const std::string& text, const std::string& origin)
{
    std::vector<Statement> result;
    std::istringstream stream(text);
    std::string raw;
    for (int number = 1; std::getline(stream, raw); ++number) {
        if (!raw.empty() && raw.back() == '\r')
            raw.pop_back();
        const std::size_t first = raw.find_first_not_of(" \t");
        if (first == std::string::npos || raw[first] == '*')
            continue;
        if (number == 1 && raw[first] != '.')
            continue;

        std::vector<std::string> fields = split(strip_comment(raw.substr(first)));
        if (fields.empty())
            continue;
        if (fields.front()[0] == '+') {
            if (result.empty())
                fail(origin, number, "continuation line with nothing to continue");
            fields.front().erase(0, 1);
            if (fields.front().empty())
                fields.erase(fields.begin());
            auto& target = result.back().fields;
            target.insert(target.end(), fields.begin(), fields.end());
            continue;
        }
        result.push_back({number, fields});
    }
    return result;
}

// A number with an optional scale suffix (f p n u m), times 10^shift. The
// exponent is moved in the decimal text, so 0.5u and 5e-07 read as lengths
// give exactly the same double.
bool parse_number(const std::string& text, long shift, double& value)
{
    std::size_t i = 0;
    if (i < text.size() && (text[i] == '+' || text[i] == '-'))
        ++i;
    std::size_t digits = 0;
    while (i < text.size() && std::isdigit(static_cast<unsigned char>(text[i])))
        ++i, ++digits;
    if (i < text.size() && text[i] == '.')
        ++i;
    while (i < text.size() && std::isdigit(static_cast<unsigned char>(text[i])))
        ++i, ++digits;
    if (digits == 0)
        return false;
    const std::string mantissa = text.substr(0, i);

    long exponent = 0;
    if (i < text.size() && (text[i] == 'e' || text[i] == 'E')) {
        std::size_t j = i + 1;
        if (j < text.size() && (text[j] == '+' || text[j] == '-'))
            ++j;
        const std::size_t exponent_digits = j;
        while (j < text.size() && std::isdigit(static_cast<unsigned char>(text[j])))
            ++j;
        if (j == exponent_digits || j - exponent_digits > 4)
            return false;
        exponent = std::strtol(text.substr(i + 1, j - i - 1).c_str(), nullptr, 10);
        i = j;
    }

    const std::string suffix = lower(text.substr(i));
    if (suffix == "m")      exponent -= 3;
    else if (suffix == "u") exponent -= 6;
    else if (suffix == "n") exponent -= 9;
    else if (suffix == "p") exponent -= 12;
    else if (suffix == "f") exponent -= 15;
    else if (!suffix.empty()) return false;

    value = std::strtod((mantissa + "e" + std::to_string(exponent + shift)).c_str(), nullptr);
    return true;
}

Device read_device(const Statement& statement, const std::string& origin,
                   const std::string& nmos, const std::string& pmos)
{
    const auto& fields = statement.fields;
    if (fields.size() < 6)
        fail(origin, statement.line,
             "garbled device line, expected NAME DRAIN GATE SOURCE BULK MODEL parameters");

    Device device;
    device.name = fields[0];
    device.drain = fields[1];
    device.gate = fields[2];
    device.source = fields[3];
    device.bulk = fields[4];
    device.model = fields[5];
    if (device.model == pmos)
        device.pmos = true;
    else if (device.model != nmos)
        fail(origin, statement.line,
             "unknown device model " + device.model + " of " + device.name +
                 " (expected " + nmos + " or " + pmos + ")");

    bool has_w = false, has_l = false;
    std::set<std::string> given;
    for (std::size_t i = 6; i < fields.size(); ++i) {
        const std::size_t equals = fields[i].find('=');
        if (equals == std::string::npos || equals == 0 || equals + 1 == fields[i].size())
            fail(origin, statement.line,
                 "garbled parameter " + fields[i] + " of " + device.name + ", expected key=value");
        const std::string key = lower(fields[i].substr(0, equals));
        const std::string text = fields[i].substr(equals + 1);
        if (key == "ad" || key == "as" || key == "pd" || key == "ps")
            continue;
        if (key != "w" && key != "l" && key != "m" && key != "ng")
            fail(origin, statement.line, "unknown parameter " + key + " of " + device.name);
        if (!given.insert(key).second)
            fail(origin, statement.line, "parameter " + key + " of " + device.name + " is given twice");

        const bool length = key == "w" || key == "l";
        double value = 0;
        if (!parse_number(text, length ? 6 : 0, value))
            fail(origin, statement.line, "bad number " + text + " for " + key + " of " + device.name);
        if (key == "w") {
            device.w_um = value;
            has_w = true;
        } else if (key == "l") {
            device.l_um = value;
            has_l = true;
        } else if (value != 1) {
            fail(origin, statement.line,
                 key + "=" + text + " of " + device.name + " is not supported, only 1");
        }
    }

    if (!has_w || !has_l)
        fail(origin, statement.line, device.name + " has no " + (has_w ? "l" : "w"));
    if (device.w_um <= 0 || device.l_um <= 0)
        fail(origin, statement.line, device.name + " has a width or length that is not positive");
    return device;
}

}  // namespace

Subckt parse_subckt(const std::string& text, const std::string& origin,
                    const std::string& name, const Rules& rules)
{
    const std::string nmos = rules.text("devices.nmos");
    const std::string pmos = rules.text("devices.pmos");
    const Coord nmos_max = rules.nm("devices.nmos_max");
    const Coord pmos_max = rules.nm("devices.pmos_max");

    Subckt result;
    bool found = false;
    bool inside = false;
    bool selected = false;
    int opened = 0;
    std::string open_name;
    std::set<std::string> instances;

    for (const Statement& statement : statements(text, origin)) {
        const auto& fields = statement.fields;
        const std::string command = lower(fields[0]);

        if (command == ".subckt") {
            if (inside)
                fail(origin, statement.line, "nested .subckt inside " + open_name);
            if (fields.size() < 2)
                fail(origin, statement.line, ".subckt without a name");
            inside = true;
            opened = statement.line;
            open_name = fields[1];
            selected = open_name == name;
            if (!selected)
                continue;
            if (found)
                fail(origin, statement.line, "subcircuit " + name + " is defined twice");
            found = true;
            result.name = open_name;

            std::set<std::string> ports;
            for (std::size_t i = 2; i < fields.size(); ++i) {
                const std::string port = lower(fields[i]);
                if (port == "params:" || port.find('=') != std::string::npos)
                    fail(origin, statement.line,
                         "parameters on the .subckt line are not supported (" + fields[i] + ")");
                if (!ports.insert(port).second)
                    fail(origin, statement.line, "duplicate port " + fields[i]);
                result.ports.push_back(fields[i]);
            }
            continue;
        }

        if (command == ".ends") {
            if (!inside)
                fail(origin, statement.line, ".ends without .subckt");
            if (fields.size() > 1 && fields[1] != open_name)
                fail(origin, statement.line, ".ends " + fields[1] + " closes " + open_name);
            inside = false;
            selected = false;
            continue;
        }

        if (command == ".end" && !inside)
            break;

        if (!inside)
            fail(origin, statement.line, "unexpected line outside a subcircuit: " + fields[0]);
        if (!selected)
            continue;

        const char kind = static_cast<char>(std::toupper(static_cast<unsigned char>(fields[0][0])));
        if (kind != 'M' && kind != 'X')
            fail(origin, statement.line, "unsupported line " + fields[0] + " in " + name +
                                             ", only M and X devices are read");
        Device device = read_device(statement, origin, nmos, pmos);
        if (!instances.insert(lower(device.name)).second)
            fail(origin, statement.line, "duplicate instance name " + device.name);

        // one finger per device, so the widest is the Activ band of its row
        const Coord widest = device.pmos ? pmos_max : nmos_max;
        if (device.w_um * 1000.0 > static_cast<double>(widest) + 1e-6)
            fail(origin, statement.line,
                 device.name + " is " + decimal(device.w_um) + " um wide, wider than one finger allows (" +
                     (device.pmos ? "devices.pmos_max" : "devices.nmos_max") + " = " +
                     decimal(static_cast<double>(widest) / 1000.0) + " um)");
        result.devices.push_back(device);
    }

    if (inside)
        fail(origin, opened, "subcircuit " + open_name + " has no .ends");
    if (!found)
        throw NetlistError(origin + ": no subcircuit " + name);
    return result;
}

Subckt read_subckt(const std::string& path, const std::string& name, const Rules& rules)
{
    std::ifstream file(path, std::ios::binary);
    if (!file)
        throw NetlistError(path + ": cannot read the netlist");
    std::ostringstream text;
    text << file.rdbuf();
    if (file.bad())
        throw NetlistError(path + ": cannot read the netlist");
    return parse_subckt(text.str(), path, name, rules);
}

void read_partitions(const std::string& path, Subckt& cell)
{
    std::ifstream file(path);
    if (!file)
        throw NetlistError(path + ": cannot read the partitions");
    std::set<size_t> placed;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        line = line.substr(0, line.find('#'));
        std::istringstream words(line);
        std::string name, device;
        if (!(words >> name))
            continue;
        std::vector<size_t> members;
        while (words >> device) {
            size_t index = 0;
            while (index < cell.devices.size() && lower(cell.devices[index].name) != lower(device))
                ++index;
            if (index == cell.devices.size())
                fail(path, number, "no device " + device + " in " + cell.name);
            if (!placed.insert(index).second)
                fail(path, number, "device " + device + " is in two partitions");
            members.push_back(index);
        }
        if (members.empty())
            fail(path, number, "partition " + name + " names no device");
        cell.partitions.push_back(members);
    }
    if (file.bad())
        throw NetlistError(path + ": cannot read the partitions");
}

void read_options(const std::string& path, Subckt& cell)
{
    auto fail = [&](const std::string& key, const std::string& fault) {
        return NetlistError(path + ": " + key + " " + fault);
    };
    toml::table root;
    try {
        root = toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        const auto& begin = error.source().begin;
        if (!begin)
            throw NetlistError(path + ": cannot read the options (" + std::string(error.description()) + ")");
        throw NetlistError(path + ":" + std::to_string(begin.line) + ": garbled options (" +
                           std::string(error.description()) + ")");
    }

    auto basis = [&](const toml::table& table, const std::string& name) {
        const std::string key = name + ".basis";
        const toml::node* node = table.get("basis");
        if (!node)
            throw fail(key, "is missing");
        const std::optional<std::string> text = node->value_exact<std::string>();
        if (!text)
            throw fail(key, "is not a string");
        if (text->find_first_not_of(" \t") == std::string::npos)
            throw fail(key, "is empty");
        return *text;
    };

    CellOptions options;
    for (const auto& [name, node] : root) {
        const std::string table_name(name.str());
        const toml::table* table = node.as_table();
        if (table_name != "metal2" && table_name != "start")
            throw fail(table_name, "is no option");
        if (!table)
            throw fail(table_name, "is not a table");
        for (const auto& [key, value] : *table) {
            const std::string key_name(key.str());
            if (key_name != "basis" && (table_name != "start" || key_name != "columns"))
                throw fail(table_name + "." + key_name, "is no option");
        }
        if (table_name == "metal2") {
            options.metal2 = true;
            options.metal2_basis = basis(*table, table_name);
            continue;
        }
        const toml::node* columns = table->get("columns");
        if (!columns)
            throw fail("start.columns", "is missing");
        const std::optional<int64_t> count = columns->value_exact<int64_t>();
        if (!count)
            throw fail("start.columns", "is not an integer");
        if (*count < 1 || *count > 1000)
            throw fail("start.columns", "= " + std::to_string(*count) + " is out of range (1 to 1000)");
        options.start_columns = static_cast<int>(*count);
        options.start_basis = basis(*table, table_name);
    }
    cell.options = options;
}

}  // namespace jutick
