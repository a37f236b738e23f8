// ----------------------------------------------------------------------------
// main.cpp    usted-cell: write the GDS and LEF of one cell
// ----------------------------------------------------------------------------
#include <cstring>
#include <iostream>
#include <string>

#include "cell/build.h"

int main(int argc, char** argv) {
    std::string root = ".", out = "build", cell;
    for (int i = 1; i < argc; ++i) {
        std::string arg = argv[i];
        if (arg == "--root" && i + 1 < argc) root = argv[++i];
        else if (arg == "--out" && i + 1 < argc) out = argv[++i];
        else if (!arg.empty() && arg[0] != '-' && cell.empty()) cell = arg;
        else {
            std::cerr << "usage: usted-cell CELL [--root DIR] [--out DIR]\n";
            return 2;
        }
    }
    if (cell.empty()) {
        std::cerr << "usage: usted-cell CELL [--root DIR] [--out DIR]\n";
        return 2;
    }
    try {
        usted::write_cell(root, cell, out);
    } catch (const std::exception& e) {
        std::cerr << "usted-cell: " << cell << ": " << e.what() << "\n";
        return 1;
    }
    return 0;
}
