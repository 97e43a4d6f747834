// ---------------------------------------------------------------------------
// route_connect.cpp : every terminal of a net joined to its root
// ---------------------------------------------------------------------------
// Two forms, chosen by the rule file's solver.connectivity:
//   rank  every used node that is not its net's root has a neighbour of lower
//         rank, and every used node that is not a terminal has two edges;
//   flow  one Boolean path for each terminal other than its net's root, with
//         one edge at each end and none or two at every other node; every
//         used edge carries a path, and every used node is a terminal or
//         has an edge. A closed loop also has two edges at each node, so
//         the flow form admits a loop that joins no terminal; read_routing
//         refuses such a model.
#include <stdexcept>

#include "place.h"
#include "route_builder.h"
#include "rules.h"

namespace jutick {
namespace route_detail {

namespace {

// the disjunction of `terms`, with the constants folded
std::string any_of(const std::vector<std::string>& all) {
    std::vector<std::string> terms;
    for (const std::string& term : all) {
        if (term == "true")
            return "true";
        if (term != "false")
            terms.push_back(term);
    }
    return disjunction(terms);
}

// clauses over Booleans, so that the problem stays in QF_LIA
std::string exactly_one(const std::vector<std::string>& terms) {
    std::string text = "(and " + any_of(terms);
    for (size_t i = 0; i < terms.size(); ++i)
        for (size_t k = i + 1; k < terms.size(); ++k)
            text += " (not (and " + terms[i] + " " + terms[k] + "))";
    return text + ")";
}

// none or two: every term has a partner, and no three hold
std::string none_or_two(const std::vector<std::string>& terms) {
    std::string text = "(and";
    for (size_t i = 0; i < terms.size(); ++i) {
        std::vector<std::string> others;
        for (size_t k = 0; k < terms.size(); ++k)
            if (k != i)
                others.push_back(terms[k]);
        text += " (=> " + terms[i] + " " + any_of(others) + ")";
    }
    for (size_t a = 0; a < terms.size(); ++a)
        for (size_t c = a + 1; c < terms.size(); ++c)
            for (size_t e = c + 1; e < terms.size(); ++e)
                text += " (not (and " + terms[a] + " " + terms[c] + " " + terms[e] + "))";
    return text + ")";
}

struct Incidence {
    std::vector<std::vector<size_t>> edges;   // node -> incident edges
    std::vector<std::vector<std::string>> at; // node -> conditions of every terminal there, all nodes of a contact option included
    std::vector<int> root;                    // net -> index of its root terminal
};

Incidence incidence(const Builder& b) {
    Incidence inc;
    inc.edges.resize(b.nodes.size());
    for (size_t e = 0; e < b.edges.size(); ++e) {
        inc.edges[b.edges[e].a].push_back(e);
        inc.edges[b.edges[e].b].push_back(e);
    }
    inc.at.resize(b.nodes.size());
    inc.root.assign(b.nets.size(), -1);
    for (size_t i = 0; i < b.terminals.size(); ++i) {
        const NetTerminal& terminal = b.terminals[i];
        if (inc.root[terminal.net] < 0)
            inc.root[terminal.net] = static_cast<int>(i);
        for (const Site& site : terminal.sites)
            inc.at[site.node].push_back(site.when);
    }
    for (const Site& site : b.covered)
        inc.at[site.node].push_back(site.when);
    return inc;
}

// the condition that `terminal` lies at `node`
std::string lies_at(const NetTerminal& terminal, int node) {
    std::vector<std::string> terms;
    for (const Site& site : terminal.sites)
        if (site.node == node)
            terms.push_back(site.when);
    return any_of(terms);
}

void write_rank(Builder& b, const Incidence& inc) {
    for (size_t v = 0; v < b.nodes.size(); ++v) {
        if (b.nodes[v].rail || b.nodes[v].owner.empty())
            continue;
        b.declare(b.nodes[v].rank, "Int");
        b.assert_that("(<= 0 " + b.nodes[v].rank + ")");
    }
    for (size_t v = 0; v < b.nodes.size(); ++v) {
        const GraphNode& node = b.nodes[v];
        if (node.rail || node.owner.empty())
            continue;
        std::vector<std::string> roots;
        for (int root : inc.root)
            if (root >= 0)
                roots.push_back(lies_at(b.terminals[root], static_cast<int>(v)));
        std::string is_root = any_of(roots);

        std::vector<std::string> reach, degree;
        for (size_t e : inc.edges[v]) {
            const GraphEdge& edge = b.edges[e];
            int other = edge.a == static_cast<int>(v) ? edge.b : edge.a;
            degree.push_back("(ite " + edge.symbol + " 1 0)");
            if (b.nodes[other].rail)
                reach.push_back(edge.symbol);
            else
                reach.push_back("(and " + edge.symbol + " (< " + b.nodes[other].rank + " " + node.rank + "))");
        }
        if (is_root != "true")
            b.assert_that("(=> (and " + used(node.owner) + " (not " + is_root + ")) " + any_of(reach) + ")");
        std::string terminal = any_of(inc.at[v]);
        if (terminal != "true") {
            std::string sum = "(+ 0";
            for (const std::string& term : degree)
                sum += " " + term;
            b.assert_that("(=> (and " + used(node.owner) + " (not " + terminal + ")) (>= " + sum + ") 2))");
        }
    }
}

void write_flow(Builder& b, const Incidence& inc) {
    std::vector<std::vector<std::string>> carried(b.edges.size());   // edge -> flow variables on it
    int commodity = 0;
    for (size_t k = 0; k < b.terminals.size(); ++k) {
        const NetTerminal& sink = b.terminals[k];
        const int root = inc.root[sink.net];
        if (root == static_cast<int>(k))
            continue;
        const NetTerminal& source = b.terminals[root];
        const std::string net = std::to_string(sink.net);
        b.out << "; path " << commodity << ": " << b.nets[sink.net] << " from " << source.what << " to " << sink.what
              << "\n";
        std::vector<std::string> flow(b.edges.size());
        for (size_t e = 0; e < b.edges.size(); ++e) {
            const GraphEdge& edge = b.edges[e];
            flow[e] = name("f", {commodity, static_cast<int>(e)});
            b.declare(flow[e], "Bool");
            const GraphNode& a = b.nodes[edge.a];
            const GraphNode& c = b.nodes[edge.b];
            // a rail of another net carries no flow of this one
            if ((a.rail && a.owner != net) || (c.rail && c.owner != net)) {
                b.assert_that("(not " + flow[e] + ")");
                continue;
            }
            b.assert_that("(=> " + flow[e] + " (and " + edge.symbol + " (= " + (a.rail ? c.owner : a.owner) + " " + net +
                          ")))");
            carried[e].push_back(flow[e]);
        }
        for (size_t v = 0; v < b.nodes.size(); ++v) {
            std::vector<std::string> here;
            for (size_t e : inc.edges[v])
                here.push_back(flow[e]);
            if (here.empty())
                continue;
            std::string from = lies_at(source, static_cast<int>(v));
            std::string to = lies_at(sink, static_cast<int>(v));
            std::string end = from == "false" ? to : to == "false" ? from : "(xor " + from + " " + to + ")";
            std::string one = exactly_one(here);
            std::string pass = none_or_two(here);
            if (end == "false")
                b.assert_that(pass);
            else if (end == "true")
                b.assert_that(one);
            else
                b.assert_that("(ite " + end + " " + one + " " + pass + ")");
        }
        ++commodity;
    }

    // every drawn edge is on a path or drawn by a chosen terminal
    b.out << "; paths end\n";
    for (size_t e = 0; e < b.edges.size(); ++e) {
        const GraphEdge& edge = b.edges[e];
        std::vector<std::string> why = carried[e];
        auto it = b.forcers.find(edge.symbol);
        if (it != b.forcers.end())
            why.insert(why.end(), it->second.begin(), it->second.end());
        std::string reason = any_of(why);
        if (reason != "true")
            b.assert_that("(=> " + edge.symbol + " " + reason + ")");
    }
    // every used node is a terminal or has an edge
    for (size_t v = 0; v < b.nodes.size(); ++v) {
        if (b.nodes[v].rail || b.nodes[v].owner.empty())
            continue;
        std::vector<std::string> why = inc.at[v];
        for (size_t e : inc.edges[v])
            why.push_back(b.edges[e].symbol);
        std::string reason = any_of(why);
        if (reason != "true")
            b.assert_that("(=> " + used(b.nodes[v].owner) + " " + reason + ")");
    }
}

}  // namespace

void write_connectivity(Builder& b) {
    const std::string form = b.rules.text("solver.connectivity");
    Incidence inc = incidence(b);
    if (form == "rank")
        write_rank(b, inc);
    else if (form == "flow")
        write_flow(b, inc);
    else
        throw std::runtime_error(b.rules.path() + ": solver.connectivity is '" + form + "', not rank or flow");
}

}  // namespace route_detail
}  // namespace jutick
