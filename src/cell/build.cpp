// ----------------------------------------------------------------------------
// build.cpp    stick cell to GDS and LEF views
// ----------------------------------------------------------------------------
#include "cell/build.h"
#include "cell/cdl.h"

#include <algorithm>
#include <array>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <numeric>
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

int metal2_phase_count(const Rules& rules) {
    const Coord pitch = rules.nm("Track.M2.pitch");
    const Coord site = rules.nm("CoreSite.width");
    if (pitch <= 0 || site <= 0) throw std::runtime_error("Track.M2.pitch and CoreSite.width must be positive");
    return int(pitch / std::gcd(pitch, site));
}

// Track positions of every phase fall on multiples of gcd(pitch, site), one
// phase to each residue, so a bar meets as many phases as it holds such
// multiples, up to the phase count.
int metal2_phases(const Rect& bar, const Rules& rules) {
    const int phases = metal2_phase_count(rules);
    const Coord step = rules.nm("Track.M2.pitch") / phases;
    auto floor_div = [](Coord a, Coord b) { return a >= 0 ? a / b : -((-a + b - 1) / b); };
    const Coord held = floor_div(bar.x1, step) - floor_div(bar.x0 - 1, step);
    return int(std::clamp<Coord>(held, 0, phases));
}

// Each pin given without a bar gets the two-track upright bar or two-slot
// flat bar that lets the whole cell route at least cost. A bar that misses
// a Metal2 track phase outweighs any amount of Metal2, because the block
// router then has to reach it off its tracks. Pins are settled in stick
// order.
Stick place_pins(const Stick& stick, const Rules& rules, const RouteOptions& options) {
    Stick resolved = stick;
    Placement grid = place(stick, rules);
    const int slots = int(grid.xs.size());
    const int tracks = int(grid.ys.size()) - 2;
    const int phases = metal2_phase_count(rules);

    // candidate bars: upright, then flat
    std::vector<std::array<int, 4>> bars;
    for (int slot = 0; slot < slots; ++slot)
        for (int track = 0; track + 1 < tracks; ++track) bars.push_back({slot, track, slot, track + 1});
    for (int slot = 0; slot + 1 < slots; ++slot)
        for (int track = 0; track < tracks; ++track) bars.push_back({slot, track, slot + 1, track});

    for (auto& pin : resolved.pins) {
        if (pin.bar) continue;
        double best = -1;
        PinBar chosen = pin;
        for (const auto& [slot0, track0, slot1, track1] : bars) {
            pin.bar = true;
            pin.slot0 = slot0;
            pin.track0 = track0;
            pin.slot1 = slot1;
            pin.track1 = track1;
            try {
                Placement placed = place(resolved, rules);
                double missed = phases;
                for (const auto& shape : placed.reserved)
                    if (shape.net == reserved_prefix + pin.net) missed = phases - metal2_phases(shape.rect, rules);
                double cost = missed * 1e12 + routing_cost(route(placed, rules, options));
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
    const Subckt subckt = read_subckt(root + "/cells/" + cell + "/" + cell + ".cdl", cell);
    check_pins(stick, subckt);
    check_devices(stick, subckt);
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
