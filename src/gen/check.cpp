// ---------------------------------------------------------------------------
// check.cpp : spacing and area of drawn or fixed shapes
// ---------------------------------------------------------------------------
#include "check.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <numeric>
#include <set>
#include <tuple>

#include "numbers.h"
#include "rules.h"

namespace jutick {

bool rect_near(const Rect& a, const Rect& b, Coord space) {
    Coord dx = std::max<Coord>(0, std::max(a.x0 - b.x1, b.x0 - a.x1));
    Coord dy = std::max<Coord>(0, std::max(a.y0 - b.y1, b.y0 - a.y1));
    return dx * dx + dy * dy < space * space;
}

bool rect_overlap(const Rect& a, const Rect& b) {
    return std::min(a.x1, b.x1) > std::max(a.x0, b.x0) && std::min(a.y1, b.y1) > std::max(a.y0, b.y0);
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

// Cells of the grid that the rectangles' own edges make, each marked
// where a rectangle covers it.
struct Cover {
    std::vector<Coord> xs, ys;
    std::vector<char> in;
    size_t columns() const { return xs.size() - 1; }
    bool at(size_t i, size_t k) const { return in[k * columns() + i] != 0; }
    Rect cell(size_t i, size_t k) const { return {xs[i], ys[k], xs[i + 1], ys[k + 1]}; }
};

Cover cover(const std::vector<Rect>& rects) {
    Cover grid;
    for (const Rect& r : rects) {
        grid.xs.insert(grid.xs.end(), {r.x0, r.x1});
        grid.ys.insert(grid.ys.end(), {r.y0, r.y1});
    }
    for (auto* axis : {&grid.xs, &grid.ys}) {
        std::sort(axis->begin(), axis->end());
        axis->erase(std::unique(axis->begin(), axis->end()), axis->end());
    }
    if (grid.xs.size() < 2 || grid.ys.size() < 2) {
        grid.xs.assign(2, 0);
        grid.ys.assign(2, 0);
        grid.in.assign(1, 0);
        return grid;
    }

    // corner counts, summed over the grid
    const size_t nx = grid.xs.size(), ny = grid.ys.size();
    std::vector<int> count(nx * ny, 0);
    auto index = [](const std::vector<Coord>& axis, Coord value) {
        return static_cast<size_t>(std::lower_bound(axis.begin(), axis.end(), value) - axis.begin());
    };
    for (const Rect& r : rects) {
        if (r.x1 <= r.x0 || r.y1 <= r.y0)
            continue;
        size_t i0 = index(grid.xs, r.x0), i1 = index(grid.xs, r.x1);
        size_t k0 = index(grid.ys, r.y0), k1 = index(grid.ys, r.y1);
        count[k0 * nx + i0] += 1;
        count[k0 * nx + i1] -= 1;
        count[k1 * nx + i0] -= 1;
        count[k1 * nx + i1] += 1;
    }
    for (size_t k = 0; k < ny; ++k)
        for (size_t i = 0; i < nx; ++i) {
            int sum = count[k * nx + i];
            if (i)
                sum += count[k * nx + i - 1];
            if (k)
                sum += count[(k - 1) * nx + i];
            if (i && k)
                sum -= count[(k - 1) * nx + i - 1];
            count[k * nx + i] = sum;
        }
    grid.in.assign((nx - 1) * (ny - 1), 0);
    for (size_t k = 0; k + 1 < ny; ++k)
        for (size_t i = 0; i + 1 < nx; ++i)
            grid.in[k * (nx - 1) + i] = count[k * nx + i] > 0;
    return grid;
}

// the net of the shape of `layer` that holds `edge` on its inner side
std::string net_at(const std::vector<Shape>& shapes, const std::string& layer, const Edge& edge) {
    const Coord middle = (edge.low + edge.high) / 2;
    for (const Shape& shape : shapes) {
        if (shape.layer != layer)
            continue;
        const Rect& r = shape.rect;
        bool holds = edge.horizontal
                         ? r.x0 <= middle && middle <= r.x1 && (edge.outward > 0 ? r.y1 == edge.at : r.y0 == edge.at)
                         : r.y0 <= middle && middle <= r.y1 && (edge.outward > 0 ? r.x1 == edge.at : r.x0 == edge.at);
        if (holds)
            return shape.net;
    }
    return "";
}

}  // namespace

Rect Edge::rect() const { return horizontal ? Rect{low, at, high, at} : Rect{at, low, at, high}; }

std::vector<Edge> boundary(const std::vector<Rect>& rects) {
    const Cover grid = cover(rects);
    const size_t nx = grid.xs.size(), ny = grid.ys.size();
    std::vector<Edge> edges;
    auto close = [&](Edge& open) {
        if (open.high > open.low)
            edges.push_back(open);
        open.high = open.low;
    };

    // horizontal edges at each y, vertical at each x; `outward` is 0 where no edge runs
    for (int horizontal = 1; horizontal >= 0; --horizontal) {
        const size_t lines = horizontal ? ny : nx, steps = horizontal ? nx - 1 : ny - 1;
        const std::vector<Coord>& along = horizontal ? grid.xs : grid.ys;
        const std::vector<Coord>& across = horizontal ? grid.ys : grid.xs;
        for (size_t line = 0; line < lines; ++line) {
            Edge open{horizontal != 0, across[line], 0, 0, 0};
            for (size_t step = 0; step < steps; ++step) {
                auto covered = [&](size_t side) {
                    if (side >= lines - 1)
                        return false;
                    return horizontal ? grid.at(step, side) : grid.at(side, step);
                };
                bool before = line > 0 && covered(line - 1), after = covered(line);
                int outward = before == after ? 0 : (before ? 1 : -1);
                if (outward != open.outward || outward == 0) {
                    close(open);
                    open.outward = outward;
                    open.low = along[step];
                }
                open.high = along[step + 1];
                if (outward == 0)
                    open.high = open.low;
            }
            close(open);
        }
    }
    return edges;
}

std::vector<FacingEdges> facing_edges(const std::vector<Edge>& first, const std::vector<Edge>& second, Coord space,
                                      Coord least_run, bool same) {
    std::vector<FacingEdges> pairs;
    for (size_t i = 0; i < first.size(); ++i)
        for (size_t k = same ? i + 1 : 0; k < second.size(); ++k) {
            const Edge& a = first[i];
            const Edge& b = second[k];
            if (a.horizontal != b.horizontal || a.outward == b.outward)
                continue;
            const Edge& below = a.outward > 0 ? a : b;
            const Edge& above = a.outward > 0 ? b : a;
            const Coord across = above.at - below.at;
            const Coord along = std::max<Coord>({0, above.low - below.high, below.low - above.high});
            const Coord run = std::max<Coord>(0, std::min(a.high, b.high) - std::max(a.low, b.low));
            if (across < 0 || (across == 0 && along > 0))
                continue;
            if (across * across + along * along >= space * space || run <= least_run)
                continue;
            pairs.push_back({i, k, distance(below.rect(), above.rect()), run});
        }
    return pairs;
}

std::vector<Rect> wide_parts(const std::vector<Rect>& rects, Coord half) {
    const Cover grid = cover(rects);
    const Rect box{grid.xs.front(), grid.ys.front(), grid.xs.back(), grid.ys.back()};

    // the outside, grown by `half`: runs of empty cells and a frame around the box
    std::vector<Rect> outside;
    const Coord far = 2 * half;
    outside.push_back({box.x0 - far, box.y0 - far, box.x1 + far, box.y0});
    outside.push_back({box.x0 - far, box.y1, box.x1 + far, box.y1 + far});
    outside.push_back({box.x0 - far, box.y0, box.x0, box.y1});
    outside.push_back({box.x1, box.y0, box.x1 + far, box.y1});
    for (size_t k = 0; k + 1 < grid.ys.size(); ++k)
        for (size_t i = 0; i + 1 < grid.xs.size(); ++i) {
            if (grid.at(i, k))
                continue;
            size_t end = i;
            while (end + 2 < grid.xs.size() && !grid.at(end + 1, k))
                ++end;
            outside.push_back({grid.xs[i], grid.ys[k], grid.xs[end + 1], grid.ys[k + 1]});
            i = end;
        }
    for (Rect& r : outside)
        r = {r.x0 - half, r.y0 - half, r.x1 + half, r.y1 + half};

    // what the grown outside leaves is the shrunk union; grow it back
    const Cover shrunk = cover(outside);
    std::vector<Rect> wide;
    for (size_t k = 0; k + 1 < shrunk.ys.size(); ++k)
        for (size_t i = 0; i + 1 < shrunk.xs.size(); ++i)
            if (!shrunk.at(i, k)) {
                Rect r = shrunk.cell(i, k);
                wide.push_back({r.x0 - half, r.y0 - half, r.x1 + half, r.y1 + half});
            }
    return wide;
}

std::vector<Conflict> net_spacing_conflicts(const std::vector<Shape>& shapes, const Rules& rules) {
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
        bool in_activ = std::any_of(activ.begin(), activ.end(), [&](const Shape* a) { return rect_overlap(a->rect, shape.rect); });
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
            if (rect_overlap(shape->rect, gap))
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
            if (skip_overlap && (rect_overlap(a.rect, b.rect) || gap_filled(a.rect, b.rect)))
                continue;
            conflicts.push_back({rule, a, b, distance(a.rect, b.rect)});
        }
    };
    across("Gat.d", poly, activ, true);
    across("Cnt.f", on_activ, poly, false);
    across("Cnt.e", on_poly, activ, false);
    return conflicts;
}

std::vector<Conflict> notch_conflicts(const std::vector<Shape>& shapes, const Rules& rules) {
    const RuleNumbers& n = rules.numbers();
    const std::tuple<const char*, const char*, Coord> layers[] = {
        {"GatPoly", "Gat.b", n.poly.space}, {"Metal1", "M1.b", n.metal1.space}, {"Metal2", "M2.b", n.metal2.space}};
    std::vector<Conflict> conflicts;
    for (auto [layer, rule, space] : layers) {
        std::map<std::string, std::vector<Rect>> by_net;
        for (const Shape& shape : shapes)
            if (shape.layer == layer && !shape.net.empty())
                by_net[shape.net].push_back(shape.rect);
        for (const auto& [net, rects] : by_net) {
            const std::vector<Edge> edges = boundary(rects);
            for (const FacingEdges& pair : facing_edges(edges, edges, space, -1, true)) {
                Conflict conflict{rule, {layer, edges[pair.first].rect(), net}, {layer, edges[pair.second].rect(), net},
                                  pair.distance};
                conflict.run = pair.run;
                conflict.notch = true;
                conflicts.push_back(conflict);
            }
        }
    }
    return conflicts;
}

std::vector<Conflict> wide_metal_conflicts(const std::vector<Shape>& shapes, const Rules& rules) {
    const RuleNumbers& n = rules.numbers();
    std::vector<Rect> metal;
    for (const Shape& shape : shapes)
        if (shape.layer == "Metal1")
            metal.push_back(shape.rect);
    const std::vector<Edge> wide = boundary(wide_parts(metal, n.metal1.wide_width / 2));
    if (wide.empty())
        return {};
    const std::vector<Edge> edges = boundary(metal);
    std::vector<Conflict> conflicts;
    for (const FacingEdges& pair : facing_edges(edges, wide, n.metal1.wide_space, n.metal1.wide_run, false)) {
        const Edge& near = edges[pair.first];
        const Edge& line = wide[pair.second];
        Conflict conflict{"M1.e", {"Metal1", near.rect(), net_at(shapes, "Metal1", near)},
                          {"Metal1", line.rect(), net_at(shapes, "Metal1", line)}, pair.distance};
        conflict.run = pair.run;
        conflicts.push_back(conflict);
    }
    return conflicts;
}

std::vector<Conflict> spacing_conflicts(const std::vector<Shape>& shapes, const Rules& rules) {
    std::vector<Conflict> conflicts = net_spacing_conflicts(shapes, rules);
    for (auto more : {notch_conflicts(shapes, rules), wide_metal_conflicts(shapes, rules)})
        conflicts.insert(conflicts.end(), more.begin(), more.end());
    return conflicts;
}

std::string describe(const Conflict& conflict) {
    const Shape& a = conflict.first;
    const Shape& b = conflict.second;
    // the near corner of two shapes; of two edges, the corner where the gap between them starts
    const bool along_x = a.rect.y0 == a.rect.y1, along_y = a.rect.x0 == a.rect.x1;
    const Coord x = along_y ? std::min(a.rect.x0, b.rect.x0) : std::max(a.rect.x0, b.rect.x0);
    const Coord y = along_x ? std::min(a.rect.y0, b.rect.y0) : std::max(a.rect.y0, b.rect.y0);
    const std::string at = " at (" + std::to_string(x) + ", " + std::to_string(y) + ") nm";
    const std::string apart = std::to_string(conflict.distance) + " nm";
    if (conflict.notch)
        return conflict.rule + ": a notch or gap of " + apart + " within " + a.layer + " of " + a.net + at;
    if (conflict.rule == "M1.e")
        return conflict.rule + ": Metal1 of " + a.net + " " + apart + " from a wide line of " + b.net + " over " +
               std::to_string(conflict.run) + " nm" + at;
    std::string nets = a.net.empty() ? "" : " of " + a.net + " and " + b.net;
    return conflict.rule + ": " + a.layer + nets + " " + apart + " apart" + at;
}

}  // namespace jutick
