// ---------------------------------------------------------------------------
// sexpr.h : S-expression reader for solver output
// ---------------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace jutick {

class SexprError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// An atom (symbol, number, keyword or "string") or a list.
struct Sexpr {
    bool is_list = false;
    std::string atom;                  // for atoms; strings keep their quotes
    std::vector<Sexpr> items;          // for lists

    std::string str() const;           // printed back on one line
};

// Every top-level expression of `text`; unbalanced parentheses, an
// unterminated string or a stray ')' throw SexprError with the offset.
std::vector<Sexpr> parse_sexprs(const std::string& text);

}  // namespace jutick
