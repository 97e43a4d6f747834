// ---------------------------------------------------------------------------
// build.cpp : width search of one cell through placement and routing
// ---------------------------------------------------------------------------
#include "build.h"

#include <filesystem>
#include <iostream>
#include <stdexcept>

#include "files.h"
#include "frame.h"
#include "geometry.h"
#include "place.h"
#include "route.h"
#include "rules.h"
#include "solver.h"

namespace fs = std::filesystem;

namespace jutick {

namespace {

SolverAnswer solve(const std::string& cell, const fs::path& path, const Problem& problem, const std::string& z3,
                   Attempt attempt, std::vector<Attempt>& attempts) {
    write_file(path.string(), problem.text);
    attempt.problem = path.string();
    attempt.bytes = problem.text.size();
    SolverAnswer answer;
    try {
        answer = run_solver(SolverRun{cell, path.string(), z3, problem.symbols});
    } catch (const SolverError& error) {
        attempt.answer = error.answer();
        attempts.push_back(attempt);
        throw;
    }
    fs::path model = path;
    model.replace_extension(".model");
    write_file(model.string(), answer.output);
    attempt.sat = answer.sat;
    attempt.answer = answer.sat ? "sat" : "unsat";
    attempt.rlimit_count = answer.rlimit_count;
    attempt.seconds = answer.seconds;
    attempts.push_back(attempt);
    std::cout << cell << ": " << attempt.stage << " at " << attempt.columns << " columns, attempt "
              << attempt.placement << ": " << (answer.sat ? "sat" : "unsat") << ", rlimit count "
              << answer.rlimit_count << ", " << answer.seconds << " s\n";
    return answer;
}

Attempt placement_attempt(int columns, int number) {
    Attempt attempt;
    attempt.stage = "placement";
    attempt.columns = columns;
    attempt.placement = number;
    return attempt;
}

}  // namespace

BuiltCell build_cell(const Subckt& cell, CellClass cls, const Rules& rules, const std::string& z3,
                     const std::string& work) {
    BuiltCell built;
    build_cell(cell, cls, rules, z3, work, built);
    return built;
}

void build_cell(const Subckt& cell, CellClass cls, const Rules& rules, const std::string& z3, const std::string& work,
                BuiltCell& built) {
    if (cls != CellClass::Core) {
        built.layout = draw_template_cell(cell, cls, rules);
        return;
    }
    fs::create_directories(work);
    built.bound = diffusion_bound(cell);
    const int tried = static_cast<int>(rules.integer("solver.widths_tried"));
    const int placements = static_cast<int>(rules.integer("solver.placements_tried"));
    for (int columns = built.bound; columns < built.bound + tried; ++columns) {
        std::vector<Placement> excluded;
        for (int attempt = 1; attempt <= placements; ++attempt) {
            const std::string stem = std::to_string(columns) + "-" + std::to_string(attempt);
            Problem place = placement_problem(cell, columns, rules, excluded);
            SolverAnswer placed = solve(cell.name, fs::path(work) / ("place-" + stem + ".smt2"), place, z3,
                                        placement_attempt(columns, attempt), built.attempts);
            if (!placed.sat)
                break;
            Placement placement = read_placement(cell, columns, placed);
            Frame frame = make_frame(cell, placement, rules);
            RoutingProblem route = routing_problem(cell, frame, rules);
            Attempt routing = placement_attempt(columns, attempt);
            routing.stage = "routing";
            routing.candidates = route.size.candidates;
            routing.all_pairs = route.size.all_pairs;
            routing.near_pairs = route.size.near_pairs;
            SolverAnswer routed = solve(cell.name, fs::path(work) / ("route-" + stem + ".smt2"), route.problem, z3,
                                        routing, built.attempts);
            if (!routed.sat) {
                excluded.push_back(placement);
                continue;
            }
            built.layout = draw_cell(cell, frame, read_routing(cell, frame, route, routed), rules);
            built.columns = columns;
            return;
        }
    }
    throw std::runtime_error(cell.name + ": no layout in " + std::to_string(tried) + " widths from " +
                             std::to_string(built.bound) + " gate columns");
}

}  // namespace jutick
