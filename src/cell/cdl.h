// ----------------------------------------------------------------------------
// cdl.h    schematic ports against stick pins
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "stick/stick.h"

namespace usted {

struct Subckt {
    std::string file;
    int line = 0;  // of the .SUBCKT card
    std::string name;
    std::vector<std::string> ports;
};

// The .SUBCKT card of one cell, '+' continuation lines included. Throws
// StickError on a missing file, a missing or repeated card and a card
// without ports.
Subckt read_subckt(const std::string& path, const std::string& cell);

// Every port but VDD and VSS needs a pin line, every pin line a port, and
// VDD and VSS must be ports.
void check_pins(const Stick& stick, const Subckt& subckt);

}  // namespace usted
