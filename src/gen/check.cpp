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
    const Layer layers[] = {{"Metal1", "M1.b", true}, {"GatPoly", "Gat.b", true}, {"Cont", "Cnt.b", false}};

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
