// ---------------------------------------------------------------------------
// char_helpers.h : shared setup of the characteriser tests
// ---------------------------------------------------------------------------
#pragma once

#include <catch2/catch_test_macros.hpp>

#include <filesystem>
#include <fstream>
#include <iterator>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "config.h"

namespace jutick_test {

// Paths are relative, because the tests run from the project's root.
inline const std::string char_cases = "tests/cases/char/";

inline jutick::character::CharConfig small_setup()
{
    return jutick::character::CharConfig::load(char_cases + "small.toml");
}

// Each test gets its own fresh folder, so that ctest can run them side by
// side. The folder is kept afterwards for inspection.
inline std::string char_folder(const std::string& name)
{
    const std::filesystem::path folder = std::filesystem::path("build/test_char") / name;
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    return folder.string();
}

inline std::string char_text(const std::string& path)
{
    std::ifstream in(path);
    REQUIRE(in);
    return {std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>()};
}

// small.toml in `folder` with lines changed and text appended. A change
// replaces the value of the first line whose key matches.
inline std::string setup_with(const std::string& folder,
                              const std::vector<std::pair<std::string, std::string>>& changes,
                              const std::string& appended = "")
{
    std::istringstream lines(char_text(char_cases + "small.toml"));
    std::vector<bool> used(changes.size(), false);
    std::string text, line;
    while (std::getline(lines, line)) {
        const std::size_t equals = line.find('=');
        const std::string key = line.substr(0, line.find_first_of(" =", 0));
        for (std::size_t i = 0; i < changes.size(); ++i) {
            if (used[i] || equals == std::string::npos || key != changes[i].first)
                continue;
            line = key + " = " + changes[i].second;
            used[i] = true;
        }
        text += line + "\n";
    }
    for (std::size_t i = 0; i < changes.size(); ++i)
        if (!used[i])
            FAIL("small.toml has no key " << changes[i].first);

    const std::string path = folder + "/setup.toml";
    std::ofstream(path) << text << appended;
    return path;
}

}  // namespace jutick_test
