// ----------------------------------------------------------------------------
// main.cpp    usted-cell: write the GDS and LEF of one cell
// ----------------------------------------------------------------------------
#include <cstring>
#include <iostream>
#include <string>

#include "cell/build.h"
#include "cell/cdl.h"

int main(int argc, char** argv) {
    std::string root = ".", out = "build", cell;
    bool pins = false;
    for (int i = 1; i < argc; ++i) {
        std::string arg = argv[i];
        if (arg == "--root" && i + 1 < argc) root = argv[++i];
        else if (arg == "--out" && i + 1 < argc) out = argv[++i];
        else if (arg == "--pins") pins = true;
        else if (!arg.empty() && arg[0] != '-' && cell.empty()) cell = arg;
        else {
            std::cerr << "usage: usted-cell CELL [--root DIR] [--out DIR] [--pins]\n";
            return 2;
        }
    }
    if (cell.empty()) {
        std::cerr << "usage: usted-cell CELL [--root DIR] [--out DIR] [--pins]\n";
        return 2;
    }
    try {
        if (pins) {
            // pin bars chosen for the stick file
            auto rules = usted::Rules::load(root + "/rules/sg13g2.rules");
            auto stick = usted::load_stick(root + "/cells/" + cell + "/" + cell + ".stk");
            const auto subckt = usted::read_subckt(root + "/cells/" + cell + "/" + cell + ".cdl", cell);
            usted::check_pins(stick, subckt);
            usted::check_devices(stick, subckt);
            for (const auto& pin : usted::place_pins(stick, rules).pins)
                std::cout << "pin     " << pin.net << "     " << pin.direction << "  " << pin.slot0 << "," << pin.track0
                          << "  " << pin.slot1 << "," << pin.track1 << "\n";
            return 0;
        }
        usted::write_cell(root, cell, out);
    } catch (const std::exception& e) {
        std::cerr << "usted-cell: " << cell << ": " << e.what() << "\n";
        return 1;
    }
    return 0;
}
