// ---------------------------------------------------------------------------
// main.cpp : jutick-gen command line
// ---------------------------------------------------------------------------
#include <algorithm>
#include <chrono>
#include <filesystem>
#include <iostream>
#include <map>
#include <string>

#include <nlohmann/json.hpp>

#include "build.h"
#include "files.h"
#include "gds.h"
#include "geometry.h"
#include "lef.h"
#include "listing.h"
#include "netlist.h"
#include "rules.h"

namespace fs = std::filesystem;
using namespace jutick;

namespace {

const char* usage =
    "usage: jutick-gen cell --rules FILE --z3 BINARY --netlist FILE --cell NAME [--partitions FILE]\n"
    "                      [--options FILE] --search RECORD [--class core|welltap|spacer] --out DIR\n"
    "       jutick-gen search --rules FILE --z3 BINARY --netlist FILE --cell NAME [--partitions FILE]\n"
    "                      [--options FILE] [--jobs N] --record RECORD --out DIR\n"
    "       jutick-gen site --rules FILE --out FILE\n"
    "       jutick-gen check --rules FILE --listing FILE\n";

using Options = std::map<std::string, std::string>;

void require(const Options& options, std::initializer_list<const char*> keys) {
    for (const char* key : keys)
        if (!options.count(key))
            throw std::runtime_error(std::string("missing ") + key + "\n" + usage);
}

Subckt schematic(const Options& options, const Rules& rules) {
    Subckt cell = read_subckt(options.at("--netlist"), options.at("--cell"), rules);
    if (options.count("--partitions"))
        read_partitions(options.at("--partitions"), cell);
    if (options.count("--options"))
        read_options(options.at("--options"), cell);
    return cell;
}

// z3 processes the search may run at once
int job_count(const Options& options) {
    if (!options.count("--jobs"))
        return 1;
    const std::string& text = options.at("--jobs");
    if (text.empty() || text.size() > 4 || text.find_first_not_of("0123456789") != std::string::npos ||
        std::stoi(text) < 1)
        throw std::runtime_error("--jobs takes a whole number from 1, not '" + text + "'\n" + usage);
    return std::stoi(text);
}

// The open search of one core cell. Once the rule file is read, its record
// is written whatever the end, a bad netlist included, and the exit is 1
// where the build could not replay it.
int search(const Options& options, const std::string& command) {
    require(options, {"--rules", "--z3", "--netlist", "--cell", "--record", "--out"});
    const int jobs = job_count(options);
    Rules rules = Rules::load(options.at("--rules"));
    const std::string name = options.at("--cell");
    const fs::path work = fs::path(options.at("--out")) / "search" / name;
    fs::remove_all(work);

    BuiltCell built;
    SearchRecord record;
    record.command = command;
    start_record(record, name, rules);
    std::string failure;
    const auto start = std::chrono::steady_clock::now();
    try {
        Subckt cell = schematic(options, rules);
        search_cell(cell, rules, options.at("--z3"), work.string(), built, record, jobs);
    } catch (const std::exception& error) {
        failure = error.what();
        end_record(record, failure);
    }
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    write_file(options.at("--record"), format_record(record));

    // what the build will refuse
    for (const RecordedCall& call : record.calls)
        if (call.replay_count > replay_limit(record.build_limit) && failure.empty())
            failure = name + ": " + call_text(call.stage, call.columns, call.attempt) + " needs an rlimit count of " +
                      std::to_string(call.replay_count) + " with seed " + std::to_string(call.seed) +
                      " as the build replays it, more than half of the build's limit of " +
                      std::to_string(record.build_limit) + ": the build will refuse it";
    std::cout << name << ": search of " << record.calls.size() << " calls in " << seconds << " s, "
              << (record.layout_columns > 0 ? std::to_string(record.layout_columns) + " gate columns"
                                            : std::string("no layout"))
              << "; record " << options.at("--record") << "\n";
    if (!failure.empty())
        throw std::runtime_error(failure);
    return 0;
}

int make_cell(const Options& options) {
    require(options, {"--rules", "--netlist", "--cell", "--out"});
    Rules rules = Rules::load(options.at("--rules"));
    const std::string name = options.at("--cell");
    Subckt cell = schematic(options, rules);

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

    if (cls == CellClass::Core)
        require(options, {"--z3", "--search"});
    BuiltCell built;
    std::string failure;
    const auto start = std::chrono::steady_clock::now();
    try {
        SearchRecord record;
        if (cls == CellClass::Core)
            record = read_record(options.at("--search"));
        build_cell(cell, cls, rules, options.count("--z3") ? options.at("--z3") : "", work.string(),
                   cls == CellClass::Core ? &record : nullptr,
                   options.count("--search") ? options.at("--search") : "", built);
    } catch (const std::exception& error) {
        failure = error.what();
    }

    nlohmann::ordered_json report;
    report["cell"] = name;
    if (cls == CellClass::Core) {
        report["diffusion_bound"] = built.bound;
        report["columns"] = built.columns;
        report["search_record"] = options.at("--search");
    }
    report["start_columns"] = cell.options.start_columns;
    if (cell.options.start_columns > 0)
        report["start_note"] = "widths below " + std::to_string(cell.options.start_columns) +
                               " gate columns were not decided: " + cell.options.start_basis;
    report["straps"] = pieces(built.layout.shapes, "Metal2").size();
    report["notch_fills"] = built.layout.notch_fills;
    report["via1"] = std::count_if(built.layout.shapes.begin(), built.layout.shapes.end(),
                                   [](const Shape& shape) { return shape.layer == "Via1"; });
    const CellLayout& layout = built.layout;
    if (failure.empty()) {
        write_listing((work / "shapes.json").string(), layout);
        write_gds((out / "gds" / (name + ".gds")).string(), layout, rules);
        write_lef((out / "lef" / (name + ".lef")).string(), layout, rules);
        const Coord site = rules.numbers().site.width;
        report["class"] = class_name(layout.cls);
        report["sites"] = layout.width / site;
        report["width_um"] = layout.width / 1000.0;
        report["height_um"] = layout.height / 1000.0;
        report["area_um2"] = static_cast<double>(layout.width) * static_cast<double>(layout.height) / 1e6;
    } else {
        report["error"] = failure;
    }
    // wall time of placement, routing and drawing, reported only
    report["generation_seconds"] =
        std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    report["solver"] = nlohmann::ordered_json::array();
    for (const Attempt& attempt : built.attempts) {
        nlohmann::ordered_json call{{"stage", attempt.stage},
                                    {"columns", attempt.columns},
                                    {"placement", attempt.placement},
                                    {"seed", attempt.seed},
                                    {"certificate", attempt.certificate},
                                    {"answer", attempt.answer},
                                    {"rlimit_count", nullptr},
                                    {"seconds", nullptr},
                                    {"problem", attempt.problem},
                                    {"bytes", attempt.bytes}};
        if (attempt.rlimit_count >= 0)
            call["rlimit_count"] = attempt.rlimit_count;
        if (attempt.seconds >= 0)
            call["seconds"] = attempt.seconds;
        if (attempt.stage == "placement")
            call["splits"] = attempt.splits;
        if (attempt.stage == "routing") {
            call["candidates"] = attempt.candidates;
            call["all_pairs"] = attempt.all_pairs;
            call["near_pairs"] = attempt.near_pairs;
            if (!attempt.refused.empty())
                call["refused"] = attempt.refused;
        }
        report["solver"].push_back(call);
    }
    write_file((work / "report.json").string(), report.dump(1) + "\n");
    if (!failure.empty())
        throw std::runtime_error(failure);
    std::cout << name << ": " << report["sites"] << " sites, " << report["area_um2"] << " um2\n";
    return 0;
}

// the generator's own check of a drawn cell, on its shape listing
int check_listing(const Options& options) {
    require(options, {"--rules", "--listing"});
    Rules rules = Rules::load(options.at("--rules"));
    CellLayout cell = read_listing(options.at("--listing"), rules.layer_names());
    check_drawn(cell, rules, false);
    std::cout << cell.name << ": drawn check passes\n";
    return 0;
}

int make_site(const Options& options) {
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
    const std::string verb = argv[1];
    Options options;
    std::string command = "jutick-gen";
    for (int i = 1; i < argc; ++i)
        command += std::string(" ") + argv[i];
    for (int i = 2; i < argc; i += 2) {
        if (i + 1 >= argc || std::string(argv[i]).rfind("--", 0) != 0) {
            std::cerr << "jutick-gen: bad argument " << argv[i] << "\n" << usage;
            return 2;
        }
        options[argv[i]] = argv[i + 1];
    }
    try {
        if (verb == "cell")
            return make_cell(options);
        if (verb == "search")
            return search(options, command);
        if (verb == "site")
            return make_site(options);
        if (verb == "check")
            return check_listing(options);
        std::cerr << usage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "jutick-gen: " << error.what() << "\n";
        return 1;
    }
}
