// ---------------------------------------------------------------------------
// logic.cpp : Liberty functions and the arcs they give
// ---------------------------------------------------------------------------
#include "logic.h"

#include <algorithm>
#include <cctype>

#include "config.h"

namespace jutick::character {

struct Function::Node {
    char op = 0;                                // 'v' name, 'c' constant, '!', '&', '|', '^'
    std::string name;
    bool constant = false;
    std::shared_ptr<const Node> left, right;
};

namespace {

using NodePtr = std::shared_ptr<const Function::Node>;

class Parser {
public:
    explicit Parser(const std::string& text) : text_(text) {}

    NodePtr whole(std::set<std::string>& names) {
        names_ = &names;
        NodePtr node = any();
        skip();
        if (at_ < text_.size())
            fail("unexpected '" + std::string(1, text_[at_]) + "'");
        return node;
    }

private:
    const std::string& text_;
    std::size_t at_ = 0;
    std::set<std::string>* names_ = nullptr;

    [[noreturn]] void fail(const std::string& message) const {
        throw CharError("function '" + text_ + "': " + message + " at column " + std::to_string(at_ + 1));
    }

    void skip() {
        while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_])))
            ++at_;
    }

    bool take(const char* ops) {
        skip();
        if (at_ < text_.size() && std::string(ops).find(text_[at_]) != std::string::npos) {
            ++at_;
            return true;
        }
        return false;
    }

    static NodePtr join(char op, NodePtr left, NodePtr right) {
        auto node = std::make_shared<Function::Node>();
        node->op = op;
        node->left = std::move(left);
        node->right = std::move(right);
        return node;
    }

    NodePtr any() {
        NodePtr node = exclusive();
        while (take("|+"))
            node = join('|', node, exclusive());
        return node;
    }

    NodePtr exclusive() {
        NodePtr node = product();
        while (take("^"))
            node = join('^', node, product());
        return node;
    }

    bool starts_factor() {
        skip();
        return at_ < text_.size() &&
               (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_' ||
                text_[at_] == '(' || text_[at_] == '!');
    }

    NodePtr product() {
        NodePtr node = factor();
        while (take("&*") || starts_factor())
            node = join('&', node, factor());
        return node;
    }

    NodePtr factor() {
        if (take("!"))
            return join('!', factor(), nullptr);
        NodePtr node = primary();
        while (take("'"))
            node = join('!', node, nullptr);
        return node;
    }

    NodePtr primary() {
        skip();
        if (at_ >= text_.size())
            fail("ends early");
        if (take("(")) {
            NodePtr node = any();
            if (!take(")"))
                fail("missing ')'");
            return node;
        }
        auto node = std::make_shared<Function::Node>();
        std::size_t begin = at_;
        while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_'))
            ++at_;
        if (begin == at_)
            fail("expected a name");
        std::string word = text_.substr(begin, at_ - begin);
        if (word == "0" || word == "1") {
            node->op = 'c';
            node->constant = word == "1";
        } else if (std::isdigit(static_cast<unsigned char>(word[0]))) {
            fail("'" + word + "' is no name");
        } else {
            node->op = 'v';
            node->name = word;
            names_->insert(word);
        }
        return node;
    }
};

bool evaluate(const Function::Node& node, const Levels& levels, const std::string& text) {
    switch (node.op) {
    case 'c': return node.constant;
    case 'v': {
        auto found = levels.find(node.name);
        if (found == levels.end())
            throw CharError("function '" + text + "': no level for " + node.name);
        return found->second;
    }
    case '!': return !evaluate(*node.left, levels, text);
    default:
        break;
    }

    // both sides always, so that a missing level throws wherever it stands
    const bool left = evaluate(*node.left, levels, text);
    const bool right = evaluate(*node.right, levels, text);
    return node.op == '&' ? left && right : node.op == '|' ? left || right : left != right;
}

}  // namespace

Function Function::parse(const std::string& text) {
    Function function;
    function.text_ = text;
    function.root_ = Parser(text).whole(function.names_);
    return function;
}

bool Function::eval(const Levels& levels) const {
    return evaluate(*root_, levels, text_);
}

std::vector<Levels> all_states(const std::vector<std::string>& inputs) {
    if (inputs.size() > 12)
        throw CharError("a cell of " + std::to_string(inputs.size()) + " inputs has too many states to list");
    std::vector<Levels> states;
    for (unsigned code = 0; code < (1u << inputs.size()); ++code) {
        Levels levels;
        for (std::size_t i = 0; i < inputs.size(); ++i)
            levels[inputs[i]] = (code >> (inputs.size() - 1 - i)) & 1u;
        states.push_back(levels);
    }
    return states;
}

std::vector<Arc> combinational_arcs(const std::vector<std::string>& inputs,
                                    const std::vector<std::pair<std::string, Function>>& outputs) {
    std::vector<Arc> arcs;
    for (const auto& [output, function] : outputs) {
        for (const std::string& name : function.names())
            if (std::find(inputs.begin(), inputs.end(), name) == inputs.end())
                throw CharError("output " + output + ": function '" + function.text() + "' names " + name +
                                ", which is no input of the cell");
        for (const std::string& input : inputs) {
            std::vector<std::string> others;
            for (const std::string& name : inputs)
                if (name != input)
                    others.push_back(name);

            Arc arc;
            arc.input = input;
            arc.output = output;
            bool rises = false, falls = false;
            for (Levels side : all_states(others)) {
                side[input] = false;
                const bool low = function.eval(side);
                side[input] = true;
                const bool high = function.eval(side);
                if (low == high)
                    continue;
                side.erase(input);
                arc.cases.push_back({side, high});
                (high ? rises : falls) = true;
            }
            if (arc.cases.empty())
                continue;
            arc.sense = rises && falls ? "non_unate" : rises ? "positive_unate" : "negative_unate";
            arcs.push_back(arc);
        }
    }
    return arcs;
}

std::string when_of(const Levels& levels, const std::vector<std::string>& order) {
    std::string when;
    for (const std::string& name : order) {
        auto found = levels.find(name);
        if (found == levels.end())
            continue;
        if (!when.empty())
            when += "&";
        when += (found->second ? "" : "!") + name;
    }
    return when;
}

}  // namespace jutick::character
