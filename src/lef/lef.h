// ----------------------------------------------------------------------------
// lef.h    LEF macro writer
// ----------------------------------------------------------------------------
#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "gds/gds.h"

namespace usted {

struct LefShape {
    std::string layer;  // LEF layer name, e.g. Metal1
    Rect rect;
};

struct LefPin {
    std::string name;
    std::string direction;  // INPUT, OUTPUT, INOUT
    std::string use;        // SIGNAL, POWER, GROUND
    bool abutment = false;  // SHAPE ABUTMENT for rails
    std::vector<LefShape> ports;
};

struct LefMacro {
    std::string name;
    Coord width = 0, height = 0;
    std::string site = "CoreSite";
    std::vector<LefPin> pins;
    std::vector<LefShape> obs;
};

// Writes one MACRO in um with 5 nm resolution. Throws std::runtime_error on
// a pin without a port or a shape outside the macro's layer set.
void write_lef(const LefMacro& macro, std::ostream& out);
void write_lef(const LefMacro& macro, const std::string& path);

}  // namespace usted
