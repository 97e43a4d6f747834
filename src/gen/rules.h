// ---------------------------------------------------------------------------
// rules.h : reader of the rule file rules/jutick.toml
// ---------------------------------------------------------------------------
#pragma once

#include <memory>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "numbers.h"
#include "types.h"

namespace jutick {

class RuleError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Keys are dotted paths ("template.well_edge", "site.width") or rule names
// of the [rules] table ("Gat.b", "pSD.j"); a rule name is looked up first.
// A number may be a plain float or integer, or an inline table whose
// "value" holds it. Every failure names the file and the key.
class Rules {
public:
    static Rules load(const std::string& path);

    const std::string& path() const;

    bool has(const std::string& key) const;
    double um(const std::string& key) const;          // the value as written
    Coord nm(const std::string& key) const;           // um * 1000, must lie on the 5 nm grid
    long integer(const std::string& key) const;
    std::vector<long> integers(const std::string& key) const;   // a list of integers
    std::string text(const std::string& key) const;

    std::pair<int, int> layer(const std::string& name) const;   // GDS layer, datatype
    std::vector<std::string> layer_names() const;                // file order

    // the stages' numbers, read at the first call and kept
    const RuleNumbers& numbers() const;

private:
    struct Impl;
    std::shared_ptr<const Impl> impl_;
};

}  // namespace jutick
