// ---------------------------------------------------------------------------
// gen_helpers.h : shared setup of the generator stage tests
// ---------------------------------------------------------------------------
#pragma once

#include <catch2/catch_test_macros.hpp>

#include <cstdlib>
#include <filesystem>
#include <string>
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

// a fresh folder for one test's problem files
inline std::string work_folder(const std::string& name) {
    std::filesystem::path path = std::filesystem::temp_directory_path() /
                                 ("jutick-test-" + std::to_string(getpid())) / name;
    std::filesystem::remove_all(path);
    std::filesystem::create_directories(path);
    return path.string();
}

}  // namespace jutick_test
