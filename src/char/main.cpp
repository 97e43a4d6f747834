// ---------------------------------------------------------------------------
// main.cpp : jutick-char command line
// ---------------------------------------------------------------------------
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <string>

#include "config.h"
#include "deck.h"
#include "files.h"
#include "liberty.h"
#include "ngspice.h"
#include "tables.h"
#include "views.h"

namespace fs = std::filesystem;
using namespace jutick;
using namespace jutick::character;

namespace {

const char* usage =
    "usage: jutick-char deck --config FILE --cell NAME --corner NAME --out DIR [--netlist FILE]\n"
    "       jutick-char run --config FILE --cell NAME --corner NAME --out DIR [--netlist FILE] [--ngspice BINARY]\n"
    "       jutick-char liberty --config FILE --corner NAME --results DIR --out FILE\n"
    "       jutick-char verilog --config FILE --lib FILE --cell NAME --body FILE --out FILE\n"
    "       jutick-char figures --lib FILE --cell NAME [--lib FILE --cell NAME ...]\n";

using Options = std::multimap<std::string, std::string>;

// options each mode takes; any other is an error, so that a typo never
// falls back to a default
const std::map<std::string, std::set<std::string>> allowed = {
    {"deck", {"--config", "--cell", "--corner", "--out", "--netlist"}},
    {"run", {"--config", "--cell", "--corner", "--out", "--netlist", "--ngspice"}},
    {"liberty", {"--config", "--corner", "--results", "--out"}},
    {"verilog", {"--config", "--lib", "--cell", "--body", "--out"}},
    {"figures", {"--lib", "--cell"}},
};

void make_parent(const std::string& path) {
    const fs::path parent = fs::path(path).parent_path();
    if (!parent.empty())
        fs::create_directories(parent);
}

const std::string& option(const Options& options, const char* key) {
    auto found = options.find(key);
    if (found == options.end())
        throw CharError(std::string("missing ") + key + "\n" + usage);
    return found->second;
}

std::string option_or(const Options& options, const char* key, const std::string& fallback) {
    auto found = options.find(key);
    return found == options.end() ? fallback : found->second;
}

std::string read_text(const std::string& path) {
    std::ifstream in(path);
    if (!in)
        throw CharError("cannot read " + path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

// deck and .spiceinit in DIR; returns the keys
Deck prepare(const Options& options, CharConfig& config, CellSetup& cell, const Corner*& corner) {
    config = CharConfig::load(option(options, "--config"));
    const std::string name = option(options, "--cell");
    corner = &config.corner(option(options, "--corner"));
    cell = CellSetup::read(config, name, option_or(options, "--netlist", config.netlist_of(name)));
    Deck deck = combinational_deck(config, *corner, cell);

    const fs::path out = option(options, "--out");
    fs::create_directories(out);
    write_file((out / "deck.sp").string(), deck.text);
    write_file((out / ".spiceinit").string(), spice_init(config));
    return deck;
}

int run(const Options& options) {
    CharConfig config;
    CellSetup cell;
    const Corner* corner = nullptr;
    Deck deck = prepare(options, config, cell, corner);
    const fs::path out = option(options, "--out");
    fs::remove(out / "result.json");

    SpiceOutput output = run_ngspice(out.string(), "deck.sp", option_or(options, "--ngspice", "ngspice"), deck.keys);
    CellResult result = reduce(config, *corner, cell, output.values);
    result.seconds = output.seconds;
    write_file((out / "result.json").string(), to_json(result).dump(1) + "\n");
    std::printf("%s at %s: %zu transients in %.1f s\n", cell.spec.name.c_str(), corner->name.c_str(),
                result.transients, result.seconds);
    return 0;
}

int liberty(const Options& options, const std::string& command) {
    CharConfig config = CharConfig::load(option(options, "--config"));
    const Corner& corner = config.corner(option(options, "--corner"));
    const fs::path results = option(options, "--results");

    std::vector<LibraryCell> cells;
    for (const CellSpec& spec : config.cells) {
        LibraryCell cell;
        cell.spec = spec;
        cell.area = lef_area(config.lef_of(spec.name), spec.name);
        if (spec.physical.empty()) {
            const std::string path = (results / spec.name / "result.json").string();
            std::ifstream in(path);
            if (!in)
                throw CharError("no result " + path + " (jutick-char run writes it)");
            nlohmann::json json;
            try {
                in >> json;
            } catch (const nlohmann::json::exception& error) {
                throw CharError(path + ": not JSON: " + error.what());
            }
            cell.result = from_json(json, path);
            if (cell.result->cell != spec.name || cell.result->corner != corner.name)
                throw CharError(path + " holds " + cell.result->cell + " at " + cell.result->corner);
        }
        cells.push_back(cell);
    }
    const std::string out = option(options, "--out");
    make_parent(out);
    write_file(out, write_liberty(config, corner, cells, command));
    return 0;
}

int verilog(const Options& options, const std::string& command) {
    CharConfig config = CharConfig::load(option(options, "--config"));
    LibGroup library = read_liberty(option(options, "--lib"));
    std::string text = write_verilog(library, option(options, "--cell"), read_text(option(options, "--body")),
                                     config.specify_at, command);
    const std::string out = option(options, "--out");
    make_parent(out);
    write_file(out, text);
    return 0;
}

// the only input and output pin of a cell
std::pair<std::string, std::string> single_arc(const LibGroup& library, const std::string& cell) {
    std::string input, output;
    for (const LibGroup* pin : library.child("cell", cell)->children("pin")) {
        const std::string* direction = pin->attribute("direction");
        std::string& slot = direction && *direction == "input" ? input : output;
        if (!slot.empty())
            throw CharError("cell " + cell + " has more than one input or output; figures take one of each");
        slot = pin->args.at(0);
    }
    if (input.empty() || output.empty())
        throw CharError("cell " + cell + " lacks an input or an output");
    return {input, output};
}

int figures(const Options& options) {
    auto libs = options.equal_range("--lib");
    auto cells = options.equal_range("--cell");
    if (std::distance(libs.first, libs.second) != std::distance(cells.first, cells.second) ||
        libs.first == libs.second)
        throw CharError(std::string("figures take one --cell for each --lib\n") + usage);

    std::printf("| Cell | Area (um2) | Input (fF) | FO4 load (fF) | FO4 slew (ps) | FO4 delay (ps) | "
                "Energy per transition (fJ) | Leakage (pW) |\n|---|---|---|---|---|---|---|---|\n");
    for (auto lib = libs.first, cell = cells.first; lib != libs.second; ++lib, ++cell) {
        LibGroup library = read_liberty(lib->second);
        auto [input, output] = single_arc(library, cell->second);
        CellFigures f = cell_figures(library, cell->second, input, output);
        std::printf("| %s | %.3f | %.2f | %.2f | %.1f | %.1f | %.3f | %.1f |\n", cell->second.c_str(), f.area,
                    f.input_pf * 1e3, f.fo4_load_pf * 1e3, f.fo4_slew_ns * 1e3, f.fo4_delay_ns * 1e3,
                    f.energy_pj * 1e3, f.leakage_pw);
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) {
        std::cerr << usage;
        return 2;
    }
    const std::string mode = argv[1];
    std::string command = "jutick-char " + mode;
    if (!allowed.count(mode)) {
        std::cerr << "unknown mode '" << mode << "'\n" << usage;
        return 2;
    }
    Options options;
    for (int i = 2; i < argc; i += 2) {
        if (!allowed.at(mode).count(argv[i])) {
            std::cerr << "jutick-char " << mode << " takes no argument '" << argv[i] << "'\n" << usage;
            return 2;
        }
        if (i + 1 >= argc) {
            std::cerr << "jutick-char " << mode << ": " << argv[i] << " has no value\n" << usage;
            return 2;
        }
        if (mode != "figures" && options.count(argv[i])) {
            std::cerr << "jutick-char " << mode << ": " << argv[i] << " is given twice\n" << usage;
            return 2;
        }
        options.emplace(argv[i], argv[i + 1]);
        command += std::string(" ") + argv[i] + " " + argv[i + 1];
    }

    try {
        if (mode == "deck") {
            CharConfig config;
            CellSetup cell;
            const Corner* corner = nullptr;
            prepare(options, config, cell, corner);
            return 0;
        }
        if (mode == "run")
            return run(options);
        if (mode == "liberty")
            return liberty(options, command);
        if (mode == "verilog")
            return verilog(options, command);
        return figures(options);
    } catch (const std::exception& error) {
        std::cerr << "jutick-char " << mode << ": " << error.what() << "\n";
        return 1;
    }
}
