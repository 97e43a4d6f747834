// ---------------------------------------------------------------------------
// check.cpp : spacing and area of drawn or fixed shapes
// ---------------------------------------------------------------------------
#include "check.h"

#include <algorithm>
#include <cmath>
#include <numeric>
#include <set>

#include "rules.h"

namespace jutick {

bool rect_near(const Rect& a, const Rect& b, Coord space) {
    Coord dx = std::max<Coord>(0, std::max(a.x0 - b.x1, b.x0 - a.x1));
    Coord dy = std::max<Coord>(0, std::max(a.y0 - b.y1, b.y0 - a.y1));
    return dx * dx + dy * dy < space * space;
}

std::vector<std::pair<size_t, size_t>> near_pairs(const std::vector<Rect>& rects, Coord space) {
    std::vector<size_t> order(rects.size());
    std::iota(order.begin(), order.end(), 0);
    std::sort(order.begin(), order.end(), [&](size_t a, size_t b) {
        return rects[a].x0 != rects[b].x0 ? rects[a].x0 < rects[b].x0 : a < b;
    });

    // sweep in x; a rectangle meets only those that start before its bloated right edge
    std::vector<std::pair<size_t, size_t>> pairs;
    for (size_t n = 0; n < order.size(); ++n) {
        const Rect& a = rects[order[n]];
        for (size_t m = n + 1; m < order.size() && rects[order[m]].x0 < a.x1 + space; ++m) {
            if (rect_near(a, rects[order[m]], space))
                pairs.emplace_back(std::min(order[n], order[m]), std::max(order[n], order[m]));
        }
    }
    std::sort(pairs.begin(), pairs.end());
    return pairs;
}

Coord union_area(const std::vector<Rect>& rects) {
    std::set<Coord> xs, ys;
    for (const Rect& r : rects) {
        xs.insert({r.x0, r.x1});
        ys.insert({r.y0, r.y1});
    }
    std::vector<Coord> xv(xs.begin(), xs.end()), yv(ys.begin(), ys.end());
    Coord area = 0;
    for (size_t i = 0; i + 1 < xv.size(); ++i)
        for (size_t k = 0; k + 1 < yv.size(); ++k)
            for (const Rect& r : rects)
                if (r.x0 <= xv[i] && xv[i + 1] <= r.x1 && r.y0 <= yv[k] && yv[k + 1] <= r.y1) {
                    area += (xv[i + 1] - xv[i]) * (yv[k + 1] - yv[k]);
                    break;
                }
    return area;
}

namespace {

Coord distance(const Rect& a, const Rect& b) {
    Coord dx = std::max<Coord>(0, std::max(a.x0 - b.x1, b.x0 - a.x1));
    Coord dy = std::max<Coord>(0, std::max(a.y0 - b.y1, b.y0 - a.y1));
    return static_cast<Coord>(std::llround(std::sqrt(static_cast<double>(dx * dx + dy * dy))));
}

}  // namespace

std::vector<Conflict> spacing_conflicts(const std::vector<Shape>& shapes, const Rules& rules) {
    struct Layer {
        const char* name;
        const char* rule;
        bool by_net;
    };
    const Layer layers[] = {{"Metal1", "M1.b", true}, {"GatPoly", "Gat.b", true}, {"Cont", "Cnt.b", false},
                            {"Metal2", "M2.b", true}, {"Via1", "V1.b", false}};

    std::vector<Conflict> conflicts;
    for (const Layer& layer : layers) {
        std::vector<const Shape*> on_layer;
        std::vector<Rect> rects;
        for (const Shape& shape : shapes) {
            if (shape.layer != layer.name || (layer.by_net && shape.net.empty()))
                continue;
            on_layer.push_back(&shape);
            rects.push_back(shape.rect);
        }
        Coord space = rules.nm(layer.rule);
        for (auto [i, k] : near_pairs(rects, space)) {
            const Shape& a = *on_layer[i];
            const Shape& b = *on_layer[k];
            if (layer.by_net ? a.net == b.net : a.rect == b.rect)
                continue;
            conflicts.push_back({layer.rule, a, b, distance(a.rect, b.rect)});
        }
    }

    // across layers: GatPoly off Activ (a gate crosses it, so only shapes
    // that do not overlap, with Activ-free space between, are held to
    // Gat.d; a GatPoly line across a diffusion is left to LVS), a contact on Activ off
    // GatPoly, a contact on GatPoly off Activ
    auto overlap = [](const Rect& a, const Rect& b) {
        return std::min(a.x1, b.x1) > std::max(a.x0, b.x0) && std::min(a.y1, b.y1) > std::max(a.y0, b.y0);
    };
    std::vector<const Shape*> activ, poly, on_activ, on_poly;
    for (const Shape& shape : shapes) {
        if (shape.layer == "Activ")
            activ.push_back(&shape);
        if (shape.layer == "GatPoly")
            poly.push_back(&shape);
    }
    for (const Shape& shape : shapes) {
        if (shape.layer != "Cont")
            continue;
        bool in_activ = std::any_of(activ.begin(), activ.end(), [&](const Shape* a) { return overlap(a->rect, shape.rect); });
        (in_activ ? on_activ : on_poly).push_back(&shape);
    }
    // the gap between two rectangles that do not overlap; Activ that fills
    // it is one diffusion with the other, as beside a gate's end cap
    auto gap_filled = [&](const Rect& a, const Rect& b) {
        auto span = [](Coord a0, Coord a1, Coord b0, Coord b1) {
            if (a1 <= b0)
                return std::make_pair(a1, b0);
            if (b1 <= a0)
                return std::make_pair(b1, a0);
            return std::make_pair(std::max(a0, b0), std::min(a1, b1));
        };
        auto [x0, x1] = span(a.x0, a.x1, b.x0, b.x1);
        auto [y0, y1] = span(a.y0, a.y1, b.y0, b.y1);
        if (x1 <= x0 || y1 <= y0)
            return false;
        Rect gap{x0, y0, x1, y1};
        std::vector<Rect> inside;
        for (const Shape* shape : activ)
            if (overlap(shape->rect, gap))
                inside.push_back({std::max(gap.x0, shape->rect.x0), std::max(gap.y0, shape->rect.y0),
                                  std::min(gap.x1, shape->rect.x1), std::min(gap.y1, shape->rect.y1)});
        return union_area(inside) == gap.width() * gap.height();
    };
    auto across = [&](const char* rule, const std::vector<const Shape*>& first, const std::vector<const Shape*>& second,
                      bool skip_overlap) {
        std::vector<Rect> rects;
        for (const Shape* shape : first)
            rects.push_back(shape->rect);
        for (const Shape* shape : second)
            rects.push_back(shape->rect);
        for (auto [i, k] : near_pairs(rects, rules.nm(rule))) {
            if ((i < first.size()) == (k < first.size()))
                continue;
            const Shape& a = *first[std::min(i, k)];
            const Shape& b = *second[std::max(i, k) - first.size()];
            if (skip_overlap && (overlap(a.rect, b.rect) || gap_filled(a.rect, b.rect)))
                continue;
            conflicts.push_back({rule, a, b, distance(a.rect, b.rect)});
        }
    };
    across("Gat.d", poly, activ, true);
    across("Cnt.f", on_activ, poly, false);
    across("Cnt.e", on_poly, activ, false);
    return conflicts;
}

std::string describe(const Conflict& conflict) {
    const Shape& a = conflict.first;
    const Shape& b = conflict.second;
    std::string nets = a.net.empty() ? "" : " of " + a.net + " and " + b.net;
    return conflict.rule + ": " + a.layer + nets + " " + std::to_string(conflict.distance) + " nm apart at (" +
           std::to_string(std::max(a.rect.x0, b.rect.x0)) + ", " + std::to_string(std::max(a.rect.y0, b.rect.y0)) +
           ") nm";
}

}  // namespace jutick
