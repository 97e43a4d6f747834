// ---------------------------------------------------------------------------
// ngspice.h : runs one deck and reads the values it prints
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

namespace jutick::character {

struct SpiceOutput {
    std::map<std::string, double> values;
    double seconds = 0;                     // wall time, reported only
};

// Runs `ngspice -b DECK` in FOLDER (whose .spiceinit it reads), one thread,
// its output in FOLDER/run.log, and reads every key.
SpiceOutput run_ngspice(const std::string& folder, const std::string& deck, const std::string& binary,
                        const std::vector<std::string>& keys);

// The same reading of output already captured. Throws CharError on a
// non-zero exit, an error line, a failed measurement, a key missing,
// repeated or not asked for, and a value that is not a number.
std::map<std::string, double> read_values(const std::string& output, int exit_status,
                                          const std::vector<std::string>& keys, const std::string& log);

}  // namespace jutick::character
