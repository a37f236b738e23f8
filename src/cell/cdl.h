// ----------------------------------------------------------------------------
// cdl.h    schematic ports against stick pins
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "stick/stick.h"

namespace usted {

struct SchematicDevice {
    std::string name;
    int line = 0;
    std::string drain, gate, source;
    char type = 'n';  // from the model name
    double w = 0, l = 0;  // um
};

struct Subckt {
    std::string file;
    int line = 0;  // of the .SUBCKT card
    std::string name;
    std::vector<std::string> ports;
    std::vector<SchematicDevice> devices;
};

// The .SUBCKT card of one cell, '+' continuation lines included. Throws
// StickError on a missing file, a missing or repeated card and a card
// without ports.
Subckt read_subckt(const std::string& path, const std::string& cell);

// Every port but VDD and VSS needs a pin line, every pin line a port, and
// VDD and VSS must be ports.
void check_pins(const Stick& stick, const Subckt& subckt);

// Every stick device must be a schematic transistor of the same name, or a
// finger of one (its name with a lowercase letter added), on the diffusion
// of the model's type, with the same gate, length and pair of sides. The
// fingers' widths add up to the schematic width, and no schematic
// transistor is left out.
void check_devices(const Stick& stick, const Subckt& subckt);

}  // namespace usted
