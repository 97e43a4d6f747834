// ---------------------------------------------------------------------------
// route_spacing.cpp : spacing clauses from the pair table, and bridges
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cctype>
#include <stdexcept>

#include "check.h"
#include "route_builder.h"
#include "rules.h"

namespace jutick {
namespace route_detail {

namespace {

bool fixed(const Candidate& item) { return item.active == "true"; }

// a net index, as opposed to an owner variable
bool constant(const std::string& owner) {
    return !owner.empty() && std::isdigit(static_cast<unsigned char>(owner[0]));
}

// the net name of a constant owner, for messages
std::string owner_name(const Builder& b, const std::string& owner) {
    if (!constant(owner))
        return owner;
    return b.nets.at(std::stoul(owner));
}

// Near shapes of two nets are never both drawn. Near shapes of one net
// that do not touch are joined by a bridge over their common span, or
// never both drawn where that span is narrower than the layer's width.
// Two fixed shapes of two nets are an error of the frame.
void exclude(Builder& b, const std::string& layer, Coord space, Coord least_width, bool by_owner) {
    std::vector<size_t> index;
    std::vector<Rect> rects;
    for (size_t i = 0; i < b.candidates.size(); ++i) {
        if (b.candidates[i].layer != layer)
            continue;
        index.push_back(i);
        rects.push_back(b.candidates[i].rect);
    }

    const size_t first_bridge = b.bridges.size();
    for (auto [first, second] : near_pairs(rects, space)) {
        size_t i = index[first], k = index[second];
        const Candidate& a = b.candidates[i];
        const Candidate& c = b.candidates[k];
        bool touching = rect_near(a.rect, c.rect, 1);

        // options of one choice are never drawn together
        if (b.exclusive(a.active, c.active)) {
            b.pairs.push_back({i, k, "exclusive"});
            continue;
        }

        // the block router's Metal2 on a pin landing is foreign to every strap
        if (a.owner == "pin" || c.owner == "pin") {
            if (a.owner == c.owner)
                continue;
            b.assert_that("(not (and " + a.active + " " + c.active + "))");
            b.pairs.push_back({i, k, "apart"});
            continue;
        }

        if (fixed(a) && fixed(c)) {
            if (!by_owner || a.owner != c.owner) {
                Shape first_shape{layer, a.rect, by_owner ? owner_name(b, a.owner) : ""};
                Shape second_shape{layer, c.rect, by_owner ? owner_name(b, c.owner) : ""};
                auto conflicts = spacing_conflicts({first_shape, second_shape}, b.rules);
                throw std::runtime_error(b.cell.name + ": fixed shapes too near, " +
                                         (conflicts.empty() ? layer : describe(conflicts.front())));
            }
            if (touching)
                continue;
        }

        // two fixed owners of two nets: the shapes are never drawn together
        if (!by_owner || (constant(a.owner) && constant(c.owner) && a.owner != c.owner)) {
            b.assert_that("(not (and " + a.active + " " + c.active + "))");
            b.pairs.push_back({i, k, "apart"});
            continue;
        }
        if (a.owner != c.owner)
            b.assert_that("(=> (and " + a.active + " " + c.active + ") (= " + a.owner + " " + c.owner + "))");
        if (touching) {
            b.pairs.push_back({i, k, "owner"});
            continue;   // one piece
        }
        Coord x0 = std::max(a.rect.x0, c.rect.x0), x1 = std::min(a.rect.x1, c.rect.x1);
        Coord y0 = std::max(a.rect.y0, c.rect.y0), y1 = std::min(a.rect.y1, c.rect.y1);
        Rect fill;
        if (x1 - x0 >= least_width)
            fill = Rect{x0, std::min(a.rect.y1, c.rect.y1), x1, std::max(a.rect.y0, c.rect.y0)};
        else if (y1 - y0 >= least_width)
            fill = Rect{std::min(a.rect.x1, c.rect.x1), y0, std::max(a.rect.x0, c.rect.x0), y1};
        else {
            b.assert_that("(not (and " + a.active + " " + c.active + "))");
            b.pairs.push_back({i, k, "apart"});
            continue;
        }
        std::string symbol;
        if (fixed(a) && fixed(c)) {
            symbol = "true";
            b.pairs.push_back({i, k, "fixed"});
        } else {
            symbol = "br_" + std::to_string(b.bridges.size());
            b.declare(symbol, "Bool");
            b.assert_that("(= " + symbol + " (and " + a.active + " " + c.active + "))");
            b.pairs.push_back({i, k, "bridge"});
        }
        b.bridges.push_back({layer, fill, symbol, a.owner, i, k});
    }

    // Bridges keep the space too. A shape near one of a bridge's two ends
    // already has that end's clause, and the bridge is drawn only with
    // both ends of its owner, so such pairs are left out.
    auto near_end = [&](const Bridge& bridge, size_t item) {
        for (size_t end : {bridge.first, bridge.second})
            if (end == item || rect_near(b.candidates[end].rect, b.candidates[item].rect, space))
                return true;
        return false;
    };
    auto keep_apart = [&](const Bridge& bridge, const std::string& active, const std::string& owner) {
        if (owner == "pin")
            b.assert_that("(not (and " + bridge.symbol + " " + active + "))");
        else
            b.assert_that("(=> (and " + bridge.symbol + " " + active + ") (= " + bridge.owner + " " + owner + "))");
    };
    for (size_t f = first_bridge; f < b.bridges.size(); ++f)
        for (size_t i : index) {
            const Candidate& item = b.candidates[i];
            const Bridge& fill = b.bridges[f];
            if (fill.owner != item.owner && rect_near(fill.rect, item.rect, space) && !near_end(fill, i))
                keep_apart(fill, item.active, item.owner);
        }
    for (size_t f = first_bridge; f < b.bridges.size(); ++f)
        for (size_t k = f + 1; k < b.bridges.size(); ++k) {
            const Bridge& fill = b.bridges[f];
            const Bridge& other = b.bridges[k];
            if (fill.owner != other.owner && rect_near(fill.rect, other.rect, space) && !near_end(fill, other.first) &&
                !near_end(fill, other.second))
                keep_apart(fill, other.symbol, other.owner);
        }
}

bool contact_on_poly(const Candidate& item) { return item.layer == "Cont" && item.owner != "diffusion"; }
bool contact_on_activ(const Candidate& item) { return item.layer == "Cont" && item.owner == "diffusion"; }

// Shapes of two layers nearer than `space` are never both drawn. Two fixed
// shapes are the frame's own (a gate over its Activ) and are left to it.
template <typename First, typename Second>
void exclude_across(Builder& b, const char* rule, First first, Second second, Coord space) {
    std::vector<size_t> index;
    std::vector<Rect> rects;
    for (size_t i = 0; i < b.candidates.size(); ++i) {
        if (!first(b.candidates[i]) && !second(b.candidates[i]))
            continue;
        index.push_back(i);
        rects.push_back(b.candidates[i].rect);
    }
    for (auto [one, other] : near_pairs(rects, space)) {
        size_t i = index[one], k = index[other];
        const Candidate* a = &b.candidates[i];
        const Candidate* c = &b.candidates[k];
        if (!(first(*a) && second(*c)) && !(first(*c) && second(*a)))
            continue;
        if (fixed(*a) && fixed(*c))
            continue;
        if (b.exclusive(a->active, c->active)) {
            b.pairs.push_back({i, k, std::string("exclusive ") + rule});
            continue;
        }
        b.assert_that("(not (and " + a->active + " " + c->active + "))");
        b.pairs.push_back({i, k, std::string("apart ") + rule});
    }
}

}  // namespace

void write_spacing(Builder& b) {
    const RuleNumbers& n = b.numbers;
    exclude(b, "Metal1", n.metal1.space, n.metal1.width, true);
    exclude(b, "GatPoly", n.poly.space, n.poly.width, true);
    exclude(b, "Cont", n.contact.space, 0, false);
    exclude(b, "Metal2", n.metal2.space, n.metal2.width, true);
    exclude(b, "Via1", n.via1.space, 0, false);

    // across layers: poly off the diffusion, contacts off the other layer
    auto poly = [](const Candidate& item) { return item.layer == "GatPoly"; };
    auto activ = [](const Candidate& item) { return item.layer == "Activ"; };
    exclude_across(b, "Gat.d", poly, activ, n.poly.to_activ);
    exclude_across(b, "Cnt.f", contact_on_activ, poly, n.contact.activ_to_poly);
    exclude_across(b, "Cnt.e", contact_on_poly, activ, n.contact.poly_to_activ);
}

}  // namespace route_detail
}  // namespace jutick
