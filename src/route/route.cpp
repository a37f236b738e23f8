// ----------------------------------------------------------------------------
// route.cpp    grid router on poly, Metal1 and Metal2
// ----------------------------------------------------------------------------
#include "route/route.h"
#include "route/own_check.h"

#include <algorithm>
#include <cmath>
#include <deque>
#include <limits>
#include <map>
#include <optional>
#include <queue>
#include <set>

#include <boost/graph/astar_search.hpp>
#include <boost/graph/filtered_graph.hpp>
#include <boost/graph/grid_graph.hpp>
#include <boost/property_map/function_property_map.hpp>

namespace usted {

RouteError::RouteError(const std::string& net_name, const std::string& what)
    : std::runtime_error("net " + net_name + ": " + what), net(net_name) {}

double rect_distance(const Rect& a, const Rect& b) {
    double dx = double(std::max<Coord>({0, b.x0 - a.x1, a.x0 - b.x1}));
    double dy = double(std::max<Coord>({0, b.y0 - a.y1, a.y0 - b.y1}));
    return std::sqrt(dx * dx + dy * dy);
}

static bool operator<(const Node& a, const Node& b) {
    return std::tie(a.level, a.column, a.row) < std::tie(b.level, b.column, b.row);
}

namespace {

std::pair<Node, Node> ordered(const Node& a, const Node& b) {
    return b < a ? std::make_pair(b, a) : std::make_pair(a, b);
}

using Grid = boost::grid_graph<3>;
using Vertex = boost::graph_traits<Grid>::vertex_descriptor;
using Edge = boost::graph_traits<Grid>::edge_descriptor;

bool contains(const Rect& outer, const Rect& inner) {
    return outer.x0 <= inner.x0 && outer.y0 <= inner.y0 && outer.x1 >= inner.x1 && outer.y1 >= inner.y1;
}
Rect grow(const Rect& r, Coord dx, Coord dy) { return {r.x0 - dx, r.y0 - dy, r.x1 + dx, r.y1 + dy}; }

struct Placed {
    Shape shape;
    bool fixed = true;
    bool wire = false;  // a wire, which may run inside a fixed shape of its own net
};

// ----------------------------------------------------------------------------
// Geometry database and rule checks
// ----------------------------------------------------------------------------
class Board {
public:
    Board(const Placement& p, const Rules& r) : p_(p), r_(r) {
        for (const auto& s : p.shapes) placed_.push_back({s, true, false});
        for (const auto& s : p.reserved) placed_.push_back({s, true, false});
        space_[Poly] = r.nm("Gat.b");
        space_[Metal1] = r.nm("M1.b");
        space_[Metal2] = r.nm("M2.b");
        width_[Poly] = r.nm("Gat.a");
        width_[Metal1] = r.nm("M1.a");
        width_[Metal2] = r.nm("M2.a");
        for (const char* rule : {"Gat.b", "Gat.d", "M1.b", "M2.b", "Cnt.b", "Cnt.e", "V1.b"})
            bin_ = std::max(bin_, r.nm(rule) + 1);
    }

    static GdsLayer layer(int level) {
        return level == Poly ? kit::GatPoly : level == Metal1 ? kit::Metal1 : kit::Metal2;
    }
    Coord x(const Node& n) const { return p_.xs[n.column]; }
    Coord y(const Node& n) const { return p_.ys[n.row]; }
    Coord space(int level) const { return space_[level]; }

    // shapes an edge from a to b adds for a net
    std::vector<Placed> edge_shapes(const Node& a, const Node& b, const std::string& net) const {
        std::vector<Placed> out;
        if (a.level == b.level) {
            Coord half = width_[a.level] / 2;
            Rect rect{std::min(x(a), x(b)) - half, std::min(y(a), y(b)) - half,
                      std::max(x(a), x(b)) + half, std::max(y(a), y(b)) + half};
            out.push_back({{layer(a.level), rect, net}, false, true});
            return out;
        }
        int low = std::min(a.level, b.level);
        Coord cx = x(a), cy = y(a);
        if (low == Poly) {
            Coord h = r_.nm("Cnt.a") / 2;
            Rect cut{cx - h, cy - h, cx + h, cy + h};
            out.push_back({{kit::Cont, cut, net}, false, false});
            out.push_back({{kit::GatPoly, grow(cut, r_.nm("Cnt.d"), r_.nm("Cnt.d")), net}, false, false});
            out.push_back({{kit::Metal1, grow(cut, r_.nm("M1.c1"), r_.nm("M1.c")), net}, false, false});
        } else {
            Coord h = r_.nm("V1.a") / 2;
            Rect cut{cx - h, cy - h, cx + h, cy + h};
            out.push_back({{kit::Via1, cut, net}, false, false});
            out.push_back({{kit::Metal1, grow(cut, r_.nm("V1.c1"), r_.nm("V1.c")), net}, false, false});
            out.push_back({{kit::Metal2, grow(cut, r_.nm("M2.c"), r_.nm("M2.c1")), net}, false, false});
        }
        return out;
    }

    // Nets of routed shapes that the shape would violate; fixed ones and the
    // cell's own limits report "" (cannot be ripped up).
    void conflicts(const Placed& add, bool fixed_only, std::set<std::string>& nets) const {
        const Shape& s = add.shape;
        const GdsLayer& l = s.layer;
        int level = l == kit::GatPoly ? Poly : l == kit::Metal1 ? Metal1 : l == kit::Metal2 ? Metal2 : -1;

        if (level >= 0) {
            const auto nearby = near(s.rect);
            if (add.wire) {
                for (const Placed* other : nearby)
                    if (other->fixed && other->shape.layer == l && other->shape.net == s.net &&
                        contains(other->shape.rect, s.rect))
                        return;
            }
            Coord edge = space_[level] / 2;
            if (s.rect.x0 < edge || s.rect.x1 > p_.width - edge) nets.insert("");
            if (level == Metal2 && (s.rect.y0 < edge || s.rect.y1 > p_.height - edge)) nets.insert("");
            const std::vector<Rect> outside = level == Poly ? outside_own_gates(add) : std::vector<Rect>{};
            for (const Placed* near_shape : nearby) {
                const auto& other = *near_shape;
                if (other.shape.layer == l && other.shape.net != s.net && (other.fixed || !fixed_only) &&
                    rect_distance(other.shape.rect, s.rect) < double(space_[level]) - 1e-9)
                    nets.insert(other.fixed ? "" : other.shape.net);
                if (level == Poly && other.shape.layer == kit::Activ)
                    for (const auto& part : outside)
                        if (rect_distance(other.shape.rect, part) < double(r_.nm("Gat.d")) - 1e-9) nets.insert("");
            }
            return;
        }

        // cuts
        bool contact = l == kit::Cont;
        Coord cut_space = contact ? r_.nm("Cnt.b") : r_.nm("V1.b");
        for (const Placed* near_shape : near(s.rect)) {
            const auto& other = *near_shape;
            if (other.shape.layer == l && (other.fixed || !fixed_only)) {
                if (other.shape.rect == s.rect) {
                    if (other.shape.net != s.net) nets.insert(other.fixed ? "" : other.shape.net);
                } else if (rect_distance(other.shape.rect, s.rect) < double(cut_space) - 1e-9) {
                    nets.insert(other.fixed ? "" : other.shape.net);
                }
            }
            if (contact && other.shape.layer == kit::Activ &&
                rect_distance(other.shape.rect, s.rect) < double(r_.nm("Cnt.e")) - 1e-9)
                nets.insert("");
        }
    }

    // A poly wire that leaves a gate of its own net along the gate's axis is
    // held to Gat.d from Activ only outside that gate. Otherwise a gate whose
    // track lies over Activ, as on a PMOS with its own poly, could not be
    // led into the gap.
    std::vector<Rect> outside_own_gates(const Placed& add) const {
        std::vector<Rect> parts{add.shape.rect};
        if (!add.wire) return parts;
        for (const Placed* near_shape : near(add.shape.rect)) {
            const auto& other = *near_shape;
            const Rect& gate = other.shape.rect;
            if (!other.fixed || !(other.shape.layer == kit::GatPoly) || other.shape.net != add.shape.net) continue;
            std::vector<Rect> kept;
            for (const auto& part : parts) {
                bool across = gate.x0 <= part.x0 && gate.x1 >= part.x1;
                if (!across || gate.y1 <= part.y0 || gate.y0 >= part.y1) {
                    kept.push_back(part);
                    continue;
                }
                if (part.y0 < gate.y0) kept.push_back({part.x0, part.y0, part.x1, gate.y0});
                if (part.y1 > gate.y1) kept.push_back({part.x0, gate.y1, part.x1, part.y1});
            }
            parts.swap(kept);
        }
        return parts;
    }

    // a cut closer than its spacing to a different cut among the net's own
    bool too_close_to_own(const Shape& cut, const std::vector<Shape>& own) const {
        if (!(cut.layer == kit::Cont) && !(cut.layer == kit::Via1)) return false;
        const Coord space = cut.layer == kit::Cont ? r_.nm("Cnt.b") : r_.nm("V1.b");
        for (const auto& other : own)
            if (other.layer == cut.layer && !(other.rect == cut.rect) &&
                rect_distance(other.rect, cut.rect) < double(space) - 1e-9)
                return true;
        return false;
    }

    bool legal(const Node& a, const Node& b, const std::string& net, bool fixed_only) const {
        std::set<std::string> nets;
        for (const auto& s : edge_shapes(a, b, net)) {
            conflicts(s, fixed_only, nets);
            if (!nets.empty()) return false;
        }
        return true;
    }

    void commit(const std::vector<Placed>& shapes) {
        for (const auto& s : shapes) {
            bool seen = false;
            for (const auto& other : placed_)
                if (other.shape.layer == s.shape.layer && other.shape.rect == s.shape.rect &&
                    other.shape.net == s.shape.net)
                    seen = true;
            if (!seen) placed_.push_back(s);
        }
        indexed_ = false;
    }

    void rip_up(const std::string& net) {
        placed_.erase(std::remove_if(placed_.begin(), placed_.end(),
                                     [&](const Placed& s) { return !s.fixed && s.shape.net == net; }),
                      placed_.end());
        indexed_ = false;
    }

    const std::vector<Placed>& placed() const { return placed_; }

    // Shapes in the bins next to the rectangle's x range. A bin is wider than
    // every spacing checked, so no conflict is missed.
    std::vector<const Placed*> near(const Rect& rect) const {
        if (!indexed_) {
            bins_.assign(size_t(p_.width / bin_ + 3), {});
            for (size_t i = 0; i < placed_.size(); ++i)
                for (long b = bin(placed_[i].shape.rect.x0); b <= bin(placed_[i].shape.rect.x1); ++b)
                    bins_[size_t(b)].push_back(i);
            indexed_ = true;
        }
        std::vector<const Placed*> found;
        std::vector<size_t> seen;
        for (long b = bin(rect.x0) - 1; b <= bin(rect.x1) + 1; ++b) {
            if (b < 0 || b >= long(bins_.size())) continue;
            for (size_t i : bins_[size_t(b)]) seen.push_back(i);
        }
        std::sort(seen.begin(), seen.end());
        seen.erase(std::unique(seen.begin(), seen.end()), seen.end());
        for (size_t i : seen) found.push_back(&placed_[i]);
        return found;
    }

private:
    const Placement& p_;
    const Rules& r_;
    std::vector<Placed> placed_;
    Coord bin_ = 1;  // wider than every spacing checked here
    long bin(Coord x) const { return std::clamp<long>(long(x / bin_) + 1, 0, long(p_.width / bin_) + 2); }
    mutable std::vector<std::vector<size_t>> bins_;
    mutable bool indexed_ = false;
    Coord space_[3] = {0, 0, 0};
    Coord width_[3] = {0, 0, 0};
};

// ----------------------------------------------------------------------------
// A* search on the grid graph
// ----------------------------------------------------------------------------
struct Found {
    Vertex vertex;
};

// Grid node (level, column, row) to the cost that rip-ups have added to it
using History = std::map<std::tuple<int, int, int>, double>;

using Key3 = std::tuple<int, int, int>;

class Search {
public:
    Search(const Placement& p, const Rules& r, const Board& board, const RouteOptions& options,
           const History& history)
        : p_(p), board_(board), options_(options), history_(history),
          grid_(boost::array<std::size_t, 3>{{p.xs.size(), p.ys.size(), 3}}) {
        cost_[Poly] = 4;
        cost_[Metal1] = 1;
        cost_[Metal2] = 3;
        contact_cost_ = 3 * r.nm("Cnt.a") + 2 * r.nm("M1.b");
        via_cost_ = 3 * contact_cost_;
    }

    double contact_cost() const { return double(contact_cost_); }

    static Node node(const Vertex& v) { return {int(v[2]), int(v[0]), int(v[1])}; }
    static Vertex vertex(const Node& n) {
        return Vertex{{std::size_t(n.column), std::size_t(n.row), std::size_t(n.level)}};
    }

    // cheapest path from start to any target node, empty if none
    // own: cuts of the net's paths found so far, which the board does not
    // hold yet; banned: layer changes this search may not make
    std::vector<Node> find(const Node& start, const std::set<std::tuple<int, int, int>>& targets,
                           const std::string& net, bool fixed_only, double& cost, const std::vector<Shape>& own,
                           const std::set<std::pair<Node, Node>>& banned, double present = 0) const {
        struct Legal {
            const Search* search = nullptr;
            const std::string* net = nullptr;
            bool fixed_only = false;
            const std::vector<Shape>* own = nullptr;
            const std::set<std::pair<Node, Node>>* banned = nullptr;
            bool operator()(const Edge& e) const {
                return search->edge_ok(node(e.first), node(e.second), *net, fixed_only, *own, *banned);
            }
        };
        using Filtered = boost::filtered_graph<Grid, Legal, boost::keep_all>;
        Filtered graph(grid_, Legal{this, &net, fixed_only, &own, &banned}, boost::keep_all());

        auto index = get(boost::vertex_index, grid_);
        std::size_t count = num_vertices(grid_);
        std::vector<Vertex> predecessor(count);
        std::vector<double> distance(count), rank(count);
        std::vector<boost::default_color_type> color(count);

        auto weight = boost::make_function_property_map<Edge, double>([this, &net, present](const Edge& e) {
            return edge_cost(node(e.first), node(e.second), net, present);
        });

        std::vector<std::pair<Coord, Coord>> goal;
        for (const auto& t : targets) goal.push_back({p_.xs[std::get<1>(t)], p_.ys[std::get<2>(t)]});
        struct Heuristic : boost::astar_heuristic<Filtered, double> {
            const Placement* p = nullptr;
            const std::vector<std::pair<Coord, Coord>>* goal = nullptr;
            double operator()(Vertex v) const {
                double best = std::numeric_limits<double>::max();
                for (const auto& [gx, gy] : *goal)
                    best = std::min(best, double(std::llabs(p->xs[v[0]] - gx) + std::llabs(p->ys[v[1]] - gy)));
                return best;
            }
        } heuristic;
        heuristic.p = &p_;
        heuristic.goal = &goal;

        struct Visitor : boost::default_astar_visitor {
            const std::set<std::tuple<int, int, int>>* targets = nullptr;
            void examine_vertex(Vertex v, const Filtered&) const {
                if (targets->count({int(v[2]), int(v[0]), int(v[1])})) throw Found{v};
            }
        } visitor;
        visitor.targets = &targets;

        Vertex from = vertex(start);
        try {
            boost::astar_search(graph, from, heuristic,
                                boost::visitor(visitor)
                                    .predecessor_map(boost::make_iterator_property_map(predecessor.begin(), index))
                                    .distance_map(boost::make_iterator_property_map(distance.begin(), index))
                                    .rank_map(boost::make_iterator_property_map(rank.begin(), index))
                                    .color_map(boost::make_iterator_property_map(color.begin(), index))
                                    .weight_map(weight)
                                    .vertex_index_map(index));
        } catch (const Found& found) {
            std::vector<Node> path;
            Vertex v = found.vertex;
            cost = distance[get(index, v)];
            while (true) {
                path.push_back(node(v));
                Vertex u = predecessor[get(index, v)];
                if (u == v) break;
                v = u;
            }
            std::reverse(path.begin(), path.end());
            return path;
        }
        return {};
    }

    // Negotiation's search: cheapest path from any source node to any
    // target node on the same grid, costs and legality as in find(), the
    // heuristic being the distance to the targets' bounding box. Empty if
    // none.
    std::vector<Node> find_from_any(const std::vector<Node>& sources, const std::set<Key3>& targets,
                                    const std::string& net, double& cost, const std::vector<Shape>& own,
                                    const std::set<std::pair<Node, Node>>& banned, double present) const {
        const int columns = int(p_.xs.size()), rows = int(p_.ys.size());
        auto index = [&](const Node& n) { return (size_t(n.level) * size_t(rows) + size_t(n.row)) * size_t(columns) + size_t(n.column); };
        const size_t count = size_t(columns) * size_t(rows) * 3;
        Coord bx0 = std::numeric_limits<Coord>::max(), by0 = bx0, bx1 = std::numeric_limits<Coord>::min(), by1 = bx1;
        for (const auto& t : targets) {
            bx0 = std::min(bx0, p_.xs[std::get<1>(t)]);
            bx1 = std::max(bx1, p_.xs[std::get<1>(t)]);
            by0 = std::min(by0, p_.ys[std::get<2>(t)]);
            by1 = std::max(by1, p_.ys[std::get<2>(t)]);
        }
        auto heuristic = [&](const Node& n) {
            Coord x = p_.xs[n.column], y = p_.ys[n.row];
            return double(std::max<Coord>({0, bx0 - x, x - bx1}) + std::max<Coord>({0, by0 - y, y - by1}));
        };
        std::vector<double> g(count, std::numeric_limits<double>::infinity());
        std::vector<long> from(count, -1);
        std::vector<char> done(count, 0);
        using Item = std::pair<double, size_t>;
        std::priority_queue<Item, std::vector<Item>, std::greater<Item>> open;
        std::vector<Node> at(count);
        for (int l = 0; l < 3; ++l)
            for (int r = 0; r < rows; ++r)
                for (int c = 0; c < columns; ++c) at[index({l, c, r})] = {l, c, r};
        for (const auto& s : sources) {
            size_t i = index(s);
            if (g[i] == 0) continue;
            g[i] = 0;
            open.push({heuristic(s), i});
        }
        while (!open.empty()) {
            auto [f, i] = open.top();
            open.pop();
            if (done[i]) continue;
            done[i] = 1;
            const Node n = at[i];
            if (targets.count({n.level, n.column, n.row})) {
                cost = g[i];
                std::vector<Node> path;
                for (long k = long(i); k >= 0; k = from[size_t(k)]) path.push_back(at[size_t(k)]);
                std::reverse(path.begin(), path.end());  // source first
                return path;
            }
            const Node next[6] = {{n.level, n.column - 1, n.row}, {n.level, n.column + 1, n.row},
                                  {n.level, n.column, n.row - 1}, {n.level, n.column, n.row + 1},
                                  {n.level - 1, n.column, n.row}, {n.level + 1, n.column, n.row}};
            for (const auto& m : next) {
                if (m.level < 0 || m.level > 2 || m.column < 0 || m.column >= columns || m.row < 0 || m.row >= rows)
                    continue;
                size_t j = index(m);
                if (done[j]) continue;
                if (!edge_ok(n, m, net, true, own, banned)) continue;
                double t = g[i] + edge_cost(n, m, net, present);
                if (t < g[j]) {
                    g[j] = t;
                    from[j] = long(i);
                    open.push({t + heuristic(m), j});
                }
            }
        }
        return {};
    }

private:
    // An edge may not change layers where the search bans it or within cut
    // spacing of the net's own cuts, nor break a rule against the board.
    bool edge_ok(const Node& a, const Node& b, const std::string& net, bool fixed_only,
                 const std::vector<Shape>& own, const std::set<std::pair<Node, Node>>& banned) const {
        if (!options_.allow_metal2 && (a.level == Metal2 || b.level == Metal2)) return false;
        if (a.level != b.level) {
            if (banned.count(ordered(a, b))) return false;
            for (const auto& s : board_.edge_shapes(a, b, net))
                if (board_.too_close_to_own(s.shape, own)) return false;
        }
        return board_.legal(a, b, net, fixed_only);
    }

    // Wire length or cut cost, the node's history, and in negotiation
    // (present > 0) a price for each other net whose wiring the edge crosses.
    double edge_cost(const Node& a, const Node& b, const std::string& net, double present) const {
        double extra = penalty(b);
        if (present > 0) {
            std::set<std::string> nets;
            for (const auto& s : board_.edge_shapes(a, b, net)) board_.conflicts(s, false, nets);
            nets.erase("");
            nets.erase(net);
            extra += present * double(nets.size()) * double(contact_cost_);
        }
        if (a.level != b.level)
            return double(std::max(a.level, b.level) == Metal2 ? via_cost_ : contact_cost_) + extra;
        double length = double(std::llabs(p_.xs[a.column] - p_.xs[b.column]) + std::llabs(p_.ys[a.row] - p_.ys[b.row]));
        return length * cost_[a.level] + extra;
    }

    double penalty(const Node& n) const {
        auto it = history_.find({n.level, n.column, n.row});
        return it == history_.end() ? 0 : it->second;
    }

    const Placement& p_;
    const Board& board_;
    const RouteOptions& options_;
    const History& history_;
    Grid grid_;
    double cost_[3];
    Coord contact_cost_, via_cost_;
};

using Key = std::tuple<int, int, int>;
Key key(const Node& n) { return {n.level, n.column, n.row}; }

// ----------------------------------------------------------------------------
// One net: grow a tree from its first terminal
// ----------------------------------------------------------------------------
struct NetResult {
    bool ok = false;
    std::vector<Placed> shapes;
    std::vector<Node> nodes;  // of the paths
    std::vector<std::pair<Node, Node>> edges;  // of the paths
    std::string failed;  // terminal that could not be reached
};

// A path is searched with the net's earlier cuts in view, but its own cuts
// only show once it is found. When two cuts of one path clash, the later
// layer change is banned and the path searched again; if that leaves no
// path, the earlier one is banned instead, because the later cut may be the
// only way into its terminal. A clash with a cut of an earlier path can
// only ban the later change. The searches are bounded by count.
using Change = std::pair<Node, Node>;
constexpr int own_cut_searches = 32;

struct Clash {
    bool found = false;
    std::optional<Change> earlier;  // absent for a cut of an earlier path
    Change later;
};

Clash first_clash(const Board& board, const std::vector<Node>& path, const std::string& net,
                  const std::vector<Shape>& own_cuts) {
    Clash clash;
    std::vector<std::pair<Shape, Change>> cuts;
    for (size_t k = 0; k + 1 < path.size(); ++k) {
        if (path[k].level == path[k + 1].level) continue;
        const Change change = ordered(path[k], path[k + 1]);
        for (const auto& s : board.edge_shapes(path[k], path[k + 1], net)) {
            if (!(s.shape.layer == kit::Cont) && !(s.shape.layer == kit::Via1)) continue;
            if (board.too_close_to_own(s.shape, own_cuts)) {
                clash.found = true;
                clash.later = change;
                return clash;
            }
            for (const auto& [cut, at] : cuts)
                if (board.too_close_to_own(s.shape, {cut})) {
                    clash.found = true;
                    clash.earlier = at;
                    clash.later = change;
                    return clash;
                }
            cuts.push_back({s.shape, change});
        }
    }
    return clash;
}

// find(banned) returns the cheapest path that makes none of the banned
// layer changes, or an empty one
template <class Find>
std::vector<Node> search_apart(const Find& find, const Board& board, const std::string& net,
                               const std::vector<Shape>& own_cuts) {
    std::vector<std::set<Change>> todo{{}};
    std::set<std::set<Change>> tried;
    for (int searches = 0; searches < own_cut_searches && !todo.empty();) {
        std::set<Change> banned = todo.back();
        todo.pop_back();
        if (!tried.insert(banned).second) continue;
        ++searches;
        auto path = find(banned);
        if (path.empty()) continue;
        const Clash clash = first_clash(board, path, net, own_cuts);
        if (!clash.found) return path;

        // the later change is popped first
        if (clash.earlier) {
            std::set<Change> other = banned;
            other.insert(*clash.earlier);
            todo.push_back(other);
        }
        banned.insert(clash.later);
        todo.push_back(banned);
    }
    return {};
}

std::vector<Node> own_search(const Search& search, const Board& board, const Node& start,
                             const std::set<Key>& tree, const std::string& net, bool fixed_only, double& cost,
                             const std::vector<Shape>& own_cuts, double present) {
    auto find = [&](const std::set<Change>& banned) {
        return search.find(start, tree, net, fixed_only, cost, own_cuts, banned, present);
    };
    return search_apart(find, board, net, own_cuts);
}

// present > 0: negotiation, in which other nets' wiring may be crossed at a
// price and only fixed shapes block (fixed_only is then true)
NetResult route_net(const std::string& net, const std::vector<const Terminal*>& terminals, const Board& board,
                    const Search& search, bool fixed_only, double present = 0) {
    NetResult result;
    if (terminals.empty()) {
        result.ok = true;
        return result;
    }
    std::set<Key> tree;
    std::vector<Shape> own_cuts;
    std::vector<const Terminal*> left(terminals.begin(), terminals.end());
    auto first = std::max_element(left.begin(), left.end(),
                                  [](const Terminal* a, const Terminal* b) { return a->nodes.size() < b->nodes.size(); });
    for (const auto& n : (*first)->nodes) tree.insert(key(n));
    left.erase(first);

    // negotiation: one search from every node of every terminal left
    while (present > 0 && !left.empty()) {
        std::vector<Node> sources;
        std::map<Key, size_t> owner;
        for (size_t i = 0; i < left.size(); ++i)
            for (const auto& n : left[i]->nodes) {
                sources.push_back(n);
                owner.emplace(key(n), i);
            }
        auto find = [&](const std::set<Change>& banned) {
            double cost = 0;
            return search.find_from_any(sources, tree, net, cost, own_cuts, banned, present);
        };
        const std::vector<Node> path = search_apart(find, board, net, own_cuts);
        if (path.empty()) {
            result.failed = left.front()->what;
            return result;
        }
        for (size_t k = 0; k + 1 < path.size(); ++k) {
            result.edges.push_back({path[k], path[k + 1]});
            auto shapes = board.edge_shapes(path[k], path[k + 1], net);
            result.shapes.insert(result.shapes.end(), shapes.begin(), shapes.end());
            for (const auto& sh : shapes)
                if (sh.shape.layer == kit::Cont || sh.shape.layer == kit::Via1) own_cuts.push_back(sh.shape);
        }
        for (const auto& n : path) tree.insert(key(n));
        result.nodes.insert(result.nodes.end(), path.begin(), path.end());
        const size_t reached = owner.at(key(path.front()));
        for (const auto& n : left[reached]->nodes) tree.insert(key(n));
        left.erase(left.begin() + long(reached));
    }

    while (!left.empty()) {
        double best_cost = std::numeric_limits<double>::max();
        std::vector<Node> best_path;
        size_t best = 0;
        for (size_t i = 0; i < left.size(); ++i) {
            for (const auto& start : left[i]->nodes) {
                if (tree.count(key(start))) {
                    best_cost = 0;
                    best_path = {start};
                    best = i;
                    break;
                }
                double cost = 0;
                auto path = own_search(search, board, start, tree, net, fixed_only, cost, own_cuts, present);
                if (!path.empty() && cost < best_cost) {
                    best_cost = cost;
                    best_path = path;
                    best = i;
                }
            }
            if (best_cost == 0) break;
        }
        if (best_path.empty()) {
            result.failed = left.front()->what;
            return result;
        }
        for (size_t k = 0; k + 1 < best_path.size(); ++k) {
            auto shapes = board.edge_shapes(best_path[k], best_path[k + 1], net);
            result.shapes.insert(result.shapes.end(), shapes.begin(), shapes.end());
            for (const auto& s : shapes)
                if (s.shape.layer == kit::Cont || s.shape.layer == kit::Via1) own_cuts.push_back(s.shape);
        }
        for (const auto& n : best_path) tree.insert(key(n));
        result.nodes.insert(result.nodes.end(), best_path.begin(), best_path.end());
        for (const auto& n : left[best]->nodes) tree.insert(key(n));
        left.erase(left.begin() + long(best));
    }
    result.ok = true;
    return result;
}

// ----------------------------------------------------------------------------
// Clean-up: same-net gaps and minimum areas
// ----------------------------------------------------------------------------
double union_area(const std::vector<Rect>& rects) {
    std::vector<Coord> xs, ys;
    for (const auto& r : rects) {
        xs.push_back(r.x0);
        xs.push_back(r.x1);
        ys.push_back(r.y0);
        ys.push_back(r.y1);
    }
    std::sort(xs.begin(), xs.end());
    xs.erase(std::unique(xs.begin(), xs.end()), xs.end());
    std::sort(ys.begin(), ys.end());
    ys.erase(std::unique(ys.begin(), ys.end()), ys.end());
    double area = 0;
    for (size_t i = 0; i + 1 < xs.size(); ++i)
        for (size_t j = 0; j + 1 < ys.size(); ++j) {
            Rect cell{xs[i], ys[j], xs[i + 1], ys[j + 1]};
            for (const auto& r : rects)
                if (contains(r, cell)) {
                    area += double(cell.width()) * double(cell.height());
                    break;
                }
        }
    return area * 1e-6;  // um2
}

// Closing with a square: every gap under the spacing rule between shapes of
// one net is filled, which also removes notches inside one polygon. The
// square is exactly the spacing wide, so the widest gap it fills is one grid
// step under the spacing and a gap of the spacing, which is legal, stays open.
std::vector<Rect> closing_fill(const std::vector<Rect>& rects, Coord space, Coord grid) {
    Coord x0 = rects[0].x0, y0 = rects[0].y0, x1 = rects[0].x1, y1 = rects[0].y1;
    for (const auto& r : rects) {
        x0 = std::min(x0, r.x0);
        y0 = std::min(y0, r.y0);
        x1 = std::max(x1, r.x1);
        y1 = std::max(y1, r.y1);
    }
    x0 -= 2 * space;
    y0 -= 2 * space;
    x1 += 2 * space;
    y1 += 2 * space;
    const long nx = long((x1 - x0) / grid), ny = long((y1 - y0) / grid);
    // square of space / grid steps, offsets -low..high
    const long size = std::max<long>(1, long(space / grid));
    const long low = size / 2, high = size - 1 - low;
    std::vector<unsigned char> in(size_t(nx * ny), 0);
    auto at = [&](std::vector<unsigned char>& v, long i, long j) -> unsigned char& { return v[size_t(j * nx + i)]; };
    for (const auto& r : rects)
        for (long j = (r.y0 - y0) / grid; j < (r.y1 - y0) / grid; ++j)
            for (long i = (r.x0 - x0) / grid; i < (r.x1 - x0) / grid; ++i) at(in, i, j) = 1;

    // one pass of a max (dilate) or min (erode) filter along x or y; the
    // erosion uses the reflected square
    auto pass = [&](const std::vector<unsigned char>& src, bool dilate, bool along_y) {
        std::vector<unsigned char> out(src.size());
        const long length = along_y ? ny : nx;
        const long before = dilate ? high : low, after = dilate ? low : high;
        for (long j = 0; j < ny; ++j)
            for (long i = 0; i < nx; ++i) {
                const long at_axis = along_y ? j : i;
                unsigned char v = dilate ? 0 : 1;
                for (long k = at_axis - before; k <= at_axis + after; ++k) {
                    unsigned char bit = 0;
                    if (k >= 0 && k < length) bit = src[size_t(along_y ? k * nx + i : j * nx + k)];
                    v = dilate ? (v | bit) : (v & bit);
                }
                out[size_t(j * nx + i)] = v;
            }
        return out;
    };
    auto filter = [&](const std::vector<unsigned char>& src, bool dilate) {
        return pass(pass(src, dilate, false), dilate, true);
    };
    auto closed = filter(filter(in, true), false);

    // runs per row, merged with the identical run of the row below
    std::vector<Rect> fill;
    std::map<std::pair<long, long>, size_t> open;
    for (long j = 0; j < ny; ++j) {
        std::map<std::pair<long, long>, size_t> next;
        long i = 0;
        while (i < nx) {
            if (!(at(closed, i, j) && !at(in, i, j))) {
                ++i;
                continue;
            }
            long start = i;
            while (i < nx && at(closed, i, j) && !at(in, i, j)) ++i;
            auto run = std::make_pair(start, i);
            auto found = open.find(run);
            if (found != open.end()) {
                fill[found->second].y1 += grid;
                next[run] = found->second;
            } else {
                fill.push_back({x0 + start * grid, y0 + j * grid, x0 + i * grid, y0 + (j + 1) * grid});
                next[run] = fill.size() - 1;
            }
        }
        open.swap(next);
    }
    return fill;
}

void fill_gaps(Board& board, const Rules& r) {
    const GdsLayer layers[3] = {kit::GatPoly, kit::Metal1, kit::Metal2};
    std::vector<Placed> bridges;
    for (int level = 0; level < 3; ++level) {
        std::map<std::string, std::vector<Rect>> by_net;
        for (const auto& s : board.placed())
            if (s.shape.layer == layers[level]) by_net[s.shape.net].push_back(s.shape.rect);
        for (const auto& [net, rects] : by_net)
            for (const auto& rect : is_reserved(net) ? std::vector<Rect>{}
                                                                   : closing_fill(rects, board.space(level), r.grid()))
                bridges.push_back({{layers[level], rect, net}, false, false});
    }
    for (const auto& bridge : bridges) {
        std::set<std::string> nets;
        board.conflicts(bridge, false, nets);
        if (!nets.empty())
            throw RouteError(bridge.shape.net, "a gap under the spacing rule on layer " +
                                                   std::to_string(bridge.shape.layer.layer) + " cannot be filled");
    }
    board.commit(bridges);
}

void fix_areas(Board& board, const Rules& r) {
    struct Limit {
        GdsLayer layer;
        double area;
        const char* rule;
    };
    const Limit limits[] = {{kit::GatPoly, r.um("Gat.e"), "Gat.e"},
                            {kit::Metal1, r.um("M1.d"), "M1.d"},
                            {kit::Metal2, r.um("M2.d"), "M2.d"}};
    for (const auto& limit : limits) {
        std::map<std::string, std::vector<Rect>> by_net;
        for (const auto& s : board.placed())
            if (s.shape.layer == limit.layer) by_net[s.shape.net].push_back(s.shape.rect);
        for (auto& [net, rects] : by_net) {
            if (is_reserved(net)) continue;

            // connected pieces
            std::vector<int> piece(rects.size(), -1);
            int pieces = 0;
            for (size_t i = 0; i < rects.size(); ++i) {
                if (piece[i] >= 0) continue;
                std::deque<size_t> todo{i};
                piece[i] = pieces;
                while (!todo.empty()) {
                    size_t k = todo.front();
                    todo.pop_front();
                    for (size_t j = 0; j < rects.size(); ++j)
                        if (piece[j] < 0 && rect_distance(rects[k], rects[j]) == 0) {
                            piece[j] = pieces;
                            todo.push_back(j);
                        }
                }
                ++pieces;
            }
            for (int k = 0; k < pieces; ++k) {
                std::vector<Rect> part;
                for (size_t i = 0; i < rects.size(); ++i)
                    if (piece[i] == k) part.push_back(rects[i]);
                double area = union_area(part);
                if (area >= limit.area - 1e-9) continue;

                // grow one rectangle of the piece along an axis until the piece is large enough
                bool grown = false;
                for (size_t i = 0; i < part.size() && !grown; ++i) {
                    const Rect& base = part[i];
                    for (int side = 0; side < 4 && !grown; ++side) {
                        Coord across = side < 2 ? base.width() : base.height();
                        Coord extra = r.snap_up(Coord(std::ceil((limit.area - area) * 1e6 / double(across))));
                        Rect rect = base;
                        if (side == 0) rect.y1 += extra;
                        if (side == 1) rect.y0 -= extra;
                        if (side == 2) rect.x1 += extra;
                        if (side == 3) rect.x0 -= extra;
                        std::vector<Rect> trial = part;
                        trial.push_back(rect);
                        if (union_area(trial) < limit.area - 1e-9) continue;
                        Placed add{{limit.layer, rect, net}, false, false};
                        std::set<std::string> nets;
                        board.conflicts(add, false, nets);
                        if (!nets.empty()) continue;
                        board.commit({add});
                        grown = true;
                    }
                }
                if (!grown)
                    throw RouteError(net, std::string("piece of ") + std::to_string(area) + " um2 is under " +
                                              limit.rule + " and cannot grow");
            }
        }
    }
}

}  // namespace

namespace {
Routed route_once(const Placement& placement, const Rules& rules, const RouteOptions& options);
Routed route_negotiated(const Placement& placement, const Rules& rules, const RouteOptions& options);

RouteError with_partial(RouteError error, const Board& board) {
    for (const auto& s : board.placed())
        if (!s.fixed) error.partial.push_back(s.shape);
    return error;
}
}  // namespace

// ----------------------------------------------------------------------------
// All nets, with rip-up and reroute
// ----------------------------------------------------------------------------
// A cell that does not route with plain costs is routed once more with
// history costs, so that cells which route plainly keep their wiring, and
// then by negotiation. A history of 0 leaves out the second stage and 0
// rounds the third.
Routed route(const Placement& placement, const Rules& rules, const RouteOptions& options) {
    // the grid graph needs two nodes along each axis
    if (placement.xs.size() < 2 || placement.ys.size() < 2)
        throw RouteError(placement.nets.empty() ? std::string("(none)") : placement.nets.front(),
                         "routing grid of " + std::to_string(placement.xs.size()) + " by " +
                             std::to_string(placement.ys.size()) + " nodes is too small");
    RouteOptions plain = options;
    plain.history = 0;
    try {
        return route_once(placement, rules, plain);
    } catch (const RouteError&) {
        if (options.history <= 0 && options.rounds <= 0) throw;
    }
    if (options.history > 0) {
        try {
            return route_once(placement, rules, options);
        } catch (const RouteError&) {
            if (options.rounds <= 0) throw;
        }
    }
    return route_negotiated(placement, rules, options);
}

namespace {

using Terminals = std::map<std::string, std::vector<const Terminal*>>;

// nets in routing order, short nets first
std::vector<std::string> net_order(const Placement& placement, Terminals& terminals) {
    for (const auto& t : placement.terminals) terminals[t.net].push_back(&t);
    for (const auto& t : placement.terminals)
        if (std::find(placement.nets.begin(), placement.nets.end(), t.net) == placement.nets.end())
            throw RouteError(t.net, "terminal " + t.what + " on an undeclared net");
    auto span = [&](const std::string& net) {
        Coord x0 = std::numeric_limits<Coord>::max(), x1 = std::numeric_limits<Coord>::min();
        Coord y0 = x0, y1 = x1;
        for (const auto* t : terminals[net])
            for (const auto& n : t->nodes) {
                x0 = std::min(x0, placement.xs[n.column]);
                x1 = std::max(x1, placement.xs[n.column]);
                y0 = std::min(y0, placement.ys[n.row]);
                y1 = std::max(y1, placement.ys[n.row]);
            }
        return terminals[net].size() < 2 ? Coord(0) : (x1 - x0) + (y1 - y0);
    };
    std::vector<std::string> order = placement.nets;
    std::stable_sort(order.begin(), order.end(),
                     [&](const std::string& a, const std::string& b) { return span(a) < span(b); });
    for (const auto& net : order)
        if (terminals[net].empty()) throw RouteError(net, "has no terminal");
    return order;
}

// Metal1 that runs alongside a wider shape of another net (a rail) for more
// than M1.e_cr must keep M1.e from it. Each net's rectangles of one height
// (or width) that touch are merged into runs first, because a wire is drawn
// in pieces of one grid step.
struct WideRun {
    std::string net;
    Rect run;
};

std::vector<WideRun> wide_spacing(const std::vector<Placed>& placed, const Rules& r) {
    const Coord space = r.nm("M1.e"), wide = r.nm("M1.e_w"), length = r.nm("M1.e_cr");
    std::vector<Shape> wides;
    std::map<std::string, std::vector<Rect>> by_net;
    for (const auto& p : placed) {
        if (!(p.shape.layer == kit::Metal1)) continue;
        by_net[p.shape.net].push_back(p.shape.rect);
        if (p.shape.rect.width() > wide && p.shape.rect.height() > wide) wides.push_back(p.shape);
    }
    std::vector<WideRun> found;
    for (const auto& [net, rects] : by_net) {
        for (int across = 0; across < 2; ++across) {
            // across 0: horizontal runs keyed by (y0, y1); 1: vertical by (x0, x1)
            std::map<std::pair<Coord, Coord>, std::vector<std::pair<Coord, Coord>>> lines;
            for (const auto& rect : rects) {
                if (across == 0) lines[{rect.y0, rect.y1}].push_back({rect.x0, rect.x1});
                else lines[{rect.x0, rect.x1}].push_back({rect.y0, rect.y1});
            }
            for (auto& [band, spans] : lines) {
                std::sort(spans.begin(), spans.end());
                std::vector<std::pair<Coord, Coord>> merged;
                for (const auto& span : spans) {
                    if (!merged.empty() && span.first <= merged.back().second)
                        merged.back().second = std::max(merged.back().second, span.second);
                    else merged.push_back(span);
                }
                for (const auto& [from, to] : merged) {
                    if (to - from <= length) continue;
                    const Rect run = across == 0 ? Rect{from, band.first, to, band.second}
                                                 : Rect{band.first, from, band.second, to};
                    for (const auto& w : wides) {
                        if (w.net == net) continue;
                        Coord gap, overlap;
                        if (across == 0) {
                            gap = std::max<Coord>({0, w.rect.y0 - run.y1, run.y0 - w.rect.y1});
                            overlap = std::min(run.x1, w.rect.x1) - std::max(run.x0, w.rect.x0);
                        } else {
                            gap = std::max<Coord>({0, w.rect.x0 - run.x1, run.x0 - w.rect.x1});
                            overlap = std::min(run.y1, w.rect.y1) - std::max(run.y0, w.rect.y0);
                        }
                        if (gap > 0 && gap < space && overlap > length) found.push_back({net, run});
                    }
                }
            }
        }
    }
    return found;
}

// ----------------------------------------------------------------------------
// Own width and space after the fill
// ----------------------------------------------------------------------------
// The closing fill works along the axes, so it can leave a neck where two
// pieces of a net overlap by less than the width, and it never closes a gap
// across a diagonal. Each pair of sides that the kit's deck would flag is
// covered by a patch of the net's own layer, the patch that leaves the
// fewest such pairs and, among those, the smallest. A patch must keep the
// spacing to every other net and the cell's edges, and leave no Metal1 run
// closer than M1.e. Patches are bounded by count, so a cell that does not
// come clean is refused.
constexpr int own_patches = 8;

struct OwnRules {
    int level;
    const char* layer;
    const char* width;
    const char* space;
};

bool touches(const Rect& a, const Rect& b) {
    return a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1;
}

// pairs whose nearest parts lie within reach of the area, counted on the
// net's rectangles cut to a window twice that far around it
int pairs_near(const std::vector<Rect>& rects, const Rect& area, Coord width, Coord space) {
    const Coord reach = std::max(width, space);
    const Rect window = grow(area, 3 * reach, 3 * reach);
    std::vector<Rect> cut;
    for (const auto& r : rects) {
        const Rect part{std::max(r.x0, window.x0), std::max(r.y0, window.y0), std::min(r.x1, window.x1),
                        std::min(r.y1, window.y1)};
        if (!part.empty()) cut.push_back(part);
    }
    int count = 0;
    for (const auto& pair : side_pairs(cut, width, space)) count += touches(pair.near, grow(area, reach, reach));
    return count;
}

// patches that cover the pair's nearest parts, at least the width on each
// side, with edges where the net's sides nearby lie or a width from them
std::vector<Rect> own_candidates(const std::vector<Rect>& rects, const SidePair& pair, Coord width, Coord space) {
    const Rect area = grow(pair.near, width + space, width + space);
    std::set<Coord> xs{pair.near.x0, pair.near.x1}, ys{pair.near.y0, pair.near.y1};
    for (const auto& side : {pair.first, pair.second}) (side.upright ? xs : ys).insert(side.at);
    for (auto* axis : {&xs, &ys}) {
        std::set<Coord> spread;
        for (Coord v : *axis) spread.insert({v - width, v + width});
        axis->insert(spread.begin(), spread.end());
    }
    for (const auto& side : outline(rects)) {
        const Rect line = side.upright ? Rect{side.at, side.from, side.at, side.to}
                                       : Rect{side.from, side.at, side.to, side.at};
        if (!touches(line, area)) continue;
        (side.upright ? xs : ys).insert(side.at);
        (side.upright ? ys : xs).insert({side.from, side.to});
    }
    auto spans = [&](const std::set<Coord>& axis, Coord low, Coord high, Coord from, Coord to) {
        std::vector<std::pair<Coord, Coord>> found;
        for (Coord a : axis)
            for (Coord b : axis)
                if (a >= low && b <= high && a <= from && b >= to && b - a >= width) found.push_back({a, b});
        return found;
    };
    std::vector<Rect> candidates;
    for (const auto& [x0, x1] : spans(xs, area.x0, area.x1, pair.near.x0, pair.near.x1))
        for (const auto& [y0, y1] : spans(ys, area.y0, area.y1, pair.near.y0, pair.near.y1))
            candidates.push_back({x0, y0, x1, y1});
    return candidates;
}

std::optional<Placed> own_patch(const Board& board, const std::vector<Rect>& rects, const SidePair& pair,
                                const std::string& net, const OwnRules& layer, const Rules& r) {
    const Coord width = r.nm(layer.width), space = r.nm(layer.space);
    const Rect area = grow(pair.near, width + space, width + space);
    const int before = pairs_near(rects, area, width, space);
    const size_t total = side_pairs(rects, width, space).size();

    struct Scored {
        int pairs;
        Coord area;
        Rect rect;
    };
    std::vector<Scored> scored;
    for (const auto& rect : own_candidates(rects, pair, width, space)) {
        std::set<std::string> nets;
        board.conflicts({{Board::layer(layer.level), rect, net}, false, false}, false, nets);
        if (!nets.empty()) continue;
        std::vector<Rect> trial = rects;
        trial.push_back(rect);
        const int after = pairs_near(trial, area, width, space);
        if (after < before) scored.push_back({after, rect.width() * rect.height(), rect});
    }
    std::stable_sort(scored.begin(), scored.end(), [](const Scored& a, const Scored& b) {
        return std::tie(a.pairs, a.area) < std::tie(b.pairs, b.area);
    });

    // the local count is checked against the whole net and the M1.e runs
    for (const auto& candidate : scored) {
        std::vector<Rect> trial = rects;
        trial.push_back(candidate.rect);
        if (side_pairs(trial, width, space).size() >= total) continue;
        Placed patch{{Board::layer(layer.level), candidate.rect, net}, false, false};
        if (layer.level == Metal1) {
            std::vector<Placed> placed = board.placed();
            placed.push_back(patch);
            if (!wide_spacing(placed, r).empty()) continue;
        }
        return patch;
    }
    return std::nullopt;
}

void mend_own_rules(Board& board, const Rules& r) {
    const OwnRules layers[] = {{Poly, "GatPoly", "Gat.a", "Gat.b"},
                               {Metal1, "Metal1", "M1.a", "M1.b"},
                               {Metal2, "Metal2", "M2.a", "M2.b"}};
    for (const auto& layer : layers) {
        const Coord width = r.nm(layer.width), space = r.nm(layer.space);
        std::map<std::string, std::vector<Rect>> by_net;
        for (const auto& s : board.placed())
            if (s.shape.layer == Board::layer(layer.level) && !is_reserved(s.shape.net))
                by_net[s.shape.net].push_back(s.shape.rect);
        for (auto& [net, rects] : by_net) {
            for (int patches = 0;; ++patches) {
                const std::vector<SidePair> pairs = side_pairs(rects, width, space);
                if (pairs.empty()) break;
                std::optional<Placed> patch;
                if (patches < own_patches)
                    for (const auto& pair : pairs)
                        if ((patch = own_patch(board, rects, pair, net, layer, r))) break;
                if (!patch) {
                    const SidePair& first = pairs.front();
                    const OwnViolation violation{net, layer.layer, first.width ? layer.width : layer.space,
                                                 first.width, first.near};
                    throw RouteError(net, describe(violation) + " cannot be mended");
                }
                board.commit({*patch});
                rects.push_back(patch->shape.rect);
            }
        }
    }
}

// gaps, areas and cut spacing of a board whose nets are all routed
Routed finish(Board& board, const Placement& placement, const Rules& rules, int rip_ups) {
    try {
        fill_gaps(board, rules);
        fix_areas(board, rules);
        fill_gaps(board, rules);
        mend_own_rules(board, rules);
    } catch (const RouteError& error) {
        throw with_partial(error, board);
    }
    for (const auto& run : wide_spacing(board.placed(), rules))
        throw with_partial(RouteError(run.net, "Metal1 runs " + std::to_string(double(run.run.width()) / 1000.0) +
                                                   " by " + std::to_string(double(run.run.height()) / 1000.0) +
                                                   " um alongside a wider shape, closer than M1.e"),
                           board);
    Routed routed;
    routed.rip_ups = rip_ups;
    for (const auto& s : board.placed())
        if (!s.fixed) routed.shapes.push_back(s.shape);
    try {
        check_cut_spacing(placement.shapes, routed.shapes, rules);
    } catch (const RouteError& error) {
        throw with_partial(error, board);
    }
    return routed;
}

// Negotiated congestion: every round reroutes every net, letting it cross
// other nets' wiring at a price that grows each round, and every node where
// nets still overlap costs more from then on. The routing is taken from the
// first round in which no two nets overlap.
Routed route_negotiated(const Placement& placement, const Rules& rules, const RouteOptions& options) {
    Board board(placement, rules);
    History history;
    Search search(placement, rules, board, options, history);
    Terminals terminals;
    const std::vector<std::string> order = net_order(placement, terminals);
    std::map<std::string, std::vector<std::pair<Node, Node>>> paths;
    double present = options.present;
    std::string overlapping, overlapped;
    for (int round = 0; round < options.rounds; ++round) {
        for (const auto& net : order) {
            board.rip_up(net);
            NetResult result = route_net(net, terminals[net], board, search, true, present);
            if (!result.ok) throw with_partial(RouteError(net, "no legal path reaches " + result.failed), board);
            board.commit(result.shapes);
            paths[net] = result.edges;
        }
        overlapping.clear();
        for (const auto& net : order)
            for (const auto& [a, b] : paths[net]) {
                std::set<std::string> nets;
                for (const auto& s : board.edge_shapes(a, b, net)) board.conflicts(s, false, nets);
                nets.erase(net);
                if (nets.empty()) continue;
                if (overlapping.empty()) {
                    overlapping = net;
                    overlapped = *nets.begin();
                }
                history[key(a)] += options.history * search.contact_cost();
                history[key(b)] += options.history * search.contact_cost();
            }
        // a long run beside a rail counts as an overlap of the wires in it
        for (const auto& run : wide_spacing(board.placed(), rules)) {
            if (overlapping.empty()) {
                overlapping = run.net;
                overlapped = "a wider shape (M1.e)";
            }
            for (const auto& [a, b] : paths[run.net])
                for (const auto& s : board.edge_shapes(a, b, run.net))
                    if (s.shape.layer == kit::Metal1 && rect_distance(s.shape.rect, run.run) == 0) {
                        history[key(a)] += options.history * search.contact_cost();
                        history[key(b)] += options.history * search.contact_cost();
                    }
        }
        if (overlapping.empty()) return finish(board, placement, rules, round);
        present *= options.present_growth;
    }
    throw with_partial(RouteError(overlapping, "still overlaps net " + overlapped + " after " +
                                                   std::to_string(options.rounds) + " rounds of negotiation"),
                       board);
}

Routed route_once(const Placement& placement, const Rules& rules, const RouteOptions& options) {
    Board board(placement, rules);
    History history;
    Search search(placement, rules, board, options, history);

    Terminals terminals;
    const std::vector<std::string> order = net_order(placement, terminals);
    std::deque<std::string> queue(order.begin(), order.end());

    int rip_ups = 0;
    while (!queue.empty()) {
        std::string net = queue.front();
        queue.pop_front();

        NetResult result = route_net(net, terminals[net], board, search, false);
        if (!result.ok) {
            if (++rip_ups > options.rip_up_limit)
                throw with_partial(RouteError(net, "not routed within " + std::to_string(options.rip_up_limit) +
                                                        " rip-ups"),
                                   board);
            result = route_net(net, terminals[net], board, search, true);
            if (!result.ok) throw with_partial(RouteError(net, "no legal path reaches " + result.failed), board);
            std::set<std::string> blockers;
            for (const auto& s : result.shapes) board.conflicts(s, false, blockers);
            blockers.erase("");

            // Every node of a path that had to rip up others costs more from
            // now on, for its own net too, so that two nets which keep taking
            // the same nodes from each other move apart instead of cycling.
            for (const auto& n : result.nodes) history[key(n)] += options.history * search.contact_cost();
            for (const auto& other : blockers) {
                board.rip_up(other);
                queue.push_back(other);
            }
        }
        board.commit(result.shapes);
    }
    return finish(board, placement, rules, rip_ups);
}

}  // namespace

// The search already keeps every cut at its spacing, so this is the last
// check on the finished wiring. A cell that fails it is refused, not drawn.
void check_cut_spacing(const std::vector<Shape>& fixed, const std::vector<Shape>& routed, const Rules& rules) {
    auto space = [&](const Shape& s) -> Coord {
        if (s.layer == kit::Cont) return rules.nm("Cnt.b");
        if (s.layer == kit::Via1) return rules.nm("V1.b");
        return 0;
    };
    auto check = [&](const Shape& a, const Shape& b) {
        if (!(a.layer == b.layer) || !space(a) || (a.rect == b.rect && a.net == b.net)) return;
        if (rect_distance(a.rect, b.rect) < double(space(a)) - 1e-9)
            throw RouteError(a.net, std::string("cuts closer than ") + (a.layer == kit::Cont ? "Cnt.b" : "V1.b") +
                                        " (nets " + a.net + " and " + b.net + ")");
    };
    for (size_t i = 0; i < routed.size(); ++i) {
        for (size_t j = i + 1; j < routed.size(); ++j) check(routed[i], routed[j]);
        for (const auto& other : fixed) check(routed[i], other);
    }
}

}  // namespace usted
