// ----------------------------------------------------------------------------
// kit.h    cell template figures read from the kit
// ----------------------------------------------------------------------------
#pragma once

#include <string>

#include "gds/gds.h"

namespace usted {

// one figure in nm and where it was read, for messages
struct KitFigure {
    Coord nm = 0;
    std::string source;
};

struct KitTemplate {
    KitFigure site_width;     // CoreSite SIZE, stdcell LEF
    KitFigure site_height;
    KitFigure rail_width;     // full-width VDD and VSS rectangles of every LEF macro
    KitFigure tap_height;     // plain Activ strips across the rails, stdcell GDS
    KitFigure nwell_lowest;   // lowest and highest NWell lower edge over the
    KitFigure nwell_highest;  // kit's cells, stdcell GDS
};

struct KitFiles {
    std::string table;  // sg13g2_tech_default.json
    std::string lef;    // sg13g2_stdcell.lef
    std::string gds;    // sg13g2_stdcell.gds
};

// Paths under $PDK_ROOT; throws std::runtime_error when PDK_ROOT is unset.
// The files are not opened here.
KitFiles kit_files();

// Throws RulesError naming the kit file on a missing or garbled file, and on
// a figure that the file does not give or gives twice with different values.
KitTemplate read_kit_template(const std::string& lef, const std::string& gds);

}  // namespace usted
