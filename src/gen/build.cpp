// ---------------------------------------------------------------------------
// build.cpp : a cell through placement and routing, by open search or by
//             replaying the search's record
// ---------------------------------------------------------------------------
#include "build.h"

#include <algorithm>
#include <filesystem>
#include <iostream>
#include <set>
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

std::string call_name(const Attempt& attempt) { return call_text(attempt.stage, attempt.columns, attempt.placement); }

// Writes `text` to `path`, runs z3 on it and notes the call in `attempts`.
SolverAnswer solve(const std::string& cell, const fs::path& path, const std::string& text,
                   const std::vector<std::string>& symbols, const std::string& z3, Attempt attempt,
                   std::vector<Attempt>& attempts) {
    write_file(path.string(), text);
    attempt.problem = path.string();
    attempt.bytes = text.size();
    SolverAnswer answer;
    try {
        answer = run_solver(SolverRun{cell, path.string(), z3, symbols});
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
    std::cout << cell << ": " << call_name(attempt) << (attempt.certificate ? " (certificate)" : "") << ", seed "
              << attempt.seed << ": " << attempt.answer << ", rlimit count " << answer.rlimit_count << ", "
              << answer.seconds << " s\n";
    return answer;
}

// `path` with `tag` before its extension: route-3-1.smt2 -> route-3-1-seed7.smt2
fs::path tagged(const fs::path& path, const std::string& tag) {
    return path.parent_path() / (path.stem().string() + "-" + tag + path.extension().string());
}

// the declared Bools that the answer sets true, in declaration order
std::vector<std::string> true_bools(const std::vector<std::string>& bools, const SolverAnswer& answer) {
    std::vector<std::string> model;
    for (const std::string& symbol : bools) {
        auto value = answer.model.find(symbol);
        if (value != answer.model.end() && value->second == "true")
            model.push_back(symbol);
    }
    return model;
}

// Who decides which calls are made: the open search, or a record of it.
class Calls {
public:
    virtual ~Calls() = default;
    // whether the search goes on at this width, and with this attempt
    virtual bool more_widths(int columns) = 0;
    virtual bool more_attempts(int columns, int attempt) = 0;
    // z3 on `problem`, whose text is as the build writes it
    virtual SolverAnswer call(const Attempt& attempt, const std::string& excluded, const Problem& problem,
                              const fs::path& path) = 0;
    virtual void routed(int columns) = 0;
    // no width routed: throws
    virtual void none() = 0;
};

class OpenSearch : public Calls {
public:
    OpenSearch(const Subckt& cell, const Rules& rules, const std::string& z3, BuiltCell& built,
               SearchRecord& record, int jobs)
        : cell_(cell), z3_(z3), built_(built), record_(record),
          widths_(rules.numbers().solver.widths_tried), placements_(rules.numbers().solver.placements_tried),
          seeds_(rules.numbers().solver.seeds), jobs_(jobs) {
        if (jobs < 1)
            throw std::runtime_error(cell.name + ": the search needs at least 1 job, not " + std::to_string(jobs));
        start_record(record_, cell.name, rules);
        record_.start_columns = cell.options.start_columns;
    }

    bool more_widths(int columns) override {
        routed_ = 0;
        return columns < built_.start + widths_;
    }
    bool more_attempts(int, int) override { return routed_ < placements_; }

    SolverAnswer call(const Attempt& attempt, const std::string& excluded, const Problem& problem,
                      const fs::path& path) override {
        RecordedCall call;
        call.stage = attempt.stage;
        call.columns = attempt.columns;
        call.attempt = attempt.placement;
        call.splits = attempt.splits;
        call.excluded = excluded;
        const bool routing = attempt.stage == "routing";
        if (routing)
            ++routed_;

        // one run for each seed, side by side
        const std::vector<long> seeds = routing ? seeds_ : std::vector<long>{seeds_.front()};
        std::vector<SolverRun> runs;
        std::vector<Attempt> tries;
        for (long seed : seeds) {
            const fs::path file = routing ? tagged(path, "seed" + std::to_string(seed)) : path;
            const std::string text =
                with_limit(with_seed(problem.text, seed), record_.build_limit, record_.search_limit);
            write_file(file.string(), text);
            runs.push_back(SolverRun{cell_.name, file.string(), z3_, problem.symbols});
            Attempt tried = attempt;
            tried.seed = seed;
            tried.problem = file.string();
            tried.bytes = text.size();
            tries.push_back(tried);
        }
        const std::vector<SolverOutcome> outcomes = run_solvers(runs, jobs_);

        size_t chosen = seeds.size();
        for (size_t i = 0; i < seeds.size(); ++i) {
            if (outcomes[i].canceled)
                continue;
            Attempt& tried = tries[i];
            if (outcomes[i].answer) {
                const SolverAnswer& answer = *outcomes[i].answer;
                fs::path model = tried.problem;
                write_file(model.replace_extension(".model").string(), answer.output);
                tried.sat = answer.sat;
                tried.answer = answer.sat ? "sat" : "unsat";
                tried.rlimit_count = answer.rlimit_count;
                tried.seconds = answer.seconds;
                chosen = std::min(chosen, i);
            } else {
                tried.answer = outcomes[i].error->answer();
            }
            built_.attempts.push_back(tried);
            std::cout << cell_.name << ": " << call_name(tried) << ", seed " << tried.seed << ": " << tried.answer;
            if (tried.rlimit_count >= 0)
                std::cout << ", rlimit count " << tried.rlimit_count << ", " << tried.seconds << " s";
            std::cout << "\n";
        }

        // no seed decided: the first seed's answer ends the search
        if (chosen == seeds.size()) {
            call.seed = seeds.front();
            call.hash = problem_hash(with_seed(problem.text, call.seed));
            call.answer = outcomes.front().error->answer();
            record_.calls.push_back(call);
            record_.failure = call_name(attempt) + ": solver answered " + call.answer;
            throw *outcomes.front().error;
        }

        const SolverAnswer& answer = *outcomes[chosen].answer;
        call.seed = seeds[chosen];
        const std::string text = with_seed(problem.text, call.seed);
        call.hash = problem_hash(text);
        call.rlimit_count = answer.rlimit_count;
        call.answer = answer.sat ? "sat" : "unsat";
        if (!answer.sat) {
            call.replay_count = answer.rlimit_count;
            record_.calls.push_back(call);
            return answer;
        }

        // the certificate, as the build will replay it
        const std::vector<std::string> bools = declared_bools(text);
        call.model = true_bools(bools, answer);
        Attempt certificate = tries[chosen];
        certificate.certificate = true;
        std::vector<Attempt> replayed;
        std::string refused;
        try {
            const SolverAnswer check =
                solve(cell_.name, tagged(tries[chosen].problem, "certificate"), with_model(text, bools, call.model),
                      problem.symbols, z3_, certificate, replayed);
            if (check.sat)
                call.replay_count = check.rlimit_count;
            else
                refused = "unsat";
        } catch (const SolverError& error) {
            refused = error.answer();
        }
        record_.calls.push_back(call);
        if (!refused.empty()) {
            record_.failure = call_name(attempt) + ": the certificate of its model answered " + refused +
                              " with the build's limit";
            throw std::runtime_error(cell_.name + ": " + record_.failure);
        }
        return answer;
    }

    void routed(int columns) override { record_.layout_columns = columns; }

    void none() override {
        record_.failure = "no layout in " + std::to_string(widths_) + " widths from " + std::to_string(built_.start) +
                          " gate columns";
        throw std::runtime_error(cell_.name + ": " + record_.failure);
    }

private:
    const Subckt& cell_;
    std::string z3_;
    BuiltCell& built_;
    SearchRecord& record_;
    int widths_, placements_;
    std::vector<long> seeds_;
    int jobs_;
    int routed_ = 0;   // routing calls at this width
};

class Replay : public Calls {
public:
    Replay(const Subckt& cell, const Rules& rules, const std::string& z3, BuiltCell& built,
           const SearchRecord& record, const std::string& path)
        : cell_(cell), z3_(z3), built_(built), record_(record), path_(path),
          limit_(rules.numbers().solver.rlimit), seeds_(rules.numbers().solver.seeds) {
        if (record.cell != cell.name)
            throw fail("the record is of cell " + record.cell);
        if (record.build_limit != limit_)
            throw fail("the record was made for a build limit of " + std::to_string(record.build_limit) +
                       " and the rule file sets " + std::to_string(limit_) + again());
        if (record.start_columns != cell.options.start_columns)
            throw fail("the record starts at " + start_text(record.start_columns) + " and the cell's options at " +
                       start_text(cell.options.start_columns) + again());
    }

    bool more_widths(int columns) override {
        if (next_ == record_.calls.size())
            throw ended();
        const RecordedCall& call = record_.calls[next_];
        if (call.columns != columns)
            throw fail("the search goes on at " + std::to_string(columns) + " columns and the record at " +
                       std::to_string(call.columns) + ": it does not follow the search's order" + again());
        return true;
    }

    bool more_attempts(int columns, int attempt) override {
        if (next_ == record_.calls.size())
            throw ended();
        const RecordedCall& call = record_.calls[next_];
        if (call.columns != columns)
            return false;
        if (call.stage != "placement" || call.attempt != attempt)
            throw fail("the search makes placement attempt " + std::to_string(attempt) + " at " +
                       std::to_string(columns) + " columns and the record " + recorded(call) +
                       ": it does not follow the search's order" + again());
        return true;
    }

    SolverAnswer call(const Attempt& attempt, const std::string& excluded, const Problem& problem,
                      const fs::path& path) override {
        if (next_ == record_.calls.size())
            throw fail("the record ends before " + call_name(attempt));
        const RecordedCall& call = record_.calls[next_];
        const std::string where = call_name(attempt) + ": ";
        if (call.stage != attempt.stage || call.columns != attempt.columns || call.attempt != attempt.placement)
            throw fail(where + "the record has " + recorded(call) + " here: it does not follow the search's order" +
                       again());
        if (call.stage == "placement" && call.splits != attempt.splits)
            throw fail(where + "the search allows " + std::to_string(attempt.splits) + " split columns and the record " +
                       std::to_string(call.splits) + again());
        if (call.stage == "placement" && call.excluded != excluded)
            throw fail(where + "the search excludes " + excluded + " and the record " + call.excluded + again());
        if (std::find(seeds_.begin(), seeds_.end(), call.seed) == seeds_.end())
            throw fail(where + "the record's seed " + std::to_string(call.seed) + " is not in solver.seeds" + again());
        if (call.stage == "placement" && call.seed != seeds_.front())
            throw fail(where + "placement runs with seed " + std::to_string(seeds_.front()) + " and the record has " +
                       std::to_string(call.seed) + again());
        const std::string text = with_seed(problem.text, call.seed);
        const std::string hash = problem_hash(text);
        if (hash != call.hash)
            throw fail(where + "the problem's hash " + hash + " differs from the recorded " + call.hash +
                       ": the schematic or the rule file changed since the search" + again());
        if (call.answer != "sat" && call.answer != "unsat")
            throw fail(where + "the search did not decide this call (" + call.answer + ")");
        if (call.replay_count < 0)
            throw fail(where + "the search could not replay the certificate of this call" + again());
        const long long half = replay_limit(limit_);
        if (call.replay_count > half)
            throw fail(where + "the recorded call needs an rlimit count of " + std::to_string(call.replay_count) +
                       " as the build replays it, more than half of the build's limit of " + std::to_string(limit_));

        Attempt replayed = attempt;
        replayed.seed = call.seed;
        SolverAnswer answer;
        if (call.answer == "sat") {
            // the recorded model as assumptions
            const std::vector<std::string> bools = declared_bools(text);
            const std::set<std::string> declared(bools.begin(), bools.end());
            for (const std::string& symbol : call.model)
                if (!declared.count(symbol))
                    throw fail(where + "the record's model names " + symbol +
                               ", which the problem does not declare as Bool" + again());
            replayed.certificate = true;
            try {
                answer = solve(cell_.name, path, with_model(text, bools, call.model), problem.symbols, z3_, replayed,
                               built_.attempts);
            } catch (const SolverError& error) {
                throw fail(where + "the solver answered " + error.answer() + " and the record says sat (" +
                           path.string() + ")");
            }
        } else {
            answer = solve(cell_.name, path, text, problem.symbols, z3_, replayed, built_.attempts);
        }
        const std::string got = answer.sat ? "sat" : "unsat";
        if (got != call.answer)
            throw fail(where + "the solver answered " + got + " and the record says " + call.answer);
        if (answer.rlimit_count > half)
            throw fail(where + "the call needed an rlimit count of " + std::to_string(answer.rlimit_count) +
                       ", more than half of the build's limit of " + std::to_string(limit_) + " (recorded " +
                       std::to_string(call.replay_count) + ")");
        ++next_;
        return answer;
    }

    void routed(int columns) override {
        if (next_ != record_.calls.size())
            throw fail("the layout at " + std::to_string(columns) + " columns routed, and the record has " +
                       std::to_string(record_.calls.size() - next_) + " calls after it" + again());
        if (record_.layout_columns != columns)
            throw fail("the layout routed at " + std::to_string(columns) + " columns and the record says " +
                       (record_.layout_columns > 0 ? std::to_string(record_.layout_columns) : "none"));
    }

    // more_widths never answers false
    void none() override { throw ended(); }

private:
    RecordError ended() const {
        return fail(record_.layout_columns > 0
                        ? "the record ends before its layout at " + std::to_string(record_.layout_columns) + " columns"
                        : "the recorded search found no layout: " + record_.failure);
    }
    RecordError fail(const std::string& what) const {
        return RecordError(cell_.name + ": " + path_ + ": " + what);
    }
    std::string again() const { return "; run the search again: " + record_.command; }
    static std::string recorded(const RecordedCall& call) { return call_text(call.stage, call.columns, call.attempt); }
    static std::string start_text(int columns) {
        return columns > 0 ? std::to_string(columns) + " columns" : "the diffusion bound";
    }

    const Subckt& cell_;
    std::string z3_;
    BuiltCell& built_;
    const SearchRecord& record_;
    std::string path_;
    long long limit_;
    std::vector<long> seeds_;
    size_t next_ = 0;
};

Attempt attempt_at(const std::string& stage, int columns, int number, int splits = -1) {
    Attempt attempt;
    attempt.stage = stage;
    attempt.columns = columns;
    attempt.placement = number;
    attempt.splits = splits;
    return attempt;
}

// Widths from the start width upward. At each width the split columns
// start at the forced ones and every unsat raises the bound by one; a
// placement whose routing answers unsat is excluded and placement is
// solved again; a placement unsat with no bound left steps the width.
// `calls` says how far this goes.
void place_and_route(const Subckt& cell, const Rules& rules, const fs::path& work, BuiltCell& built, Calls& calls) {
    fs::create_directories(work);
    built.bound = diffusion_bound(cell);
    const int start = cell.options.start_columns;
    if (start > 0 && start < built.bound)
        throw std::runtime_error(cell.name + ": the start width of " + std::to_string(start) +
                                 " gate columns lies below the diffusion bound of " + std::to_string(built.bound) +
                                 " gate columns");
    built.start = std::max(start, built.bound);
    for (int columns = built.start; calls.more_widths(columns); ++columns) {
        std::vector<Placement> excluded;
        const int limit = split_limit(cell, columns);
        int splits = std::min(forced_splits(cell), limit);
        for (int attempt = 1; calls.more_attempts(columns, attempt); ++attempt) {
            const std::string stem = std::to_string(columns) + "-" + std::to_string(attempt);
            Problem place = placement_problem(cell, columns, rules, excluded, splits);
            SolverAnswer placed = calls.call(attempt_at("placement", columns, attempt, splits),
                                             placements_text(excluded), place, work / ("place-" + stem + ".smt2"));
            if (!placed.sat) {
                if (splits == limit)
                    break;
                ++splits;
                continue;
            }
            Placement placement = read_placement(cell, columns, placed);
            Frame frame = make_frame(cell, placement, rules);
            RoutingProblem route = routing_problem(cell, frame, rules);
            Attempt routing = attempt_at("routing", columns, attempt);
            routing.candidates = route.size.candidates;
            routing.all_pairs = route.size.all_pairs;
            routing.near_pairs = route.size.near_pairs;
            SolverAnswer routed = calls.call(routing, "-", route.problem, work / ("route-" + stem + ".smt2"));
            bool drawn = routed.sat;
            if (drawn) {
                try {
                    built.layout = draw_cell(cell, frame, read_routing(cell, frame, route, routed), rules);
                } catch (const DrawingRefused& refused) {
                    drawn = false;
                    for (auto it = built.attempts.rbegin(); it != built.attempts.rend(); ++it) {
                        if (it->stage != "routing" || it->columns != columns || it->placement != attempt)
                            break;
                        if (it->sat)
                            it->refused = refused.what();
                    }
                    std::cout << refused.what() << " (" << call_name(routing)
                              << ": drawing refused, placement excluded)\n";
                }
            }
            if (!drawn) {
                excluded.push_back(placement);
                splits = std::min(splits + 1, limit);
                continue;
            }
            built.columns = columns;
            calls.routed(columns);
            return;
        }
    }
    calls.none();
}

}  // namespace

void start_record(SearchRecord& record, const std::string& cell, const Rules& rules) {
    record.cell = cell;
    record.build_limit = rules.numbers().solver.rlimit;
    record.search_limit = rules.numbers().solver.search_rlimit;
    record.calls.clear();
    record.layout_columns = 0;
    record.failure.clear();
}

void end_record(SearchRecord& record, const std::string& why) {
    if (record.layout_columns > 0 || !record.failure.empty())
        return;
    record.failure = why.empty() ? "the search ended with no reason given" : why;
    std::replace(record.failure.begin(), record.failure.end(), '\n', ' ');
}

void search_cell(const Subckt& cell, const Rules& rules, const std::string& z3, const std::string& work,
                 BuiltCell& built, SearchRecord& record, int jobs) {
    OpenSearch calls(cell, rules, z3, built, record, jobs);
    try {
        place_and_route(cell, rules, work, built, calls);
    } catch (const std::exception& error) {
        end_record(record, error.what());
        throw;
    }
}

BuiltCell search_cell(const Subckt& cell, const Rules& rules, const std::string& z3, const std::string& work,
                      int jobs) {
    BuiltCell built;
    SearchRecord record;
    search_cell(cell, rules, z3, work, built, record, jobs);
    return built;
}

void build_cell(const Subckt& cell, CellClass cls, const Rules& rules, const std::string& z3, const std::string& work,
                const SearchRecord* record, const std::string& record_path, BuiltCell& built) {
    if (cls != CellClass::Core) {
        built.layout = draw_template_cell(cell, cls, rules);
        return;
    }
    if (!record)
        throw RecordError(cell.name + ": a core cell is built only from its search record");
    Replay calls(cell, rules, z3, built, *record, record_path);
    place_and_route(cell, rules, work, built, calls);
}

}  // namespace jutick
