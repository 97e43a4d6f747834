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
    std::string hash;               // problem_hash of the text as the build writes it
    long long rlimit_count = -1;    // -1 where the answer gave none
    std::string answer;             // sat, unsat, or what the solver failed with
};

struct SearchRecord {
    std::string command;            // the first line: the generator and its command line
    std::string cell;
    long long search_limit = 0;     // solver.search_rlimit of the search
    long long build_limit = 0;      // solver.rlimit, which the replayed problems carry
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

std::string format_record(const SearchRecord& record);

// Strict reader: a line out of place, a field missing or garbled, a
// number out of range or a missing result line throws RecordError naming
// `origin` and the line.
SearchRecord parse_record(const std::string& text, const std::string& origin);

// The same from a file; a missing or unreadable file throws RecordError.
SearchRecord read_record(const std::string& path);

}  // namespace jutick
