// ----------------------------------------------------------------------------
// place.h    device placement on the rule pitch
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "gds/gds.h"
#include "rules/rules.h"
#include "stick/stick.h"

namespace usted {

enum Level { Poly = 0, Metal1 = 1, Metal2 = 2 };

// net name of a reserved shape: the pin's net behind this prefix, so that no
// net, the pin's own included, draws within spacing of it
inline const std::string reserved_prefix = "reserve:";
inline bool is_reserved(const std::string& net) { return net.rfind(reserved_prefix, 0) == 0; }

struct Shape {
    GdsLayer layer;
    Rect rect;
    std::string net;  // empty for wells and implants
};

struct Node {
    int level = 0, column = 0, row = 0;
};

struct Terminal {
    std::string net;
    std::string what;  // for messages: "MN0 drain", "rail", "pin A"
    std::vector<Node> nodes;
};

struct Placement {
    std::string cell;
    Coord width = 0, height = 0;
    std::vector<Coord> xs, ys;      // routing grid; ys[0] and ys.back() are the rails
    std::vector<Coord> gate_x;      // per stick column
    Coord n_bottom = 0, p_top = 0, nwell = 0;
    std::vector<Shape> shapes;      // everything drawn before routing
    std::vector<Shape> reserved;    // kept clear for the block router, never drawn
    std::vector<Terminal> terminals;
    std::vector<std::string> nets;  // nets to route, supplies included
    std::vector<std::string> pin_nets;

    int column_of(Coord x) const;   // -1 if no grid column sits at x
    int track_row(int track) const { return track + 1; }
};

// Throws StickError (with the device's line) on a device that breaks the
// template, on an NWell edge off the grid or outside the kit cells' range
// and on a cell wider than max_sites, and std::runtime_error on a cell wider
// than its stated sites.
Placement place(const Stick& stick, const Rules& rules);

}  // namespace usted
