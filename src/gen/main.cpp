// ---------------------------------------------------------------------------
// main.cpp : jutick-gen command line
// ---------------------------------------------------------------------------
#include <filesystem>
#include <iostream>
#include <map>
#include <string>

#include <nlohmann/json.hpp>

#include "build.h"
#include "files.h"
#include "gds.h"
#include "lef.h"
#include "listing.h"
#include "netlist.h"
#include "rules.h"

namespace fs = std::filesystem;
using namespace jutick;

namespace {

const char* usage =
    "usage: jutick-gen cell --rules FILE --z3 BINARY --netlist FILE --cell NAME [--partitions FILE]\n"
    "                      [--class core|welltap|spacer] --out DIR\n"
    "       jutick-gen site --rules FILE --out FILE\n";

int make_cell(const std::map<std::string, std::string>& options) {
    for (const char* key : {"--rules", "--netlist", "--cell", "--out"})
        if (!options.count(key))
            throw std::runtime_error(std::string("missing ") + key + "\n" + usage);
    Rules rules = Rules::load(options.at("--rules"));
    const std::string name = options.at("--cell");
    Subckt cell = read_subckt(options.at("--netlist"), name, rules);
    if (options.count("--partitions"))
        read_partitions(options.at("--partitions"), cell);

    std::string class_option = options.count("--class") ? options.at("--class") : "core";
    CellClass cls;
    if (class_option == "core")
        cls = CellClass::Core;
    else if (class_option == "welltap")
        cls = CellClass::WellTap;
    else if (class_option == "spacer")
        cls = CellClass::Spacer;
    else
        throw std::runtime_error("unknown class " + class_option + "\n" + usage);

    fs::path out = options.at("--out");
    fs::path work = out / "cells" / name;
    fs::create_directories(work);
    fs::create_directories(out / "gds");
    fs::create_directories(out / "lef");

    if (cls == CellClass::Core && !options.count("--z3"))
        throw std::runtime_error(std::string("missing --z3\n") + usage);
    BuiltCell built;
    std::string failure;
    try {
        build_cell(cell, cls, rules, options.count("--z3") ? options.at("--z3") : "", work.string(), built);
    } catch (const std::exception& error) {
        failure = error.what();
    }

    nlohmann::ordered_json report;
    report["cell"] = name;
    if (cls == CellClass::Core) {
        report["diffusion_bound"] = built.bound;
        report["columns"] = built.columns;
    }
    const CellLayout& layout = built.layout;
    if (failure.empty()) {
        write_listing((work / "shapes.json").string(), layout);
        write_gds((out / "gds" / (name + ".gds")).string(), layout, rules);
        write_lef((out / "lef" / (name + ".lef")).string(), layout, rules);
        const Coord site = rules.nm("site.width");
        report["class"] = class_name(layout.cls);
        report["sites"] = layout.width / site;
        report["width_um"] = layout.width / 1000.0;
        report["height_um"] = layout.height / 1000.0;
        report["area_um2"] = static_cast<double>(layout.width) * static_cast<double>(layout.height) / 1e6;
    } else {
        report["error"] = failure;
    }
    report["solver"] = nlohmann::ordered_json::array();
    for (const Attempt& attempt : built.attempts) {
        nlohmann::ordered_json call{{"stage", attempt.stage},
                                    {"columns", attempt.columns},
                                    {"placement", attempt.placement},
                                    {"answer", attempt.answer},
                                    {"rlimit_count", nullptr},
                                    {"seconds", nullptr},
                                    {"problem", attempt.problem},
                                    {"bytes", attempt.bytes}};
        if (attempt.rlimit_count >= 0)
            call["rlimit_count"] = attempt.rlimit_count;
        if (attempt.seconds >= 0)
            call["seconds"] = attempt.seconds;
        if (attempt.stage == "routing") {
            call["candidates"] = attempt.candidates;
            call["all_pairs"] = attempt.all_pairs;
            call["near_pairs"] = attempt.near_pairs;
        }
        report["solver"].push_back(call);
    }
    write_file((work / "report.json").string(), report.dump(1) + "\n");
    if (!failure.empty())
        throw std::runtime_error(failure);
    std::cout << name << ": " << report["sites"] << " sites, " << report["area_um2"] << " um2\n";
    return 0;
}

int make_site(const std::map<std::string, std::string>& options) {
    if (!options.count("--rules") || !options.count("--out"))
        throw std::runtime_error(usage);
    Rules rules = Rules::load(options.at("--rules"));
    fs::path out = options.at("--out");
    if (out.has_parent_path())
        fs::create_directories(out.parent_path());
    write_site_lef(out.string(), rules);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) {
        std::cerr << usage;
        return 2;
    }
    std::string command = argv[1];
    std::map<std::string, std::string> options;
    for (int i = 2; i < argc; i += 2) {
        if (i + 1 >= argc || std::string(argv[i]).rfind("--", 0) != 0) {
            std::cerr << "jutick-gen: bad argument " << argv[i] << "\n" << usage;
            return 2;
        }
        options[argv[i]] = argv[i + 1];
    }
    try {
        if (command == "cell")
            return make_cell(options);
        if (command == "site")
            return make_site(options);
        std::cerr << usage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "jutick-gen: " << error.what() << "\n";
        return 1;
    }
}
