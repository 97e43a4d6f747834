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
                   const std::string& stage, int columns, std::vector<Attempt>& attempts) {
    write_file(path.string(), problem.text);
    SolverAnswer answer = run_solver(SolverRun{cell, path.string(), z3, problem.symbols});
    fs::path model = path;
    model.replace_extension(".model");
    write_file(model.string(), answer.output);
    attempts.push_back({stage, columns, answer.sat, answer.rlimit_count, answer.seconds, path.string()});
    std::cout << cell << ": " << stage << " at " << columns << " columns: " << (answer.sat ? "sat" : "unsat")
              << ", rlimit count " << answer.rlimit_count << ", " << answer.seconds << " s\n";
    return answer;
}

}  // namespace

BuiltCell build_cell(const Subckt& cell, CellClass cls, const Rules& rules, const std::string& z3,
                     const std::string& work) {
    BuiltCell built;
    if (cls != CellClass::Core) {
        built.layout = draw_template_cell(cell, cls, rules);
        return built;
    }
    fs::create_directories(work);
    built.bound = diffusion_bound(cell);
    const int tried = static_cast<int>(rules.integer("solver.widths_tried"));
    for (int columns = built.bound; columns < built.bound + tried; ++columns) {
        const std::string stem = std::to_string(columns);
        Problem place = placement_problem(cell, columns, rules);
        SolverAnswer placed =
            solve(cell.name, fs::path(work) / ("place-" + stem + ".smt2"), place, z3, "placement", columns, built.attempts);
        if (!placed.sat)
            continue;
        Frame frame = make_frame(cell, read_placement(cell, columns, placed), rules);
        RoutingProblem route = routing_problem(cell, frame, rules);
        SolverAnswer routed = solve(cell.name, fs::path(work) / ("route-" + stem + ".smt2"), route.problem, z3,
                                    "routing", columns, built.attempts);
        if (!routed.sat)
            continue;
        built.layout = draw_cell(cell, frame, read_routing(cell, frame, route, routed), rules);
        built.columns = columns;
        return built;
    }
    throw std::runtime_error(cell.name + ": no layout in " + std::to_string(tried) + " widths from " +
                             std::to_string(built.bound) + " gate columns");
}

}  // namespace jutick
