// ----------------------------------------------------------------------------
// test_route.cpp    grid router
// ----------------------------------------------------------------------------
#define BOOST_TEST_MODULE route
#include <boost/test/included/unit_test.hpp>

#include <algorithm>
#include <string>

#include "route/route.h"

using namespace usted;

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

BOOST_AUTO_TEST_CASE(cell_with_close_cuts_is_refused) {
    Rules r = rules();
    Placement p = place(load_stick(root + "/tests/cases/stick/close_cuts.stk"), r);
    try {
        route(p, r);
        BOOST_FAIL("close_cuts routed");
    } catch (const RouteError& e) {
        BOOST_TEST(e.net == "A");
        BOOST_TEST(std::string(e.what()).find("Cnt.b") != std::string::npos, e.what());
    }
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
    // the nets take each other's nodes in turn until history costs part them
    Rules r = rules();
    Placement p = place(load_stick(root + "/tests/cases/stick/shared_supplies.stk"), r);
    BOOST_CHECK_NO_THROW(route(p, r));
    RouteOptions plain;
    plain.history = 0;
    BOOST_CHECK_THROW(route(p, r, plain), RouteError);
}
