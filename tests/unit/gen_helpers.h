// ---------------------------------------------------------------------------
// gen_helpers.h : shared setup of the unit tests
// ---------------------------------------------------------------------------
#pragma once

#include <catch2/catch_test_macros.hpp>

#include <cstdlib>
#include <filesystem>
#include <string>
#include <system_error>
#include <unistd.h>

#include "netlist.h"
#include "rules.h"

namespace jutick_test {

inline const std::string root = JUTICK_ROOT;

inline jutick::Rules rule_file() { return jutick::Rules::load(root + "/rules/jutick.toml"); }

inline jutick::Subckt case_cell(const std::string& file, const std::string& name, const jutick::Rules& rules) {
    return jutick::read_subckt(root + "/tests/cases/gen/" + file, name, rules);
}

// The pinned z3 comes from JUTICK_Z3, and a test fails without it.
inline std::string pinned_z3() {
    const char* path = std::getenv("JUTICK_Z3");
    if (!path || !*path)
        FAIL("JUTICK_Z3 must name the pinned z3 binary but is not set");
    if (access(path, X_OK) != 0)
        FAIL("JUTICK_Z3 = " << path << " is not an executable file");
    return path;
}

// fresh folder per test, removed afterwards
struct Scratch {
    std::filesystem::path folder;

    explicit Scratch(const std::string& name) {
        folder = std::filesystem::temp_directory_path() / ("jutick_test_" + std::to_string(::getpid())) / name;
        std::filesystem::remove_all(folder);
        std::filesystem::create_directories(folder);
    }
    ~Scratch() {
        std::filesystem::remove_all(folder);
        std::error_code busy;   // the run folder stays while other tests use it
        std::filesystem::remove(folder.parent_path(), busy);
    }
    Scratch(const Scratch&) = delete;
    Scratch& operator=(const Scratch&) = delete;

    std::string path() const { return folder.string(); }
    std::string file(const std::string& name) const { return (folder / name).string(); }
};

}  // namespace jutick_test
