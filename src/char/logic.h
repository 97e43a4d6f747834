// ---------------------------------------------------------------------------
// logic.h : Liberty functions and the arcs they give
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <memory>
#include <set>
#include <string>
#include <vector>

namespace jutick::character {

using Levels = std::map<std::string, bool>;

// A Boolean function in Liberty syntax: names, 0, 1, ! and postfix ',
// & or * (and juxtaposition), ^, | or +, and parentheses.
class Function {
public:
    static Function parse(const std::string& text);

    bool eval(const Levels& levels) const;      // throws where a name has no level
    const std::set<std::string>& names() const { return names_; }
    const std::string& text() const { return text_; }

    struct Node;

private:
    std::string text_;
    std::set<std::string> names_;
    std::shared_ptr<const Node> root_;
};

// One way to make an output follow one input: the other inputs' levels, and
// the output's level once the input is high.
struct ArcCase {
    Levels side;
    bool output_high_after_rise = false;
};

struct Arc {
    std::string type = "combinational";
    std::string input;
    std::string output;
    std::string sense;                          // positive_unate, negative_unate or non_unate
    std::vector<ArcCase> cases;
};

// Every input that changes an output, with each side state in which it does.
std::vector<Arc> combinational_arcs(const std::vector<std::string>& inputs,
                                    const std::vector<std::pair<std::string, Function>>& outputs);

// Every assignment of the inputs, the first input as the highest bit.
std::vector<Levels> all_states(const std::vector<std::string>& inputs);

// "A&!B" for a state; "" for none
std::string when_of(const Levels& levels, const std::vector<std::string>& order);

}  // namespace jutick::character
