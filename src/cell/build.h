// ----------------------------------------------------------------------------
// build.h    stick cell to GDS and LEF views
// ----------------------------------------------------------------------------
#pragma once

#include <string>

#include "gds/gds.h"
#include "lef/lef.h"
#include "route/route.h"
#include "rules/rules.h"
#include "stick/place.h"
#include "stick/stick.h"

namespace usted {

struct CellViews {
    Placement placement;
    Routed routed;
    Layout layout;
    LefMacro lef;
};

CellViews build_cell(const Stick& stick, const Rules& rules, const RouteOptions& options = {});

// Pins given without a bar get the bar position at which the whole cell
// routes at least cost (missed Metal2 track phases first, then Metal2, then
// drawn area). Slow: a stick file records the result as explicit bars.
Stick place_pins(const Stick& stick, const Rules& rules, const RouteOptions& options = {});

// Number of the block's Metal2 track phases in which a track crosses the
// bar, the cell sitting on any site of a row whose first site is on a track
int metal2_phases(const Rect& bar, const Rules& rules);
int metal2_phase_count(const Rules& rules);

// Reads ROOT/rules/sg13g2.rules and ROOT/cells/CELL/CELL.stk, writes
// OUT/gds/CELL.gds and OUT/lef/CELL.lef through temporary files, so a
// failed cell leaves nothing behind.
void write_cell(const std::string& root, const std::string& cell, const std::string& out);

}  // namespace usted
