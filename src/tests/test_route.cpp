// ----------------------------------------------------------------------------
// test_route.cpp    grid router
// ----------------------------------------------------------------------------
#define BOOST_TEST_MODULE route
#include <boost/test/unit_test.hpp>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <random>
#include <sstream>
#include <string>
#include <unistd.h>

#include "route/own_check.h"
#include "route/route.h"

using namespace usted;
namespace fs = std::filesystem;

namespace {

const std::string root = USTED_ROOT;

Rules rules() { return Rules::load(root + "/rules/sg13g2.rules"); }

// A small board: poly is shut out by Activ under everything and Metal2 is
// off, so Metal1 alone carries the nets.
Placement board(int columns, int rows, Coord pitch = 340) {
    Placement p;
    p.cell = "board";
    for (int c = 0; c < columns; ++c) p.xs.push_back(500 + pitch * c);
    for (int r = 0; r < rows; ++r) p.ys.push_back(500 + 340 * r);
    p.width = p.xs.back() + 500;
    p.height = p.ys.back() + 500;
    p.shapes.push_back({kit::Activ, {0, 0, p.width, p.height}, ""});
    return p;
}

Terminal at(const std::string& net, int column, int row) {
    return {net, net + " end", {{Metal1, column, row}}};
}

// a Metal1 stub over a whole column, large enough for M1.d
Terminal stub(Placement& p, const std::string& net, int column) {
    p.shapes.push_back({kit::Metal1, {p.xs[column] - 80, p.ys.front() - 80, p.xs[column] + 80, p.ys.back() + 80}, net});
    Terminal t{net, net + " stub", {}};
    for (int row = 0; row < int(p.ys.size()); ++row) t.nodes.push_back({Metal1, column, row});
    return t;
}

}  // namespace

BOOST_AUTO_TEST_CASE(single_path_is_found) {
    // two columns, the upper row held by net Z: the only path is the
    // straight Metal1 wire on the lower row
    Placement p = board(2, 2, 600);
    p.shapes.push_back({kit::Metal1, {0, p.ys[1] - 80, p.width, p.ys[1] + 80}, "Z"});
    p.terminals = {at("X", 0, 0), at("X", 1, 0), {"Z", "row", {{Metal1, 0, 1}}}};
    p.nets = {"X", "Z"};
    RouteOptions options;
    options.allow_metal2 = false;
    Routed r = route(p, rules(), options);
    BOOST_REQUIRE(r.shapes.size() == 1u);
    const Rect& w = r.shapes[0].rect;
    BOOST_TEST(w.x0 == 500 - 80);
    BOOST_TEST(w.x1 == 1100 + 80);
    BOOST_TEST(w.y0 == 500 - 80);
    BOOST_TEST(w.y1 == 500 + 80);
    BOOST_TEST(r.shapes[0].net == "X");
}

BOOST_AUTO_TEST_CASE(walled_net_fails_by_name) {
    // a Metal1 wall of net Z across every row
    Placement p = board(5, 3);
    p.shapes.push_back({kit::Metal1, {p.xs[2] - 80, 0, p.xs[2] + 80, p.height}, "Z"});
    p.terminals = {at("X", 0, 1), at("X", 4, 1), {"Z", "wall", {{Metal1, 2, 0}}}};
    p.nets = {"X", "Z"};
    RouteOptions options;
    options.allow_metal2 = false;
    try {
        route(p, rules(), options);
        BOOST_FAIL("routed through a wall");
    } catch (const RouteError& e) {
        BOOST_TEST(e.net == "X");
        BOOST_TEST(std::string(e.what()).find("net X") != std::string::npos, e.what());
    }
}

BOOST_AUTO_TEST_CASE(metal2_crosses_the_wall) {
    Placement p = board(5, 3);
    p.shapes.push_back({kit::Metal1, {p.xs[2] - 80, 0, p.xs[2] + 80, p.height}, "Z"});
    p.terminals = {stub(p, "X", 0), stub(p, "X", 4), {"Z", "wall", {{Metal1, 2, 0}}}};
    p.nets = {"X", "Z"};
    Routed r = route(p, rules());
    int vias = 0;
    for (const auto& s : r.shapes) vias += s.layer == kit::Via1;
    BOOST_TEST(vias == 2);
}

BOOST_AUTO_TEST_CASE(rip_up_limit_is_a_count) {
    // two nets that cross on one layer cannot both route; no rip-up allowed
    Placement p = board(3, 3);
    p.terminals = {at("X", 0, 1), at("X", 2, 1), at("Y", 1, 0), at("Y", 1, 2)};
    p.nets = {"X", "Y"};
    RouteOptions options;
    options.allow_metal2 = false;
    options.rip_up_limit = 0;
    BOOST_CHECK_THROW(route(p, rules(), options), RouteError);
}

BOOST_AUTO_TEST_CASE(distance_is_euclidean) {
    BOOST_TEST(rect_distance({0, 0, 10, 10}, {13, 14, 20, 20}) == 5.0);
    BOOST_TEST(rect_distance({13, 14, 20, 20}, {0, 0, 10, 10}) == 5.0);
    BOOST_TEST(rect_distance({0, 0, 10, 10}, {5, 5, 20, 20}) == 0.0);
}

BOOST_AUTO_TEST_CASE(cut_spacing_at_its_limits) {
    Rules r = rules();
    auto cut = [](GdsLayer layer, Coord x, const std::string& net) {
        return Shape{layer, {x, 0, x + (layer == kit::Cont ? 160 : 190), 190}, net};
    };
    BOOST_CHECK_NO_THROW(check_cut_spacing({}, {cut(kit::Cont, 0, "X"), cut(kit::Cont, 340, "Y")}, r));
    BOOST_CHECK_THROW(check_cut_spacing({}, {cut(kit::Cont, 0, "X"), cut(kit::Cont, 335, "Y")}, r), RouteError);
    BOOST_CHECK_THROW(check_cut_spacing({}, {cut(kit::Cont, 335, "Y"), cut(kit::Cont, 0, "X")}, r), RouteError);
    BOOST_CHECK_NO_THROW(check_cut_spacing({}, {cut(kit::Via1, 0, "X"), cut(kit::Via1, 410, "Y")}, r));
    BOOST_CHECK_THROW(check_cut_spacing({}, {cut(kit::Via1, 0, "X"), cut(kit::Via1, 405, "Y")}, r), RouteError);

    // one net's own cuts, a Cont against a Via1, two fixed cuts
    BOOST_CHECK_THROW(check_cut_spacing({}, {cut(kit::Cont, 0, "X"), cut(kit::Cont, 255, "X")}, r), RouteError);
    BOOST_CHECK_NO_THROW(check_cut_spacing({}, {cut(kit::Cont, 0, "X"), cut(kit::Cont, 0, "X")}, r));
    BOOST_CHECK_NO_THROW(check_cut_spacing({}, {cut(kit::Cont, 0, "X"), cut(kit::Via1, 0, "Y")}, r));
    BOOST_CHECK_NO_THROW(check_cut_spacing({cut(kit::Cont, 0, "X"), cut(kit::Cont, 200, "Y")}, {}, r));
}

BOOST_AUTO_TEST_CASE(routed_cut_near_a_fixed_cut_names_its_net) {
    Rules r = rules();
    Shape fixed{kit::Cont, {0, 0, 160, 160}, "VSS"};
    Shape routed{kit::Cont, {300, 0, 460, 160}, "A"};
    try {
        check_cut_spacing({fixed}, {routed}, r);
        BOOST_FAIL("no error for cuts 0.14 um apart");
    } catch (const RouteError& e) {
        BOOST_TEST(e.net == "A");
        BOOST_TEST(std::string(e.what()).find("Cnt.b") != std::string::npos, e.what());
    }
}

// Expected to fail: the router now keeps a net's own cuts apart while it
// searches, so close_cuts routes with every contact at Cnt.b or more and is
// not refused. What the case shows now is checked in
// close_cuts_routes_with_own_contacts_apart.
BOOST_AUTO_TEST_CASE(cell_with_close_cuts_is_refused, *boost::unit_test::expected_failures(1)) {
    Rules r = rules();
    Placement p = place(load_stick(root + "/tests/cases/stick/close_cuts.stk"), r);
    try {
        route(p, r);
        BOOST_ERROR("close_cuts routed");
    } catch (const RouteError& e) {
        BOOST_TEST(e.net == "A");
        BOOST_TEST(std::string(e.what()).find("Cnt.b") != std::string::npos, e.what());
    }
}

BOOST_AUTO_TEST_CASE(close_cuts_routes_with_own_contacts_apart) {
    const Rules r = rules();
    Placement p = place(load_stick(root + "/tests/cases/stick/close_cuts.stk"), r);
    Routed routed;
    BOOST_REQUIRE_NO_THROW(routed = route(p, r));
    BOOST_CHECK_NO_THROW(check_cut_spacing(p.shapes, routed.shapes, r));
}

// ----------------------------------------------------------------------------
// Cells from stick files
// ----------------------------------------------------------------------------
BOOST_AUTO_TEST_CASE(pmos_gate_is_led_into_the_gap) {
    // MP1's gate has no poly in the gap, so the router must extend it there
    Rules r = rules();
    Placement p = place(load_stick(root + "/tests/cases/stick/split_gate.stk"), r);
    Routed routed = route(p, r);
    const Coord gate_x = p.gate_x[1];
    Coord lowest = p.height;
    for (const auto& s : routed.shapes)
        if (s.layer == kit::GatPoly && s.net == "A" && s.rect.x0 <= gate_x && s.rect.x1 >= gate_x)
            lowest = std::min(lowest, s.rect.y0);
    BOOST_TEST(lowest < p.p_top - 1120 - r.nm("Gat.c"));
}

BOOST_AUTO_TEST_CASE(shared_supplies_route_with_history_only) {
    // the nets take each other's nodes in turn until history costs part them;
    // negotiation is off, because it routes the cell without history too
    Rules r = rules();
    Placement p = place(load_stick(root + "/tests/cases/stick/shared_supplies.stk"), r);
    RouteOptions rip_up;
    rip_up.rounds = 0;
    BOOST_CHECK_NO_THROW(route(p, r, rip_up));
    RouteOptions plain = rip_up;
    plain.history = 0;
    BOOST_CHECK_THROW(route(p, r, plain), RouteError);
    RouteOptions negotiated;
    negotiated.history = 0;
    BOOST_CHECK_NO_THROW(route(p, r, negotiated));
}

// ----------------------------------------------------------------------------
// Same-net gaps
// ----------------------------------------------------------------------------
namespace {

// the board without its Activ, so that poly can be drawn
Placement open_board(int columns, int rows, Coord pitch = 340) {
    Placement p = board(columns, rows, pitch);
    p.shapes.clear();
    return p;
}

// 5 nm squares of the rectangle that no shape on the layer covers
int uncovered(const std::vector<Shape>& shapes, const GdsLayer& layer, const Rect& area) {
    int open = 0;
    for (Coord y = area.y0; y < area.y1; y += 5)
        for (Coord x = area.x0; x < area.x1; x += 5) {
            bool covered = false;
            for (const auto& s : shapes)
                covered = covered || (s.layer == layer && s.rect.x0 <= x && s.rect.x1 >= x + 5 && s.rect.y0 <= y &&
                                      s.rect.y1 >= y + 5);
            open += !covered;
        }
    return open;
}

// Two fixed shapes of net A on one level, the gap between them given, and
// one terminal in the left one, so that nothing but closing fill is drawn.
Routed two_shapes(int level, Coord gap, const Rules& r) {
    Placement p = open_board(3, 3);
    const GdsLayer layer = level == Poly ? kit::GatPoly : kit::Metal1;
    p.shapes.push_back({layer, {400, 400, 700, 800}, "A"});
    p.shapes.push_back({layer, {700 + gap, 400, 1000 + gap, 800}, "A"});
    p.terminals = {{"A", "left", {{level, 0, 0}}}};
    p.nets = {"A"};
    RouteOptions options;
    options.allow_metal2 = false;
    return route(p, r, options);
}

}  // namespace

BOOST_AUTO_TEST_CASE(gap_of_the_spacing_stays_open_and_one_step_less_is_filled) {
    const Rules base = rules();
    BOOST_REQUIRE(base.grid() == 5);
    struct Case {
        const char* raised;  // rule set to 0.25 um, the other left at 0.18 um
        int level;
        Coord spacing;
    };
    // each layer under its own rule, with the other rule above and below it
    const Case cases[] = {{"", Metal1, 180},    {"", Poly, 180},    {"Gat.b", Metal1, 180}, {"M1.b", Poly, 180},
                          {"M1.b", Metal1, 250}, {"Gat.b", Poly, 250}};
    for (const auto& c : cases) {
        const Rules r = *c.raised ? base.with(c.raised, 0.25) : base;
        const GdsLayer layer = c.level == Poly ? kit::GatPoly : kit::Metal1;
        const std::string label = std::string(c.level == Poly ? "poly" : "Metal1") + " with " +
                                  (*c.raised ? c.raised : "no rule") + " raised";

        Routed legal = two_shapes(c.level, c.spacing, r);
        BOOST_TEST(legal.shapes.empty(), label);

        Routed closed = two_shapes(c.level, c.spacing - 5, r);
        BOOST_REQUIRE_MESSAGE(closed.shapes.size() == 1u, label);
        const Shape& fill = closed.shapes[0];
        BOOST_TEST(fill.net == "A", label);
        BOOST_TEST((fill.layer == layer), label);
        BOOST_TEST((fill.rect == Rect{700, 400, 700 + c.spacing - 5, 800}), label);
    }
}

BOOST_AUTO_TEST_CASE(notch_beside_a_wire_follows_the_same_limit) {
    // Metal1 stubs on two columns, joined by one wire: the rest of the gap
    // is a notch, legal at M1.b (340 nm pitch) and filled 5 nm under it
    for (const Coord pitch : {Coord(340), Coord(335)}) {
        Placement p = open_board(2, 3, pitch);
        p.terminals = {stub(p, "A", 0), stub(p, "A", 1)};
        p.nets = {"A"};
        RouteOptions options;
        options.allow_metal2 = false;
        Routed r = route(p, rules(), options);
        std::vector<Shape> all = p.shapes;
        all.insert(all.end(), r.shapes.begin(), r.shapes.end());
        const Rect gap{p.xs[0] + 80, p.ys.front() - 80, p.xs[1] - 80, p.ys.back() + 80};
        const int open = uncovered(all, kit::Metal1, gap);
        if (pitch == 340) {
            BOOST_TEST(r.shapes.size() == 1u);
            BOOST_TEST(open == (gap.width() / 5) * ((gap.height() - 160) / 5));
        } else {
            BOOST_TEST(r.shapes.size() > 1u);
            BOOST_TEST(open == 0);
        }
    }
}

// ----------------------------------------------------------------------------
// A net's own width and space
// ----------------------------------------------------------------------------
namespace {

struct OwnLayer {
    int level;
    GdsLayer layer;
    const char* width;
    const char* space;
};

const OwnLayer own_layers[] = {{Poly, kit::GatPoly, "Gat.a", "Gat.b"},
                               {Metal1, kit::Metal1, "M1.a", "M1.b"},
                               {Metal2, kit::Metal2, "M2.a", "M2.b"}};

std::vector<Shape> of_net_a(const OwnLayer& layer, const std::vector<Rect>& rects) {
    std::vector<Shape> shapes;
    for (const auto& rect : rects) shapes.push_back({layer.layer, rect, "A"});
    return shapes;
}

// Fixed shapes of net A and one terminal on the first node, so that only
// the fill and the patches are drawn. Shapes of net Z may be added.
Routed own_shapes(const OwnLayer& layer, const std::vector<Rect>& rects, const Rules& r,
                  const std::vector<Rect>& others = {}) {
    Placement p = open_board(4, 4);
    p.shapes = of_net_a(layer, rects);
    for (const auto& rect : others) p.shapes.push_back({layer.layer, rect, "Z"});
    p.terminals = {{"A", "first", {{layer.level, 0, 0}}}};
    p.nets = {"A"};
    return route(p, r);
}

// the routed shapes with the fixed ones, checked as the deck would
std::vector<OwnViolation> after_routing(const OwnLayer& layer, const std::vector<Rect>& rects, const Routed& routed,
                                        const Rules& r) {
    std::vector<Shape> all = of_net_a(layer, rects);
    all.insert(all.end(), routed.shapes.begin(), routed.shapes.end());
    return own_violations(all, r);
}

// Expects one kind of violation on net A before routing, and none after,
// with at least one shape added on the layer.
void check_mended(const OwnLayer& layer, const std::vector<Rect>& rects, const std::string& rule,
                  const std::string& label) {
    const Rules r = rules();
    const auto before = own_violations(of_net_a(layer, rects), r);
    BOOST_TEST(!before.empty(), label);
    for (const auto& v : before) BOOST_TEST(v.rule == rule, label << ": " << describe(v));
    Routed routed;
    try {
        routed = own_shapes(layer, rects, r);
    } catch (const RouteError& e) {
        BOOST_ERROR(label << ": " << e.what());
        return;
    }
    BOOST_TEST(!routed.shapes.empty(), label);
    for (const auto& s : routed.shapes) {
        BOOST_TEST(s.net == "A", label);
        BOOST_TEST((s.layer == layer.layer), label);
    }
    for (const auto& v : after_routing(layer, rects, routed, r)) BOOST_ERROR(label << ": " << describe(v));
}

// Expects no violation and nothing drawn.
void check_untouched(const OwnLayer& layer, const std::vector<Rect>& rects, const std::string& label) {
    const Rules r = rules();
    for (const auto& v : own_violations(of_net_a(layer, rects), r)) BOOST_ERROR(label << ": " << describe(v));
    Routed routed;
    try {
        routed = own_shapes(layer, rects, r);
    } catch (const RouteError& e) {
        BOOST_ERROR(label << ": " << e.what());
        return;
    }
    BOOST_TEST(routed.shapes.empty(), label);
}

std::string layer_label(const OwnLayer& layer, const std::string& what) {
    return std::string(layer.width) + "/" + layer.space + ": " + what;
}

}  // namespace

BOOST_AUTO_TEST_CASE(own_width_one_step_under_is_patched) {
    const Rules r = rules();
    for (const auto& layer : own_layers) {
        const Coord width = r.nm(layer.width);
        check_mended(layer, {{400, 400, 400 + width - r.grid(), 1200}}, layer.width, layer_label(layer, "under"));
        check_untouched(layer, {{400, 400, 400 + width, 1200}}, layer_label(layer, "at the rule"));
    }
}

BOOST_AUTO_TEST_CASE(own_space_and_notch_one_step_under_are_filled) {
    const Rules r = rules();
    for (const auto& layer : own_layers) {
        for (const Coord less : {r.grid(), Coord(0)}) {
            const Coord gap = r.nm(layer.space) - less;
            const std::vector<Rect> apart = {{400, 400, 700, 1000}, {700 + gap, 400, 1000 + gap, 1000}};
            const std::vector<Rect> notch = {{400, 400, 1000 + gap, 600},
                                             {400, 600, 700, 1200},
                                             {700 + gap, 600, 1000 + gap, 1200}};
            if (less) {
                check_mended(layer, apart, layer.space, layer_label(layer, "space under"));
                check_mended(layer, notch, layer.space, layer_label(layer, "notch under"));
            } else {
                check_untouched(layer, apart, layer_label(layer, "space at the rule"));
                check_untouched(layer, notch, layer_label(layer, "notch at the rule"));
            }
        }
    }
}

BOOST_AUTO_TEST_CASE(own_corners_across_a_diagonal_are_patched) {
    // corner offsets on the 5 nm grid just under the spacing and the next
    // ones at or past it: 179.0 and 180.3 nm for 0.18 um, 208.1 and 211.0 nm
    // for 0.21 um
    struct Offsets {
        Coord under_x, under_y, legal_x, legal_y;
    };
    const Rules r = rules();
    for (const auto& layer : own_layers) {
        const Coord space = r.nm(layer.space);
        const Offsets o = space == 180 ? Offsets{105, 145, 100, 150} : Offsets{120, 170, 125, 170};
        BOOST_REQUIRE(std::hypot(double(o.under_x), double(o.under_y)) < double(space));
        BOOST_REQUIRE(std::hypot(double(o.under_x), double(o.under_y)) > double(space - r.grid()));
        BOOST_REQUIRE(std::hypot(double(o.legal_x), double(o.legal_y)) >= double(space));
        auto corners = [](Coord dx, Coord dy) {
            return std::vector<Rect>{{300, 300, 700, 700}, {700 + dx, 700 + dy, 1100 + dx, 1100 + dy}};
        };
        check_mended(layer, corners(o.under_x, o.under_y), layer.space, layer_label(layer, "diagonal under"));
        check_untouched(layer, corners(o.legal_x, o.legal_y), layer_label(layer, "diagonal at the rule"));
    }
}

BOOST_AUTO_TEST_CASE(neck_left_by_the_fill_is_widened) {
    // two pieces 5 nm under the spacing apart that overlap by 20 nm: the
    // closing fill joins them with a neck 20 nm wide, which is then widened
    const Rules r = rules();
    for (const auto& layer : own_layers) {
        const Coord gap = r.nm(layer.space) - r.grid();
        const std::vector<Rect> pieces = {{300, 300, 700, 700}, {680, 700 + gap, 1080, 1100 + gap}};
        check_mended(layer, pieces, layer.space, layer_label(layer, "neck"));
    }
}

BOOST_AUTO_TEST_CASE(own_break_without_room_for_a_patch_is_refused) {
    // the corners of A lie 178 nm apart across the diagonal; Z keeps M1.b
    // from both of them but not from any patch that covers the gap
    const OwnLayer& metal1 = own_layers[1];
    const std::vector<Rect> corners = {{400, 400, 700, 700}, {810, 840, 1110, 1140}};
    const std::vector<Rect> beside = {{890, 520, 990, 620}};
    const Rules r = rules();
    try {
        own_shapes(metal1, corners, r, beside);
        BOOST_ERROR("routed with A's corners under M1.b");
    } catch (const RouteError& e) {
        BOOST_TEST(e.net == "A");
        BOOST_TEST(std::string(e.what()) == "net A: Metal1 space under M1.b at (0.755, 0.770) um cannot be mended");
    }

    // without Z the same corners are patched
    check_mended(metal1, corners, "M1.b", "without Z");
}

namespace {

std::string quote(const std::string& text) {
    std::string out = "'";
    for (char c : text) out += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return out + "'";
}

}  // namespace

BOOST_AUTO_TEST_CASE(own_check_finds_what_the_kit_deck_finds) {
    // random rectangles on the grid, each set measured here and by the
    // deck's checks in KLayout; a set must be clean or dirty under both
    const Rules r = rules();
    std::mt19937 random(20240611);
    auto draw = [&](Coord steps) { return Coord(random() % std::uint32_t(steps)) * r.grid(); };
    struct Case {
        Coord width, space;
        std::vector<Rect> rects;
    };
    std::vector<Case> cases;
    for (int k = 0; k < 4000; ++k) {
        const OwnLayer& layer = own_layers[size_t(k) % 3];
        Case c{r.nm(layer.width), r.nm(layer.space), {}};
        const int count = 1 + int(random() % 8);
        for (int i = 0; i < count; ++i) {
            const Coord x = draw(120), y = draw(120);
            c.rects.push_back({x, y, x + r.grid() + draw(80), y + r.grid() + draw(80)});
        }
        cases.push_back(c);
    }

    const fs::path path = fs::temp_directory_path() / ("usted_deck_pairs_" + std::to_string(::getpid()) + ".txt");
    {
        std::ofstream out(path);
        for (const auto& c : cases) {
            out << c.width << " " << c.space;
            for (const auto& rect : c.rects) out << " " << rect.x0 << " " << rect.y0 << " " << rect.x1 << " " << rect.y1;
            out << "\n";
        }
    }
    const std::string command =
        quote(USTED_PYTHON) + " " + quote(root + "/tests/python/deck_pairs.py") + " " + quote(path.string());
    FILE* pipe = ::popen(command.c_str(), "r");
    BOOST_REQUIRE(pipe);
    std::string text;
    char buffer[4096];
    for (size_t n; (n = std::fread(buffer, 1, sizeof buffer, pipe)) > 0;) text.append(buffer, n);
    const int status = ::pclose(pipe);
    fs::remove(path);
    BOOST_REQUIRE_MESSAGE(status == 0, "deck_pairs failed: " << command);

    std::istringstream lines(text);
    int mismatches = 0;
    for (const auto& c : cases) {
        int deck_width = -1, deck_space = -1;
        lines >> deck_width >> deck_space;
        BOOST_REQUIRE(deck_width >= 0);
        int width = 0, space = 0;
        for (const auto& pair : side_pairs(c.rects, c.width, c.space)) ++(pair.width ? width : space);
        if ((width > 0) == (deck_width > 0) && (space > 0) == (deck_space > 0)) continue;
        if (++mismatches > 5) continue;
        std::ostringstream shown;
        for (const auto& rect : c.rects) shown << " (" << rect.x0 << " " << rect.y0 << " " << rect.x1 << " " << rect.y1 << ")";
        BOOST_ERROR("limits " << c.width << "/" << c.space << ", rectangles" << shown.str() << ": width " << width
                              << " space " << space << " here, " << deck_width << " " << deck_space << " by the deck");
    }
    BOOST_TEST(mismatches == 0);
}

// ----------------------------------------------------------------------------
// A net's own cuts
// ----------------------------------------------------------------------------
namespace {

// Net X from Metal1 (0,0) to Metal1 (1,1) on three columns and two rows.
// Two small reserved squares on (1,0) and (0,1) shut both Metal1 paths, and
// (0,0) can only leave on Metal2. The cheapest path then drops back down on
// (1,1), whose via lies 212 nm from the one on (0,0) across the diagonal.
// The legal way down is on column 2. The first terminal listed is the one
// the search reaches.
Placement diagonal_vias(bool from_pocket) {
    Placement p = board(3, 2);
    p.reserved.push_back({kit::Metal1, {830, 490, 850, 510}, "reserve:Z"});
    p.reserved.push_back({kit::Metal1, {490, 830, 510, 850}, "reserve:Z"});
    p.terminals = {at("X", 0, 0), at("X", 1, 1)};
    if (from_pocket) std::swap(p.terminals[0], p.terminals[1]);
    p.nets = {"X"};
    return p;
}

std::vector<Rect> cuts_of(const Routed& r, const GdsLayer& layer) {
    std::vector<Rect> cuts;
    for (const auto& s : r.shapes)
        if (s.layer == layer) cuts.push_back(s.rect);
    return cuts;
}

double closest(const std::vector<Rect>& cuts) {
    double least = 1e9;
    for (size_t i = 0; i < cuts.size(); ++i)
        for (size_t j = i + 1; j < cuts.size(); ++j)
            if (!(cuts[i] == cuts[j])) least = std::min(least, rect_distance(cuts[i], cuts[j]));
    return least;
}

void check_own_vias_apart(bool from_pocket) {
    const Rules r = rules();
    Placement p = diagonal_vias(from_pocket);

    // With V1.b at 0.21 um the diagonal pair keeps its cut spacing, but its
    // Metal1 pads lie 0.139 um apart across the diagonal, under M1.b, and the
    // reserved squares leave no room for a patch between them.
    try {
        route(p, r.with("V1.b", 0.21));
        BOOST_ERROR("diagonal vias routed with their pads under M1.b");
    } catch (const RouteError& e) {
        BOOST_TEST(e.net == "X");
        BOOST_TEST(std::string(e.what()).find("Metal1 space under M1.b at (0.670, 0.670) um") != std::string::npos,
                   e.what());
    }

    // with M1.b lowered to that distance as well, the diagonal pair is the cheapest
    Routed loose = route(p, r.with("V1.b", 0.21).with("M1.b", 0.135));
    const auto loose_vias = cuts_of(loose, kit::Via1);
    BOOST_REQUIRE(loose_vias.size() == 2u);
    BOOST_TEST(closest(loose_vias) < double(r.nm("V1.b")));

    Routed routed;
    try {
        routed = route(p, r);
    } catch (const RouteError& e) {
        BOOST_ERROR(e.what());
        return;
    }
    const auto vias = cuts_of(routed, kit::Via1);
    BOOST_TEST(vias.size() == 2u);
    BOOST_TEST(closest(vias) >= double(r.nm("V1.b")));
    BOOST_CHECK_NO_THROW(check_cut_spacing(p.shapes, routed.shapes, r));
}

}  // namespace

BOOST_AUTO_TEST_CASE(own_vias_keep_v1b_searching_from_the_pocket) {
    // from (0,0) to (1,1)
    check_own_vias_apart(true);
}

BOOST_AUTO_TEST_CASE(own_vias_keep_v1b_searching_into_the_pocket) {
    // from (1,1): the later via of the diagonal pair, on (0,0), is the only
    // way in, so the earlier one on (1,1) must be the one given up
    check_own_vias_apart(false);
}

// ----------------------------------------------------------------------------
// Negotiation and partial results
// ----------------------------------------------------------------------------
namespace {

// A crosses the board upward on column 2 and B across it on row 2. Metal2 is
// shut off over columns 0 and 4, and B's vias could only sit there, because
// on columns 1 and 3 their pads lie within M1.b of A's Metal1. So B routes
// only on Metal1 and A must take Metal2, with its vias on rows 0 and 4. A is
// routed first, takes column 2 on Metal1 and leaves B without a path.
Placement crossing() {
    Placement p = board(5, 5);
    for (int column : {0, 4})
        p.shapes.push_back({kit::Metal2, {p.xs[column] - 100, 0, p.xs[column] + 100, p.height}, "Z"});
    p.terminals = {at("A", 2, 0), at("A", 2, 4), at("B", 0, 2), at("B", 4, 2)};
    p.nets = {"A", "B"};
    return p;
}

RouteOptions no_rip_up(int rounds) {
    RouteOptions options;
    options.rip_up_limit = 0;
    options.rounds = rounds;
    return options;
}

// every routed shape against every other shape on its layer of another net
double least_foreign_space(const Placement& p, const Routed& routed, const GdsLayer& layer) {
    std::vector<Shape> all = p.shapes;
    all.insert(all.end(), routed.shapes.begin(), routed.shapes.end());
    double least = 1e9;
    for (const auto& a : routed.shapes)
        for (const auto& b : all)
            if (a.layer == layer && b.layer == layer && a.net != b.net)
                least = std::min(least, rect_distance(a.rect, b.rect));
    return least;
}

bool only_nets(const std::vector<Shape>& shapes, const std::vector<std::string>& nets) {
    for (const auto& s : shapes)
        if (std::find(nets.begin(), nets.end(), s.net) == nets.end()) return false;
    return true;
}

}  // namespace

BOOST_AUTO_TEST_CASE(negotiation_routes_what_rip_up_cannot) {
    const Rules r = rules();
    Placement p = crossing();
    Routed routed = route(p, r, no_rip_up(20));

    int vias = 0;
    for (const auto& s : routed.shapes) {
        if (s.layer == kit::Via1) BOOST_TEST(s.net == "A");
        vias += s.layer == kit::Via1;
        if (s.layer == kit::Metal2) BOOST_TEST(s.net == "A");
    }
    BOOST_TEST(vias == 2);
    BOOST_TEST(least_foreign_space(p, routed, kit::Metal1) >= double(r.nm("M1.b")));
    BOOST_TEST(least_foreign_space(p, routed, kit::Metal2) >= double(r.nm("M2.b")));
    BOOST_CHECK_NO_THROW(check_cut_spacing(p.shapes, routed.shapes, r));
}

BOOST_AUTO_TEST_CASE(no_rounds_keeps_rip_up_alone) {
    Placement p = crossing();
    try {
        route(p, rules(), no_rip_up(0));
        BOOST_FAIL("routed without rip-up or negotiation");
    } catch (const RouteError& e) {
        BOOST_TEST(e.net == "B");
        BOOST_TEST(std::string(e.what()).find("not routed within 0 rip-ups") != std::string::npos, e.what());
        BOOST_TEST(!e.partial.empty());
        BOOST_TEST(only_nets(e.partial, {"A"}));
    }
}

BOOST_AUTO_TEST_CASE(unroutable_crossing_fails_after_its_rounds) {
    // on Metal1 alone the two nets must cross
    Placement p = crossing();
    RouteOptions options = no_rip_up(6);
    options.allow_metal2 = false;
    try {
        route(p, rules(), options);
        BOOST_FAIL("crossing routed on one layer");
    } catch (const RouteError& e) {
        BOOST_TEST((e.net == "A" || e.net == "B"), e.net);
        BOOST_TEST(std::string(e.what()).find("after 6 rounds of negotiation") != std::string::npos, e.what());
        bool a = false, b = false;
        for (const auto& s : e.partial) {
            a = a || s.net == "A";
            b = b || s.net == "B";
        }
        BOOST_TEST(a);
        BOOST_TEST(b);
        BOOST_TEST(only_nets(e.partial, {"A", "B"}));
    }
}

namespace {

// W routes first on row 0, then X finds the Metal1 wall of Z across column 2
Placement walled_after_w() {
    Placement p = board(5, 3);
    p.shapes.push_back({kit::Metal1, {p.xs[2] - 80, 0, p.xs[2] + 80, p.height}, "Z"});
    p.terminals = {at("W", 3, 0), at("W", 4, 0), at("X", 0, 1), at("X", 4, 1)};
    p.nets = {"X", "W"};
    return p;
}

// W routes on a board that also holds poly of net Q; the Activ under the
// whole board keeps every poly shape from growing or filling
Placement w_and_poly(const std::vector<Rect>& poly) {
    Placement p = board(5, 3);
    for (const auto& rect : poly) p.shapes.push_back({kit::GatPoly, rect, "Q"});
    p.terminals = {at("W", 0, 0), at("W", 1, 0)};
    p.nets = {"W"};
    return p;
}

// the error of routing, which must name the net and hold W's wiring
RouteError failure(const Placement& p, const RouteOptions& options, const std::string& net) {
    try {
        route(p, rules(), options);
    } catch (const RouteError& e) {
        BOOST_TEST(e.net == net, e.what());
        BOOST_TEST(!e.partial.empty(), e.what());
        BOOST_TEST(only_nets(e.partial, {"W"}), e.what());
        return e;
    }
    BOOST_ERROR("routed");
    return RouteError(net, "routed");
}

bool says(const RouteError& e, const std::string& part) { return std::string(e.what()).find(part) != std::string::npos; }

}  // namespace

BOOST_AUTO_TEST_CASE(partial_wiring_comes_with_every_failure) {
    RouteOptions metal1;
    metal1.allow_metal2 = false;
    RouteOptions negotiated = metal1;
    negotiated.rounds = 3;

    // no path, in rip-up and in negotiation
    BOOST_TEST(says(failure(walled_after_w(), metal1, "X"), "no legal path reaches X end"));
    BOOST_TEST(says(failure(walled_after_w(), negotiated, "X"), "no legal path reaches X end"));

    // a gap that cannot be filled, and an area that cannot grow
    const std::vector<Rect> gap = {{1100, 1000, 1400, 1400}, {1500, 1000, 1800, 1400}};
    BOOST_TEST(says(failure(w_and_poly(gap), metal1, "Q"), "cannot be filled"));
    const std::vector<Rect> small = {{1100, 1000, 1200, 1100}};
    BOOST_TEST(says(failure(w_and_poly(small), metal1, "Q"), "under Gat.e and cannot grow"));
}

BOOST_AUTO_TEST_CASE(partial_wiring_after_negotiation_finds_a_gap) {
    // the crossing negotiates, then poly of net Q cannot be closed
    Placement p = crossing();
    p.shapes.push_back({kit::GatPoly, {1000, 2000, 1100, 2300}, "Q"});
    p.shapes.push_back({kit::GatPoly, {1200, 2000, 1300, 2300}, "Q"});
    try {
        route(p, rules(), no_rip_up(20));
        BOOST_FAIL("routed");
    } catch (const RouteError& e) {
        BOOST_TEST(e.net == "Q");
        BOOST_TEST(std::string(e.what()).find("cannot be filled") != std::string::npos, e.what());
        BOOST_TEST(only_nets(e.partial, {"A", "B"}));
        BOOST_TEST(e.partial.size() > 2u);
    }
}

// ----------------------------------------------------------------------------
// Metal1 beside a wider shape (M1.e)
// ----------------------------------------------------------------------------
namespace {

struct Beside {
    Coord run = 1005;        // of X's wire, end to end
    Coord gap = 215;         // from the wire to the wide shape
    Coord thickness = 440;   // of the wide shape, a rail by default
    Coord overlap = 0;       // of the wide shape along the wire; 0 for all the board
    bool above = false;      // wide shape above (or right of) the wire
    bool vertical = false;
};

// X's wire on one track from its first node to its last, drawn in two
// pieces that are each shorter than M1.e_cr, and the wide shape of VSS
// beside it with a track of its own, as a rail has. Only Metal1 is open and
// the wide shape covers its track, so X has no other way.
Placement beside(const Beside& b) {
    const Coord track = 1000;
    const std::vector<Coord> along = {500, 900, 500 + b.run - 160};
    const Coord length = along.back() + 500;
    const Coord near = b.above ? track + 80 + b.gap : track - 80 - b.gap;
    const Coord far = b.above ? near + b.thickness : near - b.thickness;
    const std::vector<Coord> tracks = b.above ? std::vector<Coord>{track, (near + far) / 2}
                                              : std::vector<Coord>{(near + far) / 2, track};
    const int row = b.above ? 0 : 1;
    const Coord start = b.overlap ? along.front() - 80 : 0;
    const Coord stop = b.overlap ? start + b.overlap : length;

    Placement p;
    p.cell = "beside";
    if (b.vertical) {
        p.xs = tracks;
        p.ys = along;
        p.width = 2 * track;
        p.height = length;
        p.shapes = {{kit::Activ, {0, 0, p.width, p.height}, ""},
                    {kit::Metal1, {std::min(near, far), start, std::max(near, far), stop}, "VSS"}};
        p.terminals = {{"X", "X bottom", {{Metal1, row, 0}}}, {"X", "X top", {{Metal1, row, 2}}}};
    } else {
        p.xs = along;
        p.ys = tracks;
        p.width = length;
        p.height = 2 * track;
        p.shapes = {{kit::Activ, {0, 0, p.width, p.height}, ""},
                    {kit::Metal1, {start, std::min(near, far), stop, std::max(near, far)}, "VSS"}};
        p.terminals = {{"X", "X left", {{Metal1, 0, row}}}, {"X", "X right", {{Metal1, 2, row}}}};
    }
    p.nets = {"X"};
    return p;
}

RouteOptions metal1_only(int rounds) {
    RouteOptions options;
    options.allow_metal2 = false;
    options.rounds = rounds;
    return options;
}

std::string label(const Beside& b) {
    return "run " + std::to_string(b.run) + " gap " + std::to_string(b.gap) + " thickness " +
           std::to_string(b.thickness) + " overlap " + std::to_string(b.overlap) + (b.above ? " above" : " below") +
           (b.vertical ? " vertical" : " horizontal");
}

// route() without negotiation: the error of finish(), which names X and
// holds X's wire
void check_refused(const Beside& b) {
    try {
        route(beside(b), rules(), metal1_only(0));
        BOOST_ERROR(label(b) << ": routed");
    } catch (const RouteError& e) {
        BOOST_TEST(e.net == "X", label(b) << ": " << e.what());
        BOOST_TEST(says(e, "alongside a wider shape, closer than M1.e"), label(b) << ": " << e.what());
        BOOST_TEST(!e.partial.empty(), label(b));
        BOOST_TEST(only_nets(e.partial, {"X"}), label(b));
    }
}

void check_accepted(const Beside& b) {
    Routed r;
    try {
        r = route(beside(b), rules(), metal1_only(0));
    } catch (const RouteError& e) {
        BOOST_ERROR(label(b) << ": " << e.what());
        return;
    }
    BOOST_TEST(r.shapes.size() == 2u, label(b));
}

}  // namespace

BOOST_AUTO_TEST_CASE(long_run_beside_a_rail_is_refused) {
    const Rules r = rules();
    BOOST_REQUIRE(r.nm("M1.e") == 220);
    BOOST_REQUIRE(r.nm("M1.e_w") == 300);
    BOOST_REQUIRE(r.nm("M1.e_cr") == 1000);
    for (bool vertical : {false, true})
        for (bool above : {false, true}) {
            Beside b;
            b.vertical = vertical;
            b.above = above;
            check_refused(b);
        }
}

BOOST_AUTO_TEST_CASE(run_beside_a_rail_at_its_limits) {
    for (bool vertical : {false, true}) {
        Beside b;
        b.vertical = vertical;
        Beside short_run = b, at_length = b, at_space = b, long_at_space = b;
        short_run.run = 995;
        at_length.run = 1000;
        at_space.gap = 220;
        long_at_space.run = 5000;
        long_at_space.gap = 220;
        check_accepted(short_run);
        check_accepted(at_length);
        check_accepted(at_space);
        check_accepted(long_at_space);
    }
}

BOOST_AUTO_TEST_CASE(only_a_shape_wider_than_m1e_w_counts) {
    Beside thin, wide;
    thin.thickness = 300;
    wide.thickness = 305;
    check_accepted(thin);
    check_refused(wide);
}

BOOST_AUTO_TEST_CASE(only_the_run_alongside_the_shape_counts) {
    // the wire is longer than the shape beside it
    Beside short_side, long_side;
    short_side.run = long_side.run = 1400;
    short_side.overlap = 1000;
    long_side.overlap = 1005;
    check_accepted(short_side);
    check_refused(long_side);
}

BOOST_AUTO_TEST_CASE(negotiation_cannot_leave_a_rail_it_must_follow) {
    try {
        route(beside({}), rules(), metal1_only(3));
        BOOST_FAIL("routed");
    } catch (const RouteError& e) {
        BOOST_TEST(e.net == "X");
        BOOST_TEST(says(e, "still overlaps net a wider shape (M1.e) after 3 rounds of negotiation"), e.what());
        BOOST_TEST(only_nets(e.partial, {"X"}));
    }
}

BOOST_AUTO_TEST_CASE(negotiation_moves_a_run_off_the_rail) {
    // a third track 340 nm further out lets X step away from the rail
    Placement p = beside({});
    p.ys.push_back(p.ys.back() + 340);
    p.height += 340;
    p.shapes[0].rect.y1 = p.height;
    const Rules r = rules();
    BOOST_CHECK_THROW(route(p, r, metal1_only(0)), RouteError);
    Routed routed;
    BOOST_REQUIRE_NO_THROW(routed = route(p, r, metal1_only(20)));
    const Rect rail = p.shapes[1].rect;
    int beside_rail = 0;
    for (const auto& s : routed.shapes) {
        if (!(s.layer == kit::Metal1)) continue;
        if (rect_distance(s.rect, rail) < double(r.nm("M1.e"))) beside_rail += s.rect.width();
    }
    BOOST_TEST(beside_rail <= r.nm("M1.e_cr"));
}

BOOST_AUTO_TEST_CASE(grid_of_one_row_or_column_is_refused) {
    for (auto [columns, rows] : {std::pair<int, int>{1, 3}, std::pair<int, int>{3, 1}}) {
        Placement p = board(columns, rows);
        p.terminals = {at("X", 0, 0)};
        p.nets = {"X"};
        try {
            route(p, rules());
            BOOST_ERROR("a grid of " << columns << " by " << rows << " routed");
        } catch (const RouteError& e) {
            BOOST_TEST(std::string(e.what()).find("too small") != std::string::npos, e.what());
        }
    }
}
