// ---------------------------------------------------------------------------
// sexpr.cpp : S-expression reader for solver output
// ---------------------------------------------------------------------------
#include "sexpr.h"

#include <cctype>

namespace jutick {

std::string Sexpr::str() const
{
    if (!is_list)
        return atom;
    std::string text = "(";
    for (std::size_t i = 0; i < items.size(); ++i) {
        if (i > 0)
            text += ' ';
        text += items[i].str();
    }
    return text + ")";
}

namespace {

class Reader {
public:
    explicit Reader(const std::string& text) : text_(text) {}

    std::vector<Sexpr> all()
    {
        std::vector<Sexpr> top;
        while (find_token())
            top.push_back(next());
        return top;
    }

private:
    const std::string& text_;
    std::size_t pos_ = 0;

    [[noreturn]] void fail(std::size_t offset, const std::string& fault) const
    {
        throw SexprError("offset " + std::to_string(offset) + ": " + fault);
    }

    // Moves past white space and comments, false at the end of the text.
    bool find_token()
    {
        while (pos_ < text_.size()) {
            const char c = text_[pos_];
            if (std::isspace(static_cast<unsigned char>(c)))
                ++pos_;
            else if (c == ';')
                while (pos_ < text_.size() && text_[pos_] != '\n')
                    ++pos_;
            else
                return true;
        }
        return false;
    }

    Sexpr next()
    {
        const std::size_t start = pos_;
        const char c = text_[pos_];
        if (c == ')')
            fail(start, "stray ')'");
        if (c == '(')
            return list();
        if (c == '"')
            return delimited('"', "string");
        if (c == '|')
            return delimited('|', "quoted symbol");
        return symbol();
    }

    Sexpr list()
    {
        const std::size_t open = pos_++;
        Sexpr result;
        result.is_list = true;
        while (true) {
            if (!find_token())
                fail(open, "unbalanced '(', no closing ')'");
            if (text_[pos_] == ')') {
                ++pos_;
                return result;
            }
            result.items.push_back(next());
        }
    }

    // A doubled quote inside a string stands for one quote, per SMT-LIB.
    Sexpr delimited(char quote, const std::string& kind)
    {
        const std::size_t start = pos_++;
        while (true) {
            if (pos_ >= text_.size())
                fail(start, "unterminated " + kind);
            if (text_[pos_++] != quote)
                continue;
            if (quote == '"' && pos_ < text_.size() && text_[pos_] == '"') {
                ++pos_;
                continue;
            }
            break;
        }
        Sexpr result;
        result.atom = text_.substr(start, pos_ - start);
        return result;
    }

    Sexpr symbol()
    {
        const std::size_t start = pos_;
        while (pos_ < text_.size()) {
            const char c = text_[pos_];
            if (std::isspace(static_cast<unsigned char>(c)) || c == '(' || c == ')' ||
                c == '"' || c == ';' || c == '|')
                break;
            ++pos_;
        }
        Sexpr result;
        result.atom = text_.substr(start, pos_ - start);
        return result;
    }
};

}  // namespace

std::vector<Sexpr> parse_sexprs(const std::string& text)
{
    return Reader(text).all();
}

}  // namespace jutick
