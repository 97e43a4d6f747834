// ---------------------------------------------------------------------------
// gen_helpers.h : shared setup of the unit tests
// ---------------------------------------------------------------------------
#pragma once

#include <catch2/catch_test_macros.hpp>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <string>
#include <system_error>
#include <utility>
#include <vector>
#include <unistd.h>

#include "netlist.h"
#include "rules.h"

namespace jutick_test {

// ctest runs the tests from the project's root. The path is not compiled
// in, so that a copy of the project in another folder hits the compiler cache.
inline const std::string root = std::filesystem::current_path().string();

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

// The rule file with lines changed: the line starting with each key
// (spacing included) gets its value, and the copy lives in `scratch`.
inline jutick::Rules rules_with(const Scratch& scratch,
                                const std::vector<std::pair<std::string, std::string>>& changes) {
    std::ifstream in(root + "/rules/jutick.toml");
    std::string text(std::istreambuf_iterator<char>(in), {});
    for (const auto& [key, value] : changes) {
        auto at = text.find("\n" + key);
        if (at == std::string::npos)
            FAIL("rule file has no line " << key);
        at += 1;
        text.replace(at, text.find('\n', at) - at, key + value);
    }
    std::string path = scratch.file("rules.toml");
    std::ofstream(path) << text;
    return jutick::Rules::load(path);
}

inline jutick::Rules rules_with(const Scratch& scratch, const std::string& key, const std::string& value) {
    return rules_with(scratch, {{key, value}});
}

}  // namespace jutick_test
