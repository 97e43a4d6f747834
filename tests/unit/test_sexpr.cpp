// ---------------------------------------------------------------------------
// test_sexpr.cpp : unit tests of the S-expression reader
// ---------------------------------------------------------------------------
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "sexpr.h"

using namespace jutick;
using Catch::Matchers::ContainsSubstring;

TEST_CASE("s-expressions: nested lists", "[sexpr]")
{
    const auto top = parse_sexprs("sat\n(\n  (define-fun x () Int\n    (- 2))\n)\n");
    REQUIRE(top.size() == 2);
    CHECK_FALSE(top[0].is_list);
    CHECK(top[0].atom == "sat");

    const Sexpr& model = top[1];
    REQUIRE(model.is_list);
    REQUIRE(model.items.size() == 1);
    const Sexpr& definition = model.items[0];
    REQUIRE(definition.items.size() == 5);
    CHECK(definition.items[1].atom == "x");
    CHECK(definition.items[2].is_list);
    CHECK(definition.items[2].items.empty());
    CHECK(definition.items[4].str() == "(- 2)");
    CHECK(model.str() == "((define-fun x () Int (- 2)))");
}

TEST_CASE("s-expressions: strings with doubled quotes", "[sexpr]")
{
    const std::string text = R"x((error "line 2: unexpected ""("" here" ""))x";
    const auto top = parse_sexprs(text);
    REQUIRE(top.size() == 1);
    REQUIRE(top[0].items.size() == 3);
    CHECK(top[0].items[1].atom == R"("line 2: unexpected ""("" here")");
    CHECK(top[0].items[2].atom == R"("")");
    CHECK(top[0].str() == text);
}

TEST_CASE("s-expressions: keywords, numbers and quoted symbols", "[sexpr]")
{
    const auto top = parse_sexprs("(:rlimit-count 68 :total-time 0.03) |a b| ; comment\n(x)");
    REQUIRE(top.size() == 3);
    CHECK(top[0].items[0].atom == ":rlimit-count");
    CHECK(top[0].items[1].atom == "68");
    CHECK(top[0].items[3].atom == "0.03");
    CHECK(top[1].atom == "|a b|");
    CHECK(top[2].str() == "(x)");
    CHECK(parse_sexprs("  \n; only a comment\n").empty());
}

TEST_CASE("s-expressions: unbalanced '(' fails with its offset", "[sexpr]")
{
    REQUIRE_THROWS_AS(parse_sexprs("sat\n(\n  (define-fun x () Int\n"), SexprError);
    REQUIRE_THROWS_WITH(parse_sexprs("sat\n(\n  (define-fun x () Int\n"),
                        ContainsSubstring("offset 8: unbalanced '('"));
}

TEST_CASE("s-expressions: stray ')' fails with its offset", "[sexpr]")
{
    REQUIRE_THROWS_AS(parse_sexprs("(a b))"), SexprError);
    REQUIRE_THROWS_WITH(parse_sexprs("(a b))"), ContainsSubstring("offset 5: stray ')'"));
}

TEST_CASE("s-expressions: unterminated string fails with its offset", "[sexpr]")
{
    REQUIRE_THROWS_WITH(parse_sexprs("(error \"line 2"), ContainsSubstring("offset 7: unterminated string"));
    REQUIRE_THROWS_WITH(parse_sexprs("(\"a\"\")"), ContainsSubstring("offset 1: unterminated string"));
}
