// ----------------------------------------------------------------------------
// build.cpp    stick cell to GDS and LEF views
// ----------------------------------------------------------------------------
#include "cell/build.h"
#include "cell/cdl.h"

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <set>

namespace usted {

namespace {

// Metal2 inside a cell costs the block a routing layer, so it outweighs any
// amount of Metal1 and poly.
double routing_cost(const Routed& routed) {
    double cost = 0;
    for (const auto& s : routed.shapes) {
        double area = double(s.rect.width()) * double(s.rect.height());
        cost += s.layer == kit::Metal2 ? 1e9 + area : area;
    }
    return cost;
}

}  // namespace

// Each pin given without a bar gets the upright two-track bar that lets the
// whole cell route at least cost. Pins are settled in stick order. Flat bars
// are not tried, because the block router found no access point on them.
Stick place_pins(const Stick& stick, const Rules& rules, const RouteOptions& options) {
    Stick resolved = stick;
    Placement grid = place(stick, rules);
    const int slots = int(grid.xs.size());
    const int tracks = int(grid.ys.size()) - 2;
    for (auto& pin : resolved.pins) {
        if (pin.bar) continue;
        double best = -1;
        PinBar chosen = pin;
        for (int slot = 0; slot < slots; ++slot)
                for (int track = 0; track + 1 < tracks; ++track) {
                    pin.bar = true;
                    pin.slot0 = pin.slot1 = slot;
                    pin.track0 = track;
                    pin.track1 = track + 1;
                    try {
                        double cost = routing_cost(route(place(resolved, rules), rules, options));
                        if (best < 0 || cost < best) {
                            best = cost;
                            chosen = pin;
                        }
                    } catch (const std::exception&) {
                        // this position does not route
                    }
                }
        if (best < 0) throw std::runtime_error("pin " + pin.net + ": no bar position lets the cell route");
        pin = chosen;
    }
    return resolved;
}

CellViews build_cell(const Stick& given, const Rules& rules, const RouteOptions& options) {
    CellViews v;
    const Stick stick = place_pins(given, rules, options);
    v.placement = place(stick, rules);
    v.routed = route(v.placement, rules, options);
    const Placement& p = v.placement;

    std::vector<Shape> all = p.shapes;
    all.insert(all.end(), v.routed.shapes.begin(), v.routed.shapes.end());

    // ------------------------------------------------------------------------
    // GDS
    // ------------------------------------------------------------------------
    v.layout.name = stick.cell;
    std::set<std::string> pin_nets(p.pin_nets.begin(), p.pin_nets.end());
    pin_nets.insert("VDD");
    pin_nets.insert("VSS");
    for (const auto& s : all) {
        v.layout.add(s.layer, s.rect);
        if (s.layer == kit::Metal1 && pin_nets.count(s.net)) v.layout.add(kit::Metal1Pin, s.rect);
    }
    v.layout.add(kit::prBoundary, {0, 0, p.width, p.height});
    for (const auto& pin : stick.pins) {
        Coord x = 0, y = 0;
        if (pin.bar) {
            x = (p.xs[pin.slot0] + p.xs[pin.slot1]) / 2;
            y = (p.ys[p.track_row(pin.track0)] + p.ys[p.track_row(pin.track1)]) / 2;
        } else {
            const Shape* largest = nullptr;
            for (const auto& s : all)
                if (s.layer == kit::Metal1 && s.net == pin.net &&
                    (!largest || s.rect.width() * s.rect.height() > largest->rect.width() * largest->rect.height()))
                    largest = &s;
            if (!largest) throw std::runtime_error("pin " + pin.net + " has no Metal1");
            x = (largest->rect.x0 + largest->rect.x1) / 2;
            y = (largest->rect.y0 + largest->rect.y1) / 2;
        }
        v.layout.label(kit::Metal1Text, x, y, pin.net);
    }
    v.layout.label(kit::Metal1Text, p.width / 2, 0, "VSS");
    v.layout.label(kit::Metal1Text, p.width / 2, p.height, "VDD");

    // ------------------------------------------------------------------------
    // LEF
    // ------------------------------------------------------------------------
    v.lef.name = stick.cell;
    v.lef.width = p.width;
    v.lef.height = p.height;
    auto port = [&](const std::string& net) {
        std::vector<LefShape> shapes;
        for (const auto& s : all)
            if (s.layer == kit::Metal1 && s.net == net) shapes.push_back({"Metal1", s.rect});
        return shapes;
    };
    for (const auto& pin : stick.pins)
        v.lef.pins.push_back({pin.net, pin.direction == "input" ? "INPUT" : "OUTPUT", "SIGNAL", false, port(pin.net)});
    v.lef.pins.push_back({"VDD", "INOUT", "POWER", true, port("VDD")});
    v.lef.pins.push_back({"VSS", "INOUT", "GROUND", true, port("VSS")});
    for (const auto& s : all) {
        if (s.layer == kit::Metal1 && !pin_nets.count(s.net)) v.lef.obs.push_back({"Metal1", s.rect});
        if (s.layer == kit::Metal2) v.lef.obs.push_back({"Metal2", s.rect});
    }
    return v;
}

void write_cell(const std::string& root, const std::string& cell, const std::string& out) {
    namespace fs = std::filesystem;
    Rules rules = Rules::load(root + "/rules/sg13g2.rules");
    Stick stick = load_stick(root + "/cells/" + cell + "/" + cell + ".stk");
    if (stick.cell != cell)
        throw StickError(stick.file, stick.cell_line, "stick file names cell " + stick.cell + ", not " + cell);
    check_pins(stick, read_subckt(root + "/cells/" + cell + "/" + cell + ".cdl", cell));
    CellViews views = build_cell(stick, rules);

    fs::create_directories(out + "/gds");
    fs::create_directories(out + "/lef");
    std::string gds = out + "/gds/" + cell + ".gds";
    std::string lef = out + "/lef/" + cell + ".lef";
    write_gds(views.layout, gds + ".part");
    write_lef(views.lef, lef + ".part");
    fs::rename(gds + ".part", gds);
    fs::rename(lef + ".part", lef);
}

}  // namespace usted
