// ---------------------------------------------------------------------------
// test_search.cpp : the search record, its reader, and the replaying build
// ---------------------------------------------------------------------------
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <regex>
#include <set>

#include "build.h"
#include "frame.h"
#include "gen_helpers.h"
#include "place.h"
#include "route.h"
#include "search.h"
#include "solver.h"

using namespace jutick;
using namespace jutick_test;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string inverter_text =
    ".subckt JU_INV_X1 A Y VDD VSS\n"
    "XMN Y A VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1\n"
    "XMP Y A VDD VDD sg13_lv_pmos w=0.68u l=0.13u ng=1\n"
    ".ends JU_INV_X1\n";

Subckt inverter(const Rules& rules, const std::string& text = inverter_text) {
    return parse_subckt(text, "inverter", "JU_INV_X1", rules);
}

// `text` with the first match of `pattern` replaced; the test fails where
// nothing matches
std::string edited(const std::string& text, const std::string& pattern, const std::string& replacement) {
    std::regex expression(pattern);
    if (!std::regex_search(text, expression))
        FAIL("no match for " << pattern);
    return std::regex_replace(text, expression, replacement, std::regex_constants::format_first_only);
}

// One open search of the inverter, shared by the replay tests: its record
// as text and its layout.
struct Searched {
    std::string text;
    CellLayout layout;
};

Searched search_inverter(const Rules& rules, const Scratch& scratch) {
    BuiltCell built;
    SearchRecord record;
    record.command = "jutick-gen search (test)";
    search_cell(inverter(rules), rules, pinned_z3(), scratch.file("search"), built, record);
    return {format_record(record), built.layout};
}

// A stand-in for z3 in `scratch`: a shell script whose `body` sees the
// problem file as $problem and the pinned z3 as $z3.
std::string fake_z3(const Scratch& scratch, const std::string& name, const std::string& body) {
    const std::string path = scratch.file(name);
    std::ofstream(path) << "#!/bin/sh\n"
                        << "z3='" << pinned_z3() << "'\n"
                        << "for problem; do :; done\n"
                        << body;
    std::filesystem::permissions(path, std::filesystem::perms::owner_all);
    return path;
}

// A z3 that prints `answer` for a routing problem that also meets the
// shell test `also` ("true" for every one) and runs the pinned z3 otherwise.
std::string routing_answers(const Scratch& scratch, const std::string& name, const std::string& also,
                            const std::string& answer) {
    return fake_z3(scratch, name,
                   "if grep -q '^; routing of' \"$problem\" && " + also + "; then\n"
                   "  printf '" + answer + "\\n(:reason-unknown \"canceled\")\\n(:rlimit-count 5)\\n'\n"
                   "  exit 0\n"
                   "fi\n"
                   "exec \"$z3\" \"$@\"\n");
}

// answers unknown for a routing problem that sets the seed `seed`
std::string undecided_with_seed(const Scratch& scratch, long seed) {
    return routing_answers(scratch, "z3_undecided_" + std::to_string(seed),
                           "grep -qx '(set-option :smt.random_seed " + std::to_string(seed) + ")' \"$problem\"",
                           "unknown");
}

std::string read_text(const std::string& path) {
    std::ifstream in(path);
    if (!in)
        FAIL("cannot read " << path);
    return std::string(std::istreambuf_iterator<char>(in), {});
}

// the same shapes, in the same order
void require_same_shapes(const CellLayout& built, const CellLayout& drawn) {
    REQUIRE(built.shapes.size() == drawn.shapes.size());
    for (size_t i = 0; i < drawn.shapes.size(); ++i) {
        CHECK(built.shapes[i].layer == drawn.shapes[i].layer);
        CHECK(built.shapes[i].rect == drawn.shapes[i].rect);
        CHECK(built.shapes[i].net == drawn.shapes[i].net);
    }
}

// the names of the first model line after a call line matching `call`
std::vector<std::string> model_of(const std::string& text, const std::string& call) {
    std::smatch found;
    if (!std::regex_search(text, found, std::regex("\n" + call + "[^\n]*\nmodel [0-9]+ ([^\n]*)\n")))
        FAIL("no model after a call matching " << call);
    std::istringstream words(found[1].str());
    return {std::istream_iterator<std::string>(words), std::istream_iterator<std::string>()};
}

// the build from record `text`, written to a file in `scratch`
BuiltCell replay(const Subckt& cell, const Rules& rules, const Scratch& scratch, const std::string& text) {
    const std::string path = scratch.file("JU_INV_X1.search");
    std::ofstream(path) << text;
    SearchRecord record = read_record(path);
    BuiltCell built;
    build_cell(cell, CellClass::Core, rules, pinned_z3(), scratch.file("replay"), &record, path, built);
    return built;
}

// the inverter searched once in its own folder, and replays of edited records
struct SearchedInverter {
    Rules rules = rule_file();
    Scratch scratch;
    Searched searched;

    explicit SearchedInverter(const std::string& folder) : scratch(folder), searched(search_inverter(rules, scratch)) {}

    BuiltCell replay_text(const std::string& text) const { return replay(inverter(rules), rules, scratch, text); }
    BuiltCell replay_edited(const std::string& pattern, const std::string& replacement) const {
        return replay_text(edited(searched.text, pattern, replacement));
    }
};

const std::string good_record =
    "# generated by jutick-gen, with: jutick-gen search --cell X\n"
    "# comment\n"
    "cell X\n"
    "limits search 400000000 build 20000000\n"
    "start 0\n"
    "call placement columns 2 attempt 1 splits 0 excluded - seed 7 hash 0123456789abcdef rlimit 100 replay 150 answer sat\n"
    "model 2 p_0_0 p_1_1\n"
    "call routing columns 2 attempt 1 seed 3 hash 0123456789abcdef rlimit 5000 replay 5000 answer unsat\n"
    "call placement columns 2 attempt 2 splits 1 excluded 0,1f;1f,0 seed 7 hash fedcba9876543210 rlimit 120 replay 160 answer sat\n"
    "model 3 p_0_1 p_1_0 flip_1\n"
    "call routing columns 2 attempt 2 seed 4 hash 00000000000000ff rlimit 6000 replay 900 answer sat\n"
    "model 1 l_0_0_2_0\n"
    "layout 2 columns\n";

}  // namespace

// ---- the record's text -------------------------------------------------------

TEST_CASE("search record: FNV-1a hash of known strings", "[search]") {
    // the published test vectors of 64-bit FNV-1a
    CHECK(problem_hash("") == "cbf29ce484222325");
    CHECK(problem_hash("a") == "af63dc4c8601ec8c");
    CHECK(problem_hash("foobar") == "85944171f73967e8");
}

TEST_CASE("search record: written and read back unchanged", "[search]") {
    SearchRecord record = parse_record(good_record, "good");
    CHECK(record.cell == "X");
    CHECK(record.command == "jutick-gen search --cell X");
    CHECK(record.search_limit == 400000000);
    CHECK(record.build_limit == 20000000);
    CHECK(record.start_columns == 0);
    REQUIRE(record.calls.size() == 4);
    CHECK(record.calls[2].excluded == "0,1f;1f,0");
    CHECK(record.calls[0].splits == 0);
    CHECK(record.calls[2].splits == 1);
    CHECK(record.calls[1].answer == "unsat");
    CHECK(record.calls[3].rlimit_count == 6000);
    CHECK(record.calls[3].replay_count == 900);
    CHECK(record.calls[1].replay_count == 5000);
    CHECK(record.calls[0].seed == 7);
    CHECK(record.calls[1].seed == 3);
    CHECK(record.calls[3].seed == 4);
    CHECK(record.calls[0].model == std::vector<std::string>{"p_0_0", "p_1_1"});
    CHECK(record.calls[1].model.empty());
    CHECK(record.calls[2].model == std::vector<std::string>{"p_0_1", "p_1_0", "flip_1"});
    CHECK(record.layout_columns == 2);
    SearchRecord again = parse_record(format_record(record), "again");
    CHECK(format_record(again) == format_record(record));
    // the same lines, the generator's own comments apart
    const std::string written = format_record(record);
    CHECK(written.substr(written.find("\ncell X")) == good_record.substr(good_record.find("\ncell X")));

    // a start width, and a sat whose certificate the search could not replay
    record.start_columns = 12;
    record.calls.back().replay_count = -1;
    SearchRecord started = parse_record(format_record(record), "started");
    CHECK(started.start_columns == 12);
    CHECK(started.calls.back().replay_count == -1);
    CHECK_THAT(format_record(record), ContainsSubstring("\nstart 12\n") &&
                                          ContainsSubstring("rlimit 6000 replay - answer sat\nmodel 1 l_0_0_2_0\n"));

    // a search that stopped on an undecided call
    record.calls.back().answer = "unknown (canceled)";
    record.calls.back().rlimit_count = -1;
    record.calls.back().model.clear();
    record.layout_columns = 0;
    record.failure = "routing at 2 columns, attempt 2: solver answered unknown (canceled)";
    SearchRecord none = parse_record(format_record(record), "none");
    CHECK(none.calls.back().answer == "unknown (canceled)");
    CHECK(none.calls.back().rlimit_count == -1);
    CHECK(none.failure == record.failure);
}

TEST_CASE("search record: placements as the record writes them", "[search]") {
    Placement first{2, {0, 1}, {false, true}};
    Placement second{2, {1, 0}, {true, false}};
    CHECK(placements_text({}) == "-");
    CHECK(placements_text({first, second}) == "0,1f;1f,0");
}

TEST_CASE("search record: a garbled or truncated record fails, naming its line", "[search]") {
    struct Case {
        const char* what;
        std::string text;
        const char* says;
    };
    const std::string header = "# generated by jutick-gen, with: x\ncell X\nlimits search 4 build 2\n";
    const std::vector<Case> cases = {
        {"empty", "", "the search record is empty"},
        {"another generator", edited(good_record, "jutick-gen, with", "magic, with"), ":1: the first line"},
        {"no command", edited(good_record, ", with: [^\n]*", ""), ":1: the first line gives no command"},
        {"unknown line", edited(good_record, "\ncell X", "\ncel X"), ":3: an unknown line"},
        {"limits garbled", edited(good_record, "build 20000000", "build 2e7"), ":4: a garbled limits line"},
        {"no start line", edited(good_record, "start 0\n", ""), ":5: a call before the cell, limits and start lines"},
        {"start garbled", edited(good_record, "start 0", "start x"), ":5: a garbled start line"},
        {"start negative", edited(good_record, "start 0", "start -2"), ":5: a garbled start line"},
        {"start just past 1000", edited(good_record, "start 0", "start 1001"), ":5: a garbled start line"},
        {"start twice", edited(good_record, "start 0\n", "start 0\nstart 0\n"), ":6: a garbled start line"},
        {"start before limits", edited(good_record, "(limits[^\n]*)\n(start 0)", "$2\n$1"), ":4: a garbled start line"},
        {"short hash", edited(good_record, "hash 0123456789abcdef", "hash 0123456789abcde"), ":6: a call with a garbled hash"},
        {"upper-case hash", edited(good_record, "hash 0123456789abcdef", "hash 0123456789ABCDEF"), ":6: a call with a garbled hash"},
        {"count garbled", edited(good_record, "rlimit 100 ", "rlimit 1x0 "), ":6: a call with a garbled rlimit count"},
        {"replay count garbled", edited(good_record, "replay 150 ", "replay 1.5 "), ":6: a call with a garbled replay count"},
        {"seed garbled", edited(good_record, "seed 7", "seed -7"), ":6: a call with a garbled seed"},
        {"seed past 32 bits", edited(good_record, "seed 7", "seed 4294967296"), ":6: a call with a garbled seed"},
        {"no seed", edited(good_record, "seed 7 ", ""), ":6: a call with fields missing"},
        {"no replay count", edited(good_record, "replay 150 ", ""), ":6: a call with fields missing"},
        {"no answer", edited(good_record, " answer sat\n", "\n"), ":6: a call with fields missing"},
        {"fields swapped", edited(good_record, "columns 2 attempt 1 splits", "attempt 1 columns 2 splits"), ":6: a call whose field 1"},
        {"seed after hash", edited(good_record, "seed 7 (hash [0-9a-f]+)", "$1 seed 7"), ":6: a call whose field 5 is not seed"},
        {"no split bound", edited(good_record, "attempt 1 splits 0 excluded", "attempt 1 excluded"), ":6: a call with fields missing"},
        {"split bound garbled", edited(good_record, "splits 0", "splits -1"), ":6: a call with a garbled split bound"},
        {"split bound just past 1000", edited(good_record, "splits 0", "splits 1001"), ":6: a call with a garbled split bound"},
        {"unknown stage", edited(good_record, "call routing", "call drawing"), ":8: a call of no known stage"},
        {"exclusions garbled", edited(good_record, "0,1f;1f,0", "0,f;1f,0"), ":9: a call with garbled exclusions"},
        {"undecided with a count", edited(good_record, "rlimit 6000 replay 900 answer sat", "rlimit 6000 replay 900 answer unknown"), ":11: a call whose rlimit count"},
        {"decided without a count", edited(good_record, "rlimit 6000 replay 900 answer sat", "rlimit - replay 900 answer sat"), ":11: a call whose rlimit count"},
        {"undecided with a replay count", edited(good_record, "rlimit 6000 replay 900 answer sat", "rlimit - replay 900 answer unknown"), ":11: a call whose replay count"},
        {"unsat replayed with another count", edited(good_record, "rlimit 5000 replay 5000", "rlimit 5000 replay 4999"), ":8: a call whose replay count"},
        {"unsat without a replay count", edited(good_record, "rlimit 5000 replay 5000", "rlimit 5000 replay -"), ":8: a call whose replay count"},
        {"model count above its names", edited(good_record, "model 2 p_0_0 p_1_1", "model 3 p_0_0 p_1_1"), ":7: a model whose count differs from its 2 names"},
        {"model count below its names", edited(good_record, "model 2 p_0_0 p_1_1", "model 1 p_0_0 p_1_1"), ":7: a model whose count differs from its 2 names"},
        {"model name lost", edited(good_record, "model 2 p_0_0 p_1_1", "model 2 p_0_0"), ":7: a model whose count differs from its 1 names"},
        {"model count garbled", edited(good_record, "model 2 p_0_0", "model x p_0_0"), ":7: a model whose count differs"},
        {"model without a count", edited(good_record, "model 1 l_0_0_2_0", "model"), ":12: a model whose count differs from its 0 names"},
        {"model name garbled", edited(good_record, "p_1_1\n", "1p\n"), ":7: a model with a garbled name '1p'"},
        {"model name twice", edited(good_record, "p_1_1\n", "p_0_0\n"), ":7: a model that names p_0_0 twice"},
        {"model line missing", edited(good_record, "model 2 p_0_0 p_1_1\n", ""), ":7: a sat call without its model line"},
        {"last model line missing", edited(good_record, "model 1 l_0_0_2_0\n", ""), ":12: a sat call without its model line"},
        {"model line cut off", good_record.substr(0, good_record.find("model 1 l_0_0")), "a sat call without its model line"},
        {"model after unsat", edited(good_record, "(answer unsat\n)", "$1model 0\n"), ":9: a model line after no sat call"},
        {"model after a model", edited(good_record, "(model 2 p_0_0 p_1_1\n)", "$1$1"), ":8: a model line after no sat call"},
        {"zero columns", edited(good_record, "columns 2 attempt 1 seed", "columns 0 attempt 1 seed"), ":8: a call with a garbled width"},
        {"width past an int", edited(good_record, "columns 2 attempt 1 seed", "columns 4294967298 attempt 1 seed"), ":8: a call with a garbled width"},
        {"width just past 1000", edited(good_record, "columns 2 attempt 1 seed", "columns 1001 attempt 1 seed"), ":8: a call with a garbled width"},
        {"cut after a call", good_record.substr(0, good_record.find("layout")), "no layout or none line"},
        {"cut in a line", good_record.substr(0, good_record.find("rlimit 6000")), ":11: a call with fields missing"},
        {"line after the end", good_record + "layout 2 columns\n", ":14: a line after the result line"},
        {"call before limits", edited(good_record, "limits search 400000000 build 20000000\nstart 0\n", ""), ":4: a call before"},
        {"no calls", header + "start 0\nlayout 2 columns\n", ":5: a layout in a record without calls"},
        {"none before limits", "# generated by jutick-gen, with: x\ncell X\nnone no subcircuit X\n", ":3: a result line before the cell, limits and start lines"},
        {"none before start", header + "none no subcircuit X\n", ":4: a result line before the cell, limits and start lines"},
        {"layout alone", "# generated by jutick-gen, with: x\nlayout 2 columns\n", ":2: a result line before the cell, limits and start lines"},
    };
    for (const Case& c : cases) {
        INFO(c.what);
        REQUIRE_THROWS_AS(parse_record(c.text, "rec"), RecordError);
        CHECK_THROWS_WITH(parse_record(c.text, "rec"), ContainsSubstring(c.says) && ContainsSubstring("rec"));
    }
}

TEST_CASE("search record: a missing file fails", "[search]") {
    Scratch scratch("record_missing");
    CHECK_THROWS_WITH(read_record(scratch.file("absent.search")),
                      ContainsSubstring("absent.search: no search record"));
}

TEST_CASE("search record: the search's limit replaces the build's on the second line only", "[search]") {
    const std::string text = "; title\n(set-option :rlimit 20000000)\n(assert true)\n";
    CHECK(with_limit(text, 20000000, 400000000) == "; title\n(set-option :rlimit 400000000)\n(assert true)\n");
    CHECK_THROWS(with_limit(text, 30000000, 400000000));
    CHECK_THROWS(with_limit("(set-option :rlimit 20000000)\n", 20000000, 400000000));
}

TEST_CASE("search record: a seed replaces both seed lines, and a problem without them fails", "[search]") {
    const std::string text = "; title\n(set-option :rlimit 20000000)\n(set-option :smt.random_seed 7)\n"
                             "(set-option :sat.random_seed 7)\n(set-logic ALL)\n";
    CHECK(with_seed(text, 3) == "; title\n(set-option :rlimit 20000000)\n(set-option :smt.random_seed 3)\n"
                                "(set-option :sat.random_seed 3)\n(set-logic ALL)\n");
    CHECK(with_seed(text, 7) == text);
    CHECK_THROWS_WITH(with_seed(edited(text, "\\(set-option :smt[^\n]*\n", ""), 3),
                      ContainsSubstring("no line (set-option :smt.random_seed"));
    CHECK_THROWS_WITH(with_seed(edited(text, "\\(set-option :sat[^\n]*\n", ""), 3),
                      ContainsSubstring("no line (set-option :sat.random_seed"));
    CHECK_THROWS_WITH(with_seed(edited(text, "smt.random_seed 7", "smt.random_seed x"), 3),
                      ContainsSubstring("garbled line (set-option :smt.random_seed x)"));
    CHECK_THROWS(with_seed(text, -1));

    // the problems carry the first seed of the rule file
    const Rules rules = rule_file();
    const std::vector<long>& seeds = rules.numbers().solver.seeds;
    REQUIRE(seeds.size() > 1);
    const std::string placement = placement_problem(inverter(rules), 1, rules).text;
    CHECK(with_seed(placement, seeds.front()) == placement);
    CHECK(with_seed(placement, seeds[1]) != placement);
}

TEST_CASE("certificate: the recorded model as assumptions in place of the final check-sat", "[search]") {
    const std::string text = "; t\n(declare-const a Bool)\n(declare-const n Int)\n(declare-const b Bool)\n"
                             "(define-fun c () Bool (and a b))\n(assert (or a b))\n(check-sat)\n"
                             "(get-info :reason-unknown)\n";
    const std::vector<std::string> bools = declared_bools(text);
    CHECK(bools == std::vector<std::string>{"a", "b"});
    CHECK(with_model(text, bools, {"b"}) ==
          edited(text, "\\(check-sat\\)", "(check-sat-assuming ((not a) b))"));
    CHECK(with_model(text, bools, {}) == edited(text, "\\(check-sat\\)", "(check-sat-assuming ((not a) (not b)))"));
    CHECK_THROWS_WITH(with_model(text, bools, {"n"}), ContainsSubstring("names n, which the problem does not declare as Bool"));
    CHECK_THROWS_WITH(with_model(text, bools, {"c"}), ContainsSubstring("names c, which"));
    CHECK_THROWS_WITH(with_model(edited(text, "\\(check-sat\\)\n", ""), bools, {"a"}),
                      ContainsSubstring("no (check-sat) line"));

    // every declared constant of a placement problem is a Bool
    const Rules rules = rule_file();
    const Problem placement = placement_problem(inverter(rules), 2, rules);
    CHECK(declared_bools(placement.text) == placement.symbols);
}

// ---- problem text and net numbers ---------------------------------------------

TEST_CASE("net numbers: a schematic whose ports are renamed or reordered gives the same problems", "[search]") {
    Rules rules = rule_file();
    Subckt cell = case_cell("gates.sp", "AOI21", rules);
    // the same cell read from a copy with every port renamed, and the port list reordered
    std::ifstream in(root + "/tests/cases/gen/gates.sp");
    std::string text(std::istreambuf_iterator<char>(in), {});
    const size_t begin = text.find(".subckt AOI21 ");
    REQUIRE(begin != std::string::npos);
    std::string copy = text.substr(begin, text.find(".ends", begin) + 5 - begin);
    const std::string header = copy.substr(0, copy.find('\n'));
    std::string renamed = copy;
    for (const std::string& port : cell.ports) {
        if (port == "VDD" || port == "VSS")
            continue;
        renamed = std::regex_replace(renamed, std::regex("\\b" + port + "\\b"), "port_" + port);
    }
    std::string reordered_header = ".subckt AOI21 VSS VDD";
    for (auto port = cell.ports.rbegin(); port != cell.ports.rend(); ++port)
        if (*port != "VDD" && *port != "VSS")
            reordered_header += " port_" + *port;
    renamed.replace(0, renamed.find('\n'), reordered_header);
    Subckt other = parse_subckt(renamed, "renamed", "AOI21", rules);
    REQUIRE(other.ports != cell.ports);

    for (int columns : {3, 4}) {
        CHECK(placement_problem(cell, columns, rules).text == placement_problem(other, columns, rules).text);
    }
    // one placement, routed in both
    Problem place = placement_problem(cell, 4, rules);
    Scratch scratch("renamed");
    std::ofstream(scratch.file("place.smt2")) << place.text;
    SolverAnswer answer = run_solver(SolverRun{"AOI21", scratch.file("place.smt2"), pinned_z3(), place.symbols});
    REQUIRE(answer.sat);
    Placement placement = read_placement(cell, 4, answer);
    const std::string routed = routing_problem(cell, make_frame(cell, placement, rules), rules).problem.text;
    const std::string other_routed = routing_problem(other, make_frame(other, placement, rules), rules).problem.text;
    CHECK(routed == other_routed);
}

// ---- the replaying build -----------------------------------------------------

TEST_CASE("replay: the build from a record draws what the search drew", "[search][build]") {
    SearchedInverter s("replay_same");
    BuiltCell built = s.replay_text(s.searched.text);
    require_same_shapes(built.layout, s.searched.layout);
    // both sat calls replayed as certificates, with the first seed
    REQUIRE(built.attempts.size() == 2);
    for (const Attempt& attempt : built.attempts) {
        CHECK(attempt.certificate);
        CHECK(attempt.seed == s.rules.numbers().solver.seeds.front());
        CHECK_THAT(read_text(attempt.problem), ContainsSubstring("\n(check-sat-assuming (") &&
                                                   !ContainsSubstring("\n(check-sat)\n"));
    }
    CHECK_THAT(s.searched.text, ContainsSubstring("\nstart 0\n"));
}

TEST_CASE("replay: a sat call's record holds its model, and the certificate's count is recorded", "[search][build]") {
    SearchedInverter s("replay_model");
    const SearchRecord record = parse_record(s.searched.text, "searched");
    REQUIRE(record.calls.size() == 2);
    for (const RecordedCall& call : record.calls) {
        CHECK(call.answer == "sat");
        CHECK_FALSE(call.model.empty());
        CHECK(call.replay_count > 0);
    }
    // the placement's model: one column for each device
    CHECK(record.calls[0].model.size() >= 2);
    for (const std::string& symbol : record.calls[0].model)
        CHECK(std::regex_match(symbol, std::regex("p_[01]_0|flip_[01]")));
}

TEST_CASE("replay: an edited model answers unsat and fails the build", "[search][build]") {
    SearchedInverter s("replay_edited_model");
    // the placement's p_0_0 swapped for a flip the search left false: device 0 then has no column
    const std::vector<std::string> placed = model_of(s.searched.text, "call placement columns 1 attempt 1");
    REQUIRE(std::find(placed.begin(), placed.end(), "p_0_0") != placed.end());
    std::string flip = std::find(placed.begin(), placed.end(), "flip_0") == placed.end() ? "flip_0" : "flip_1";
    REQUIRE(std::find(placed.begin(), placed.end(), flip) == placed.end());
    CHECK_THROWS_WITH(s.replay_edited("(model [0-9]+ (?:[^\n]* )?)p_0_0\\b", "$1" + flip),
                      ContainsSubstring("placement at 1 columns, attempt 1: the solver answered unsat and the record says sat"));

    // the routing's last true symbol swapped for a second landing of a pin that already has one
    const std::vector<std::string> routed = model_of(s.searched.text, "call routing columns 1 attempt 1");
    std::smatch landing;
    std::string joined;
    for (const std::string& symbol : routed)
        joined += symbol + " ";
    REQUIRE(std::regex_search(joined, landing, std::regex("\\b(l_[0-9]+_[0-9]+)_([0-9]+)_([0-9]+) ")));
    std::string second;
    for (const std::string& symbol : declared_bools(read_text(s.scratch.file("search/route-1-1-seed7.smt2"))))
        if (symbol.rfind(landing[1].str() + "_", 0) == 0 && joined.find(symbol + " ") == std::string::npos)
            second = symbol;
    REQUIRE_FALSE(second.empty());
    REQUIRE(routed.back().rfind("l_", 0) != 0);
    CHECK_THROWS_WITH(s.replay_edited("(model [0-9]+ (?:[^\n]* )?)" + routed.back() + "\n(layout)", "$1" + second + "\n$2"),
                      ContainsSubstring("routing at 1 columns, attempt 1: the solver answered unsat and the record says sat"));
}

TEST_CASE("replay: a model that lost a name, or names a symbol the problem has no Bool for, fails", "[search][build]") {
    SearchedInverter s("replay_bad_model");
    // the count guards against a lost name
    CHECK_THROWS_AS(s.replay_edited("(model [0-9]+ [^ \n]+) [^ \n]+\n(call routing)", "$1\n$2"), RecordError);
    CHECK_THROWS_WITH(s.replay_edited("(model [0-9]+ [^ \n]+) [^ \n]+\n(call routing)", "$1\n$2"),
                      ContainsSubstring("a model whose count differs from its"));
    // a symbol not declared at all, and one declared as Int
    CHECK_THROWS_AS(s.replay_edited("(model [0-9]+ [^ \n]+) p_1_0\n", "$1 p_9_0\n"), RecordError);
    CHECK_THROWS_WITH(s.replay_edited("(model [0-9]+ [^ \n]+) p_1_0\n", "$1 p_9_0\n"),
                      ContainsSubstring("placement at 1 columns, attempt 1: the record's model names p_9_0, which the "
                                        "problem does not declare as Bool"));
    CHECK_THROWS_WITH(s.replay_edited("(call routing [^\n]*\nmodel [0-9]+) [^ \n]+", "$1 om_0_2"),
                      ContainsSubstring("routing at 1 columns, attempt 1: the record's model names om_0_2, which the "
                                        "problem does not declare as Bool"));
}

TEST_CASE("replay: a seed outside the rule file's list, or another seed than the search's, fails", "[search][build]") {
    SearchedInverter s("replay_seed");
    CHECK_THROWS_WITH(s.replay_edited("(call routing [^\n]*) seed 7 ", "$1 seed 5 "),
                      ContainsSubstring("routing at 1 columns, attempt 1: the record's seed 5 is not in solver.seeds"));
    CHECK_THROWS_WITH(s.replay_edited("(call placement [^\n]*) seed 7 ", "$1 seed 3 "),
                      ContainsSubstring("placement runs with seed 7 and the record has 3"));
    // the hash covers the seed
    CHECK_THROWS_WITH(s.replay_edited("(call routing [^\n]*) seed 7 ", "$1 seed 3 "),
                      ContainsSubstring("routing at 1 columns, attempt 1: the problem's hash") &&
                          ContainsSubstring("differs from the recorded"));
    // a certificate that the search could not replay
    CHECK_THROWS_WITH(s.replay_edited("(call routing [^\n]*) replay [0-9]+", "$1 replay -"),
                      ContainsSubstring("the search could not replay the certificate of this call"));
}

TEST_CASE("replay: a renamed-port copy replays the original's record", "[search][build]") {
    SearchedInverter s("replay_renamed");
    std::string renamed = std::regex_replace(inverter_text, std::regex("\\bA\\b"), "IN");
    renamed = std::regex_replace(renamed, std::regex("\\bY\\b"), "OUT");
    renamed = edited(renamed, "JU_INV_X1 IN OUT VDD VSS", "JU_INV_X1 OUT VSS IN VDD");
    CHECK_NOTHROW(replay(inverter(s.rules, renamed), s.rules, s.scratch, s.searched.text));
}

TEST_CASE("replay: a changed schematic fails and says to run the search again", "[search][build]") {
    SearchedInverter s("replay_changed");
    // a narrow NMOS: its contact needs a widened landing
    Subckt changed = inverter(s.rules, edited(inverter_text, "w=0.45u", "w=0.25u"));
    CHECK_THROWS_WITH(replay(changed, s.rules, s.scratch, s.searched.text),
                      ContainsSubstring("JU_INV_X1: " + s.scratch.file("JU_INV_X1.search") + ": ") &&
                          ContainsSubstring("differs from the recorded") &&
                          ContainsSubstring("run the search again: jutick-gen search (test)"));
}

TEST_CASE("replay: a width that changes nothing the solver sees replays and is drawn as the schematic says", "[search][build]") {
    // finding G5: a change in the geometry stage needs no new search
    SearchedInverter s("replay_width");
    Subckt wider = inverter(s.rules, edited(inverter_text, "w=0.45u", "w=0.50u"));
    BuiltCell built = replay(wider, s.rules, s.scratch, s.searched.text);
    auto activ_height = [](const CellLayout& layout) {
        Coord lowest = 0, height = 0;
        for (const Shape& shape : layout.shapes)
            if (shape.layer == "Activ" && (height == 0 || shape.rect.y0 < lowest)) {
                lowest = shape.rect.y0;
                height = shape.rect.height();
            }
        return height;
    };
    CHECK(activ_height(s.searched.layout) == 450);
    CHECK(activ_height(built.layout) == 500);
}

TEST_CASE("replay: a record whose answer was edited fails", "[search][build]") {
    SearchedInverter s("replay_answer");
    CHECK_THROWS_WITH(s.replay_edited("(call routing [^\n]*) rlimit ([0-9]+) replay [0-9]+ answer sat\nmodel [^\n]*\n",
                                      "$1 rlimit $2 replay $2 answer unsat\n"),
                      ContainsSubstring("routing at 1 columns, attempt 1: the solver answered sat and the record says unsat"));
}

TEST_CASE("replay: a truncated or missing record fails", "[search][build]") {
    SearchedInverter s("replay_truncated");
    // the routing call dropped, the result line kept
    CHECK_THROWS_WITH(s.replay_edited("call routing [^\n]*\nmodel [^\n]*\n", ""),
                      ContainsSubstring("the record ends before routing at 1 columns"));
    // cut after the last call
    CHECK_THROWS_WITH(s.replay_text(s.searched.text.substr(0, s.searched.text.find("layout"))),
                      ContainsSubstring("no layout or none line"));
    // no record at all
    BuiltCell built;
    CHECK_THROWS_WITH(build_cell(inverter(s.rules), CellClass::Core, s.rules, pinned_z3(), s.scratch.file("none"),
                                 nullptr, "", built),
                      ContainsSubstring("built only from its search record"));
}

TEST_CASE("replay: a record that does not follow the search fails", "[search][build]") {
    SearchedInverter s("replay_order");
    // the first call claimed at another width
    CHECK_THROWS_WITH(s.replay_edited("placement columns 1 ", "placement columns 2 "),
                      ContainsSubstring("the search goes on at 1 columns and the record at 2"));
    // a split bound that the search does not set
    CHECK_THROWS_WITH(s.replay_edited("splits 0", "splits 1"),
                      ContainsSubstring("the search allows 0 split columns and the record 1"));
    // a call after the layout
    const std::string extra =
        "call placement columns 1 attempt 2 splits 0 excluded - seed 7 hash 0123456789abcdef rlimit 1 replay 1 answer unsat\n";
    CHECK_THROWS_WITH(s.replay_edited("layout", extra + "layout"), ContainsSubstring("the record has 1 calls after it"));
    // a record of another cell, or of another build limit
    CHECK_THROWS_WITH(s.replay_edited("cell JU_INV_X1", "cell JU_BUF_X2"),
                      ContainsSubstring("the record is of cell JU_BUF_X2"));
    CHECK_THROWS_WITH(s.replay_edited("build 20000000", "build 30000000"),
                      ContainsSubstring("made for a build limit of 30000000 and the rule file sets 20000000"));
    // a result line that the calls do not give
    CHECK_THROWS_WITH(s.replay_edited("layout 1 columns", "none no layout in 8 widths from 1 gate columns"),
                      ContainsSubstring("the layout routed at 1 columns and the record says none"));
    // a search that stopped on an undecided call
    const std::string undecided = edited(edited(s.searched.text, "(call routing [^\n]*) rlimit [0-9]+ replay [0-9]+ answer sat\nmodel [^\n]*",
                                                "$1 rlimit - replay - answer unknown (canceled)"),
                                         "layout 1 columns", "none routing at 1 columns, attempt 1: solver answered unknown (canceled)");
    CHECK_THROWS_WITH(s.replay_text(undecided),
                      ContainsSubstring("routing at 1 columns, attempt 1: the search did not decide this call (unknown (canceled))"));
}

// A width off the 5 nm grid passes the reader and stops the frame stage
// after the first placement call.
TEST_CASE("search: a frame error ends the record with its reason, which the build names", "[search][build]") {
    const Rules rules = rule_file();
    Scratch scratch("search_frame_error");
    const Subckt off_grid = inverter(rules, edited(inverter_text, "w=0\\.45u", "w=0.452u"));
    const std::string reason = "JU_INV_X1: width of XMN: 0.452000 um is off the 5 nm grid";

    BuiltCell built;
    SearchRecord record;
    record.command = "jutick-gen search (test)";
    CHECK_THROWS_WITH(search_cell(off_grid, rules, pinned_z3(), scratch.file("search"), built, record), reason);
    REQUIRE(record.calls.size() == 1);
    CHECK(record.calls[0].stage == "placement");

    const std::string text = format_record(record);
    CHECK_THAT(text, ContainsSubstring("\nnone " + reason + "\n"));
    CHECK(parse_record(text, "rec").failure == reason);
    CHECK_THROWS_WITH(replay(off_grid, rules, scratch, text),
                      ContainsSubstring(reason) && !ContainsSubstring("damaged"));
}

TEST_CASE("search record: a search that ended before its first call keeps its reason", "[search]") {
    const Rules rules = rule_file();
    SearchRecord record;
    record.command = "jutick-gen search (test)";
    start_record(record, "JU_WIDE", rules);
    end_record(record, "cell.sp:5: XMN1 is 0.745 um wide,\nwider than one finger allows");
    const std::string text = format_record(record);
    CHECK_THAT(text, ContainsSubstring("\nnone cell.sp:5: XMN1 is 0.745 um wide, wider than one finger allows\n"));
    const SearchRecord read = parse_record(text, "rec");
    CHECK(read.calls.empty());
    CHECK(read.cell == "JU_WIDE");

    // a reason once given is kept, and a layout needs none
    end_record(record, "a later message");
    CHECK(record.failure == "cell.sp:5: XMN1 is 0.745 um wide, wider than one finger allows");
    SearchRecord routed;
    routed.layout_columns = 3;
    end_record(routed, "drawn");
    CHECK(routed.failure.empty());
}

TEST_CASE("replay: a call over half of the build's limit fails, one at half passes", "[search][build]") {
    SearchedInverter s("replay_half");
    const long long half = s.rules.integer("solver.rlimit") / 2;
    CHECK_THROWS_WITH(s.replay_edited("(call routing [^\n]*) replay [0-9]+", "$1 replay " + std::to_string(half + 1)),
                      ContainsSubstring("the recorded call needs an rlimit count of " + std::to_string(half + 1) +
                                        " as the build replays it, more than half of the build's limit of 20000000"));
    CHECK_NOTHROW(s.replay_edited("(call routing [^\n]*) replay [0-9]+", "$1 replay " + std::to_string(half)));
    // an unsat call's own count is its replayed count
    const std::string unsat = edited(s.searched.text, "(call placement [^\n]*) rlimit [0-9]+ replay [0-9]+ answer sat",
                                     "$1 rlimit " + std::to_string(half + 1) + " replay " + std::to_string(half + 1) +
                                         " answer unsat");
    CHECK_THROWS_WITH(s.replay_text(edited(unsat, "\nmodel [^\n]*", "")),
                      ContainsSubstring("placement at 1 columns, attempt 1: the recorded call needs an rlimit count of " +
                                        std::to_string(half + 1)));
}

TEST_CASE("replay: a call that needs more than half of the limit as it runs fails", "[search][build]") {
    SearchedInverter s("replay_run_half");
    std::smatch count;
    REQUIRE(std::regex_search(s.searched.text, count, std::regex("call routing [^\n]* replay ([0-9]+)")));
    const long long needed = std::stoll(count[1]);
    // a build limit whose half lies just under the inverter's routing count
    Rules tight = rules_with(s.scratch, "rlimit           = ", std::to_string(2 * needed - 2));
    BuiltCell built;
    SearchRecord record;
    record.command = "jutick-gen search (test)";
    search_cell(inverter(tight), tight, pinned_z3(), s.scratch.file("tight"), built, record);
    REQUIRE(record.calls.back().replay_count == needed);
    // the record claims exactly half, and the certificate then needs one more
    const std::string claimed = edited(format_record(record), "(call routing [^\n]*) replay [0-9]+",
                                       "$1 replay " + std::to_string(needed - 1));
    CHECK_THROWS_WITH(replay(inverter(tight), tight, s.scratch, claimed),
                      ContainsSubstring("the call needed an rlimit count of " + std::to_string(needed) +
                                        ", more than half of the build's limit of " + std::to_string(2 * needed - 2)));
}

// ---- start width ---------------------------------------------------------------

TEST_CASE("start width: the search begins at the options' width, and the replay needs the same", "[search][build]") {
    const Rules rules = rule_file();
    Scratch scratch("start_width");
    Subckt cell = inverter(rules);
    REQUIRE(diffusion_bound(cell) == 1);
    cell.options.start_columns = 2;
    cell.options.start_basis = "routing at 1 columns, attempt 1, seed 7: unknown (canceled)";

    BuiltCell built;
    SearchRecord record;
    record.command = "jutick-gen search (test)";
    search_cell(cell, rules, pinned_z3(), scratch.file("search"), built, record);
    CHECK(built.bound == 1);
    CHECK(built.start == 2);
    REQUIRE_FALSE(record.calls.empty());
    CHECK(record.calls.front().columns == 2);
    CHECK(record.start_columns == 2);
    const std::string text = format_record(record);
    CHECK_THAT(text, ContainsSubstring("\nstart 2\ncall placement columns 2 attempt 1 "));

    // the same options replay; none, or another start width, do not
    BuiltCell replayed = replay(cell, rules, scratch, text);
    require_same_shapes(replayed.layout, built.layout);
    CHECK_THROWS_WITH(replay(inverter(rules), rules, scratch, text),
                      ContainsSubstring("the record starts at 2 columns and the cell's options at the diffusion bound") &&
                          ContainsSubstring("run the search again"));
    Subckt wider = cell;
    wider.options.start_columns = 3;
    CHECK_THROWS_WITH(replay(wider, rules, scratch, text),
                      ContainsSubstring("the record starts at 2 columns and the cell's options at 3 columns"));
    // a record without a start width, replayed for a cell that states one
    CHECK_THROWS_WITH(replay(cell, rules, scratch, edited(text, "\nstart 2\n", "\nstart 0\n")),
                      ContainsSubstring("the record starts at the diffusion bound and the cell's options at 2 columns"));
}

TEST_CASE("start width: below the diffusion bound fails, naming both", "[search][build]") {
    const Rules rules = rule_file();
    Scratch scratch("start_below");
    Subckt cell = case_cell("gates.sp", "NAND3", rules);
    const int bound = diffusion_bound(cell);
    REQUIRE(bound >= 2);
    cell.options.start_columns = bound - 1;
    cell.options.start_basis = "a test";
    const std::string reason = "NAND3: the start width of " + std::to_string(bound - 1) +
                               " gate columns lies below the diffusion bound of " + std::to_string(bound) + " gate columns";
    BuiltCell built;
    SearchRecord record;
    record.command = "jutick-gen search (test)";
    CHECK_THROWS_WITH(search_cell(cell, rules, pinned_z3(), scratch.file("search"), built, record), reason);
    CHECK(record.calls.empty());
    CHECK(record.failure == reason);

    // at the bound it is allowed
    cell.options.start_columns = bound;
    const Rules one_width = rules_with(scratch, "widths_tried     = ", "1");
    BuiltCell at_bound;
    SearchRecord at_bound_record;
    try {
        search_cell(cell, one_width, pinned_z3(), scratch.file("at_bound"), at_bound, at_bound_record);
    } catch (const std::exception&) {
        // no layout in one width is an answer too; the first call says where the search began
    }
    REQUIRE_FALSE(at_bound_record.calls.empty());
    CHECK(at_bound_record.calls.front().columns == bound);
}

TEST_CASE("start width: solver.widths_tried counts from the start width", "[search][build]") {
    Scratch scratch("start_widths");
    const Rules rules = rules_with(scratch, "widths_tried     = ", "2");
    Subckt cell = inverter(rules);
    cell.options.start_columns = 2;
    cell.options.start_basis = "a test";
    // every routing answers unsat
    const std::string z3 = routing_answers(scratch, "z3_no_route", "true", "unsat");
    BuiltCell built;
    SearchRecord record;
    record.command = "jutick-gen search (test)";
    CHECK_THROWS_WITH(search_cell(cell, rules, z3, scratch.file("search"), built, record),
                      "JU_INV_X1: no layout in 2 widths from 2 gate columns");
    std::set<int> widths;
    for (const RecordedCall& call : record.calls)
        widths.insert(call.columns);
    CHECK(widths == std::set<int>{2, 3});
    CHECK(record.failure == "no layout in 2 widths from 2 gate columns");
    // an unsat routing call keeps its own count as the replayed one, and no model
    for (const RecordedCall& call : record.calls)
        if (call.stage == "routing") {
            CHECK(call.answer == "unsat");
            CHECK(call.replay_count == 5);
            CHECK(call.model.empty());
        }
}

TEST_CASE("refused drawing: counts as no route, excludes its placement, and the build replays it", "[search][build]") {
    Scratch scratch("refused");
    // M1.e, which the routing problem does not hold, made to catch every line
    const Rules rules = rules_with(scratch, {{"widths_tried     = ", "1"},
                                             {"\"M1.e\"   = ", "0.50"},
                                             {"\"M1.e_width\" = ", "0.15"},
                                             {"\"M1.e_run\" = ", "0.10"}});
    BuiltCell built;
    SearchRecord record;
    record.command = "jutick-gen search (test)";
    CHECK_THROWS_WITH(search_cell(inverter(rules), rules, pinned_z3(), scratch.file("search"), built, record),
                      "JU_INV_X1: no layout in 1 widths from 1 gate columns");

    // the routing answered sat and was refused; the next placement excludes it
    REQUIRE(record.calls.size() >= 3);
    CHECK(record.calls[1].stage == "routing");
    CHECK(record.calls[1].answer == "sat");
    CHECK(record.calls[2].stage == "placement");
    CHECK(record.calls[2].excluded != "-");
    auto refused = std::find_if(built.attempts.begin(), built.attempts.end(),
                                [](const Attempt& attempt) { return !attempt.refused.empty(); });
    REQUIRE(refused != built.attempts.end());
    CHECK(refused->stage == "routing");
    CHECK_THAT(refused->refused, ContainsSubstring("M1.e"));

    // the build follows the record through the refusal to its end
    const std::string path = scratch.file("JU_INV_X1.search");
    std::ofstream(path) << format_record(record);
    const SearchRecord read = read_record(path);
    BuiltCell replayed;
    CHECK_THROWS_WITH(build_cell(inverter(rules), CellClass::Core, rules, pinned_z3(), scratch.file("build"), &read,
                                 path, replayed),
                      ContainsSubstring("the recorded search found no layout: no layout in 1 widths"));
}

// ---- seeds -----------------------------------------------------------------------

TEST_CASE("seeds: the first seed undecided, the second decides, and the build replays that seed", "[search][build]") {
    const Rules rules = rule_file();
    const std::vector<long>& seeds = rules.numbers().solver.seeds;
    REQUIRE(seeds.size() >= 2);
    REQUIRE(seeds.front() == 7);
    Scratch scratch("seeds_second");
    const std::string z3 = undecided_with_seed(scratch, 7);

    for (int jobs : {1, 4}) {
        INFO("jobs " << jobs);
        BuiltCell built;
        SearchRecord record;
        record.command = "jutick-gen search (test)";
        search_cell(inverter(rules), rules, z3, scratch.file("search" + std::to_string(jobs)), built, record, jobs);
        REQUIRE(record.calls.size() == 2);
        CHECK(record.calls[0].seed == 7);
        const RecordedCall& routing = record.calls[1];
        CHECK(routing.stage == "routing");
        CHECK(routing.seed == seeds[1]);
        CHECK(routing.answer == "sat");
        CHECK(routing.replay_count > 0);

        // the first seed's run is noted as undecided
        bool undecided = false;
        for (const Attempt& attempt : built.attempts)
            undecided = undecided || (attempt.stage == "routing" && attempt.seed == 7 &&
                                      attempt.answer == "unknown (canceled)");
        CHECK(undecided);

        // the hash is of the text with the chosen seed and the build's limit
        const Subckt cell = inverter(rules);
        BuiltCell replayed = replay(cell, rules, scratch, format_record(record));
        require_same_shapes(replayed.layout, built.layout);
        REQUIRE(replayed.attempts.size() == 2);
        CHECK(replayed.attempts[1].seed == seeds[1]);
        CHECK_THAT(read_text(replayed.attempts[1].problem),
                   ContainsSubstring("(set-option :smt.random_seed " + std::to_string(seeds[1]) + ")\n") &&
                       ContainsSubstring("(set-option :sat.random_seed " + std::to_string(seeds[1]) + ")\n") &&
                       ContainsSubstring("(set-option :rlimit 20000000)\n"));
    }
}

TEST_CASE("seeds: no seed decides, and the search fails with the first seed's answer", "[search][build]") {
    const Rules rules = rule_file();
    Scratch scratch("seeds_none");
    const std::string z3 = fake_z3(scratch, "z3_undecided",
                                   "if grep -q '^; routing of' \"$problem\"; then\n"
                                   "  case \"$problem\" in\n"
                                   "    *seed7*) printf 'unknown\\n(:reason-unknown \"canceled\")\\n(:rlimit-count 5)\\n' ;;\n"
                                   "    *) printf 'unknown\\n(:reason-unknown \"incomplete\")\\n(:rlimit-count 5)\\n' ;;\n"
                                   "  esac\n"
                                   "  exit 0\n"
                                   "fi\n"
                                   "exec \"$z3\" \"$@\"\n");
    BuiltCell built;
    SearchRecord record;
    record.command = "jutick-gen search (test)";
    CHECK_THROWS_WITH(search_cell(inverter(rules), rules, z3, scratch.file("search"), built, record, 2),
                      ContainsSubstring("route-1-1-seed7.smt2: solver answered unknown (canceled)"));
    REQUIRE(record.calls.size() == 2);
    CHECK(record.calls[1].seed == 7);
    CHECK(record.calls[1].answer == "unknown (canceled)");
    CHECK(record.failure == "routing at 1 columns, attempt 1: solver answered unknown (canceled)");
    const SearchRecord read = parse_record(format_record(record), "rec");
    CHECK(read.calls[1].replay_count == -1);
}

TEST_CASE("certificate: a search whose certificate is not decided ends, and the build refuses its record", "[search][build]") {
    const Rules rules = rule_file();
    Scratch scratch("certificate_undecided");
    const std::string z3 =
        routing_answers(scratch, "z3_no_certificate", "grep -q '^(check-sat-assuming' \"$problem\"", "unknown");
    BuiltCell built;
    SearchRecord record;
    record.command = "jutick-gen search (test)";
    CHECK_THROWS_WITH(search_cell(inverter(rules), rules, z3, scratch.file("search"), built, record),
                      "JU_INV_X1: routing at 1 columns, attempt 1: the certificate of its model answered unknown "
                      "(canceled) with the build's limit");
    REQUIRE(record.calls.size() == 2);
    const RecordedCall& routing = record.calls.back();
    CHECK(routing.answer == "sat");
    CHECK(routing.replay_count == -1);
    CHECK_FALSE(routing.model.empty());
    const std::string text = format_record(record);
    CHECK_THAT(text, ContainsSubstring(" replay - answer sat\nmodel "));
    CHECK_THAT(text, ContainsSubstring("\nnone routing at 1 columns, attempt 1: the certificate of its model answered"));
    CHECK_THROWS_WITH(replay(inverter(rules), rules, scratch, text),
                      ContainsSubstring("routing at 1 columns, attempt 1: the search could not replay the certificate"));
}
