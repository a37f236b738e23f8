// ----------------------------------------------------------------------------
// stick.h    symbolic stick layout of one cell
// ----------------------------------------------------------------------------
#pragma once

#include <istream>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace usted {

struct StickError : std::runtime_error {
    StickError(const std::string& file, int line, const std::string& what);
};

// The TED latch, the widest cell planned, is drawn flat in one row with each
// inverter of its two delay lines on a diffusion of its own (Section 5 of the
// architecture), which needs about 80 sites; more than 96 is a slip.
constexpr int max_sites = 96;

struct Device {
    std::string name;
    int column = 0;
    char type = 'n';  // n or p
    std::string gate;
    double w = 0, l = 0;  // um
    std::string left, right;
    int line = 0;
};

// A pin bar: Metal1 from (slot, track) to (slot, track), one straight line
// on the routing grid. Slots count grid columns from the left, tracks count
// Metal1 tracks upward from the one nearest VSS.
struct PinBar {
    std::string net;
    std::string direction;  // input, output
    bool bar = true;  // false: the label goes on the net's largest Metal1 shape
    int slot0 = 0, track0 = 0, slot1 = 0, track1 = 0;
    int line = 0;
};

struct Stick {
    std::string file;
    std::string cell;
    int sites = 0;                 // 0: as few as fit
    int contacts = 0;              // most contacts in one region, 0: as many as fit
    std::optional<double> nwell;   // NWell lower edge, um
    int cell_line = 0, nwell_line = 0;
    std::vector<std::string> nets; // signal nets, pins first
    std::vector<Device> devices;
    std::vector<PinBar> pins;
    std::map<int, double> space;   // extra um before a column, for wiring

    bool is_supply(const std::string& net) const { return net == "VDD" || net == "VSS"; }
    bool known(const std::string& net) const;
    int columns() const;
};

// depth counts the 'use' statements that led to this file
Stick parse_stick(std::istream& in, const std::string& file, int depth = 0);
Stick load_stick(const std::string& path);

}  // namespace usted
