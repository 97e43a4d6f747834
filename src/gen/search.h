// ---------------------------------------------------------------------------
// search.h : the record of a cell's solver calls, written by the open search
//            and replayed by the build
// ---------------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace jutick {

struct Placement;

class RecordError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// One solver call as the search made it.
struct RecordedCall {
    std::string stage;              // placement or routing
    int columns = 0;
    int attempt = 0;                // at this width, from 1
    int splits = -1;                // placement only: the bound on split columns
    std::string excluded = "-";     // placement only: placements excluded by this problem
    long seed = 0;                  // smt.random_seed and sat.random_seed of the problem
    std::string hash;               // problem_hash of the text as the build writes it, with this seed
    long long rlimit_count = -1;    // -1 where the answer gave none
    long long replay_count = -1;    // the build's count: the certificate's, or an unsat's own; -1 for none
    std::string answer;             // sat, unsat, or what the solver failed with
    std::vector<std::string> model; // sat only: the declared Bools that are true, in declaration order
};

struct SearchRecord {
    std::string command;            // the first line: the generator and its command line
    std::string cell;
    long long search_limit = 0;     // solver.search_rlimit of the search
    long long build_limit = 0;      // solver.rlimit, which the replayed problems carry
    int start_columns = 0;          // the start width of the cell's options; 0 for none
    std::vector<RecordedCall> calls;
    int layout_columns = 0;         // the width that routed; 0 where none did
    std::string failure;            // why the search found no layout; empty where it did
};

// "routing at 3 columns, attempt 2", as messages name a call
std::string call_text(const std::string& stage, int columns, int attempt);

// The most a replayed call may use: half of the build's resource limit.
long long replay_limit(long long build_limit);

// FNV-1a (64 bits) of `text`, as 16 lower-case hex digits.
std::string problem_hash(const std::string& text);

// Placements as a record writes them: each device's column in netlist
// order, with "f" after a flipped one, comma-separated; placements apart
// by ";"; "-" for none.
std::string placements_text(const std::vector<Placement>& placements);

// `text` (a problem whose second line sets the resource limit to
// `build_limit`) with that line setting `limit` instead.
std::string with_limit(const std::string& text, long long build_limit, long long limit);

// `text` with its smt.random_seed and sat.random_seed lines setting `seed`;
// throws where either line is missing.
std::string with_seed(const std::string& text, long seed);

// Symbols that `text` declares as Bool with declare-const, in order.
std::vector<std::string> declared_bools(const std::string& text);

// The certificate of a sat call: `text` whose final (check-sat) is replaced
// by a check-sat-assuming of every symbol of `bools`, true where it is in
// `model` and false otherwise. Throws where the text has no (check-sat)
// line or `model` names a symbol that `bools` does not hold.
std::string with_model(const std::string& text, const std::vector<std::string>& bools,
                       const std::vector<std::string>& model);

std::string format_record(const SearchRecord& record);

// Strict reader: a line out of place, a field missing or garbled, a
// number out of range or a missing result line throws RecordError naming
// `origin` and the line.
SearchRecord parse_record(const std::string& text, const std::string& origin);

// The same from a file; a missing or unreadable file throws RecordError.
SearchRecord read_record(const std::string& path);

}  // namespace jutick
