// ----------------------------------------------------------------------------
// own_check.cpp    width and space of a net against itself
// ----------------------------------------------------------------------------
#include "route/own_check.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <deque>
#include <map>
#include <tuple>

namespace usted {

// ----------------------------------------------------------------------------
// Outline
// ----------------------------------------------------------------------------
// The rectangles are laid on the grid of their own edges. Cells that touch
// at a corner belong to one polygon, as in the kit's merge.
std::vector<Side> outline(const std::vector<Rect>& rects) {
    std::vector<Coord> xs, ys;
    for (const auto& r : rects) {
        if (r.empty()) continue;
        xs.push_back(r.x0);
        xs.push_back(r.x1);
        ys.push_back(r.y0);
        ys.push_back(r.y1);
    }
    std::sort(xs.begin(), xs.end());
    xs.erase(std::unique(xs.begin(), xs.end()), xs.end());
    std::sort(ys.begin(), ys.end());
    ys.erase(std::unique(ys.begin(), ys.end()), ys.end());
    if (xs.size() < 2 || ys.size() < 2) return {};
    const long nx = long(xs.size()) - 1, ny = long(ys.size()) - 1;

    // coverage by a summed difference array
    auto index = [](const std::vector<Coord>& axis, Coord v) {
        return long(std::lower_bound(axis.begin(), axis.end(), v) - axis.begin());
    };
    std::vector<int> count(size_t((nx + 1) * (ny + 1)), 0);
    auto at = [&](long i, long j) -> int& { return count[size_t(j * (nx + 1) + i)]; };
    for (const auto& r : rects) {
        if (r.empty()) continue;
        const long i0 = index(xs, r.x0), i1 = index(xs, r.x1), j0 = index(ys, r.y0), j1 = index(ys, r.y1);
        ++at(i0, j0);
        --at(i1, j0);
        --at(i0, j1);
        ++at(i1, j1);
    }
    for (long j = 0; j <= ny; ++j)
        for (long i = 1; i <= nx; ++i) at(i, j) += at(i - 1, j);
    for (long j = 1; j <= ny; ++j)
        for (long i = 0; i <= nx; ++i) at(i, j) += at(i, j - 1);
    auto filled = [&](long i, long j) { return i >= 0 && j >= 0 && i < nx && j < ny && at(i, j) > 0; };

    // polygons, eight-connected
    std::vector<int> part(size_t(nx * ny), -1);
    int parts = 0;
    for (long j = 0; j < ny; ++j)
        for (long i = 0; i < nx; ++i) {
            if (!filled(i, j) || part[size_t(j * nx + i)] >= 0) continue;
            std::deque<std::pair<long, long>> todo{{i, j}};
            part[size_t(j * nx + i)] = parts;
            while (!todo.empty()) {
                const auto [ci, cj] = todo.front();
                todo.pop_front();
                for (long dj = -1; dj <= 1; ++dj)
                    for (long di = -1; di <= 1; ++di) {
                        const long ni = ci + di, nj = cj + dj;
                        if (!filled(ni, nj) || part[size_t(nj * nx + ni)] >= 0) continue;
                        part[size_t(nj * nx + ni)] = parts;
                        todo.push_back({ni, nj});
                    }
            }
            ++parts;
        }

    // boundary pieces, joined along each line
    std::vector<Side> sides;
    auto add = [&](bool upright, Coord line, Coord from, Coord to, bool above, int owner) {
        if (!sides.empty()) {
            Side& last = sides.back();
            if (last.upright == upright && last.at == line && last.to == from && last.material_above == above &&
                last.part == owner) {
                last.to = to;
                return;
            }
        }
        sides.push_back({upright, line, from, to, above, owner});
    };
    for (long i = 0; i <= nx; ++i)
        for (long j = 0; j < ny; ++j) {
            const bool left = filled(i - 1, j), right = filled(i, j);
            if (left == right) continue;
            const long owner = right ? i : i - 1;
            add(true, xs[size_t(i)], ys[size_t(j)], ys[size_t(j + 1)], right, part[size_t(j * nx + owner)]);
        }
    for (long j = 0; j <= ny; ++j)
        for (long i = 0; i < nx; ++i) {
            const bool below = filled(i, j - 1), above = filled(i, j);
            if (below == above) continue;
            const long owner = above ? j : j - 1;
            add(false, ys[size_t(j)], xs[size_t(i)], xs[size_t(i + 1)], above, part[size_t(owner * nx + i)]);
        }
    return sides;
}

// ----------------------------------------------------------------------------
// Facing sides
// ----------------------------------------------------------------------------
namespace {

// the part of (u0, u1) where a line, f0 at u0 and f1 at u1, lies on the
// given side of v; false if none is left
bool narrow(double& u0, double& u1, double f0, double f1, double v, bool line_below) {
    const double tiny = 1e-6;
    const double d0 = line_below ? v - f0 : f0 - v, d1 = line_below ? v - f1 : f1 - v;
    if (d0 <= tiny && d1 <= tiny) return false;
    if (d0 <= tiny || d1 <= tiny) {
        const double cross = u0 + (u1 - u0) * d0 / (d0 - d1);
        if (d0 > tiny) u1 = cross;
        else u0 = cross;
    }
    return u1 - u0 > tiny;
}

// The deck drops a pair when another side cuts into the area between the
// two sides' parts that lie within the limit of each other. A pair across a
// gap is thus dropped where material lies between, and a pair through
// material where a gap lies between.
bool shielded(const std::vector<Side>& sides, const Side& low, const Side& high, Coord limit) {
    const double tiny = 1e-6;
    const double across = double(high.at - low.at);
    if (across <= 0) return false;
    const double reach = std::sqrt(std::max(0.0, double(limit) * double(limit) - across * across));
    const double low0 = std::max(double(low.from), double(high.from) - reach);
    const double low1 = std::min(double(low.to), double(high.to) + reach);
    const double high0 = std::max(double(high.from), double(low.from) - reach);
    const double high1 = std::min(double(high.to), double(low.to) + reach);

    // the area between runs from low0..low1 at low.at to high0..high1 at high.at
    auto bottom = [&](double u) { return low0 + (high0 - low0) * (u - double(low.at)) / across; };
    auto top = [&](double u) { return low1 + (high1 - low1) * (u - double(low.at)) / across; };
    for (const auto& side : sides) {
        if (&side == &low || &side == &high) continue;
        if (side.upright == low.upright) {
            const double u = double(side.at);
            if (u <= double(low.at) + tiny || u >= double(high.at) - tiny) continue;
            if (double(side.from) < top(u) - tiny && double(side.to) > bottom(u) + tiny) return true;
            continue;
        }
        double u0 = std::max(double(side.from), double(low.at));
        double u1 = std::min(double(side.to), double(high.at));
        if (u1 - u0 <= tiny) continue;
        const double v = double(side.at);
        if (!narrow(u0, u1, bottom(u0), bottom(u1), v, true)) continue;
        if (narrow(u0, u1, top(u0), top(u1), v, false)) return true;
    }
    return false;
}

}  // namespace

// Sides at right angles are never paired, as in the deck. Two sides on one
// line are paired only where they meet at a corner.
std::vector<SidePair> side_pairs(const std::vector<Rect>& rects, Coord width, Coord space) {
    std::vector<Side> sides = outline(rects);
    std::stable_sort(sides.begin(), sides.end(), [](const Side& a, const Side& b) {
        return std::tie(a.upright, a.at) < std::tie(b.upright, b.at);
    });
    const Coord reach = std::max(width, space);
    std::vector<SidePair> pairs;
    for (size_t i = 0; i < sides.size(); ++i)
        for (size_t k = i + 1; k < sides.size(); ++k) {
            const Side& low = sides[i];
            const Side& high = sides[k];
            if (high.upright != low.upright || high.at - low.at >= reach) break;
            if (high.material_above == low.material_above) continue;

            const Coord across = high.at - low.at;
            const Coord gap = std::max<Coord>(0, std::max(low.from, high.from) - std::min(low.to, high.to));
            if (across == 0 && gap > 0) continue;
            Coord along0, along1;
            if (gap == 0) {
                along0 = std::max(low.from, high.from);
                along1 = std::min(low.to, high.to);
            } else {
                along0 = std::min(low.to, high.to);
                along1 = std::max(low.from, high.from);
            }
            const Rect near = low.upright ? Rect{low.at, along0, high.at, along1} : Rect{along0, low.at, along1, high.at};

            // a corner where two sides on one line meet faces both ways
            const bool through_material = low.material_above;
            for (const bool is_width : {true, false}) {
                if (across > 0 && is_width != through_material) continue;
                if (is_width && low.part != high.part) continue;
                const Coord limit = is_width ? width : space;
                if (double(across) * double(across) + double(gap) * double(gap) >= double(limit) * double(limit))
                    continue;
                if (shielded(sides, low, high, limit)) continue;
                pairs.push_back({is_width, low, high, near});
            }
        }
    return pairs;
}

// ----------------------------------------------------------------------------
// Every net
// ----------------------------------------------------------------------------
std::vector<OwnViolation> own_violations(const std::vector<Shape>& shapes, const Rules& rules) {
    struct Layer {
        GdsLayer layer;
        const char* name;
        const char* width;
        const char* space;
    };
    const Layer layers[] = {{kit::GatPoly, "GatPoly", "Gat.a", "Gat.b"},
                            {kit::Metal1, "Metal1", "M1.a", "M1.b"},
                            {kit::Metal2, "Metal2", "M2.a", "M2.b"}};
    std::vector<OwnViolation> found;
    for (const auto& layer : layers) {
        std::map<std::string, std::vector<Rect>> by_net;
        for (const auto& s : shapes)
            if (s.layer == layer.layer && !is_reserved(s.net)) by_net[s.net].push_back(s.rect);
        for (const auto& [net, rects] : by_net)
            for (const auto& pair : side_pairs(rects, rules.nm(layer.width), rules.nm(layer.space)))
                found.push_back({net, layer.name, pair.width ? layer.width : layer.space, pair.width, pair.near});
    }
    return found;
}

std::string describe(const OwnViolation& violation) {
    char place[64];
    std::snprintf(place, sizeof place, "(%.3f, %.3f)", double(violation.near.x0 + violation.near.x1) / 2000.0,
                  double(violation.near.y0 + violation.near.y1) / 2000.0);
    return violation.layer + (violation.width ? " width under " : " space under ") + violation.rule + " at " + place +
           " um";
}

}  // namespace usted
