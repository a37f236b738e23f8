// ----------------------------------------------------------------------------
// route.h    grid router on poly, Metal1 and Metal2
// ----------------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include "rules/rules.h"
#include "stick/place.h"

namespace usted {

struct RouteError : std::runtime_error {
    RouteError(const std::string& net, const std::string& what);
    std::string net;
    // what the router had drawn when it gave up, to be looked at in tests
    // and by hand; never written as a view of the cell
    std::vector<Shape> partial;
};

struct RouteOptions {
    int rip_up_limit = 40;     // reroutes in all, not seconds
    bool allow_metal2 = true;
    double history = 1.0;      // contact costs added to each node of a path that rips up
    // negotiation, tried when rip-up fails: rounds in all (not seconds), the
    // price of crossing another net's wiring in contact costs, and its growth
    int rounds = 150;
    double present = 0.5;
    double present_growth = 1.05;
};

struct Routed {
    std::vector<Shape> shapes;  // wires, pads, contacts and vias added by the router
    int rip_ups = 0;
};

// Routes every net of the placement, by rip-up and reroute and then by
// negotiation. After the fill, each net's own poly, Metal1 and Metal2 is
// checked for width and space as the kit's deck measures them, and patched
// where a patch keeps every other rule. A cell that cannot be routed, or
// whose wiring breaks a rule checked afterwards, throws RouteError naming a
// net, with the wiring drawn so far in its partial shapes. No Routed is
// returned for it.
Routed route(const Placement& placement, const Rules& rules, const RouteOptions& options = {});

// Throws RouteError, naming the routed cut's net, when a routed cut lies
// closer than Cnt.b or V1.b to another cut on its layer. Fixed cuts are not
// checked against each other.
void check_cut_spacing(const std::vector<Shape>& fixed, const std::vector<Shape>& routed, const Rules& rules);

// Distance between two rectangles (0 when they touch or overlap).
double rect_distance(const Rect& a, const Rect& b);

}  // namespace usted
