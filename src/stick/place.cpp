// ----------------------------------------------------------------------------
// place.cpp    device placement on the rule pitch
// ----------------------------------------------------------------------------
#include "stick/place.h"

#include <algorithm>
#include <cmath>
#include <iterator>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace usted {

int Placement::column_of(Coord x) const {
    auto it = std::find(xs.begin(), xs.end(), x);
    return it == xs.end() ? -1 : int(it - xs.begin());
}

namespace {

Coord to_nm(double um) { return Coord(std::llround(um * 1000.0)); }

Coord round_up(Coord v, Coord step) { return ((v + step - 1) / step) * step; }

struct Row {
    const Device* at(int column) const {
        auto it = devices.find(column);
        return it == devices.end() ? nullptr : it->second;
    }
    std::map<int, const Device*> devices;
};

// stick's own NWell edge
void check_nwell(const Stick& stick, const Rules& r) {
    const double um = *stick.nwell;
    const Coord nm = to_nm(um);
    auto text = [](double v) {
        std::ostringstream out;
        out.precision(12);
        out << v;
        return out.str();
    };
    if (std::abs(um * 1000 - double(nm)) > 1e-6 || nm % r.grid())
        throw StickError(stick.file, stick.nwell_line,
                         "NWell edge " + text(um) + " is off the " + std::to_string(r.grid()) + " nm grid");
    const KitTemplate* kit = r.kit();
    if (!kit)
        throw StickError(stick.file, stick.nwell_line,
                         "NWell edge cannot be checked, because the rules carry no kit template");
    if (nm < kit->nwell_lowest.nm || nm > kit->nwell_highest.nm)
        throw StickError(stick.file, stick.nwell_line,
                         "NWell edge " + text(um) + " lies outside the kit cells' range, " +
                             text(kit->nwell_lowest.nm / 1000.0) + " (" + kit->nwell_lowest.source + ") to " +
                             text(kit->nwell_highest.nm / 1000.0) + " (" + kit->nwell_highest.source +
                             "); values are in um");
}

}  // namespace

Placement place(const Stick& stick, const Rules& r) {
    Placement p;
    p.cell = stick.cell;
    const Coord grid = r.grid();
    const Coord height = r.nm("CoreSite.height");
    const Coord site = r.nm("CoreSite.width");
    const Coord rail_half = r.nm("Rail.width") / 2;
    const Coord tap_half = r.nm("Tap.height") / 2;
    const Coord cnt = r.nm("Cnt.a");
    const Coord psd_overhang = r.snap_up(r.nm("pSD.c") - r.nm("Act.b") / 2);
    p.height = height;

    // ------------------------------------------------------------------------
    // Vertical template
    // ------------------------------------------------------------------------
    const Coord n_bottom = r.snap_up(std::max({tap_half + r.nm("pSD.c1") + r.nm("pSD.j"),
                                               tap_half + r.nm("Gat.d") + r.nm("Gat.c"),
                                               rail_half + r.nm("M1.b") + r.nm("M1.c1") - r.nm("Cnt.c")}));
    const Coord p_top = height - r.snap_up(std::max({tap_half + r.nm("pSD.d1") + r.nm("pSD.i"),
                                                     tap_half + r.nm("Gat.d") + r.nm("Gat.c"),
                                                     rail_half + r.nm("M1.b") + r.nm("M1.c1") - r.nm("Cnt.c")}));
    if (stick.nwell) check_nwell(stick, r);
    const Coord nwell = stick.nwell ? to_nm(*stick.nwell) : r.nm("NWell.y");
    const Coord psd_bottom = nwell;
    const Coord psd_top = height - tap_half - r.nm("pSD.d1");
    p.n_bottom = n_bottom;
    p.p_top = p_top;
    p.nwell = nwell;

    Row rows[2];
    std::set<std::string> sd_nets_seen;
    std::map<std::string, int> sd_count;
    for (const auto& d : stick.devices) {
        rows[d.type == 'p'].devices[d.column] = &d;
        Coord w = to_nm(d.w), l = to_nm(d.l);
        if (std::abs(d.w * 1000 - double(w)) > 1e-6 || w % grid)
            throw StickError(stick.file, d.line, d.name + " width is off the grid");
        if (std::abs(d.l * 1000 - double(l)) > 1e-6 || l % (2 * grid))
            throw StickError(stick.file, d.line, d.name + " length must be a multiple of twice the grid");
        if (l < r.nm("Gat.a")) throw StickError(stick.file, d.line, d.name + " shorter than Gat.a");
        if (w < r.nm("Act.a")) throw StickError(stick.file, d.line, d.name + " narrower than Act.a");
        if (d.type == 'n') {
            if (n_bottom + w > nwell - r.nm("NW.d") || n_bottom + w + r.nm("pSD.j") > psd_bottom)
                throw StickError(stick.file, d.line, d.name + " too wide for the NMOS row");
        } else {
            if (p_top - w < nwell + r.nm("NW.c") || p_top - w - r.nm("pSD.i") < psd_bottom)
                throw StickError(stick.file, d.line, d.name + " too wide for the PMOS row");
        }
        sd_count[d.left]++;
        sd_count[d.right]++;
    }

    // a shared region needs a contact unless its net joins just these two sides
    auto needs_contact = [&](const std::string& net) {
        if (stick.is_supply(net) || sd_count[net] > 2) return true;
        for (const auto& d : stick.devices)
            if (d.gate == net) return true;
        for (const auto& pin : stick.pins)
            if (pin.net == net) return true;
        return false;
    };

    // ------------------------------------------------------------------------
    // Horizontal placement of gates
    // ------------------------------------------------------------------------
    const int columns = stick.columns();
    const Coord contact_to_edge = cnt / 2 + r.nm("Cnt.c");  // contact centre to Activ edge

    // A device narrower than a contact gets a landing of contact height at
    // each contacted side. The landing keeps Gat.d from the end cap beside
    // it, so its contact sits further from the gate than Cnt.f asks.
    const Coord landing = cnt + 2 * r.nm("Cnt.c");
    auto narrow = [&](const Device* d) { return d && to_nm(d->w) < landing; };
    auto contact_height = [&](const Device* d) { return std::max(to_nm(d->w), landing); };
    const Coord plain_offset = r.nm("Cnt.f") + cnt / 2;  // gate edge to contact centre
    const Coord landing_offset = std::max(plain_offset, r.nm("Gat.d") + contact_to_edge);
    const Coord margin = r.snap_up(std::max({r.nm("Act.b") / 2 + contact_to_edge,
                                             r.nm("M1.b") / 2 + cnt / 2 + r.nm("M1.c1"),
                                             r.nm("Gat.b") / 2 + cnt / 2 + r.nm("Cnt.d")}));
    auto length = [&](const Device* d) { return d ? to_nm(d->l) : Coord(0); };
    auto half_gate = [&](int c) { return std::max(length(rows[0].at(c)), length(rows[1].at(c))) / 2; };
    auto gate_to_contact = [&](int c) {
        return narrow(rows[0].at(c)) || narrow(rows[1].at(c)) ? landing_offset : plain_offset;
    };

    p.gate_x.assign(columns, 0);
    p.gate_x[0] = round_up(margin + gate_to_contact(0) + half_gate(0), grid);
    for (int c = 0; c + 1 < columns; ++c) {
        Coord need = half_gate(c) + r.nm("Gat.b") + half_gate(c + 1);
        for (const auto& row : rows) {
            const Device* a = row.at(c);
            const Device* b = row.at(c + 1);
            if (!a || !b) continue;
            Coord base = length(a) / 2 + length(b) / 2;
            if (a->right == b->left) {
                // a shared contact sits midway, so the longer gate sets the pitch
                Coord offset_a = length(a) / 2 + (narrow(a) ? landing_offset : plain_offset);
                Coord offset_b = length(b) / 2 + (narrow(b) ? landing_offset : plain_offset);
                Coord contacted = std::max(base + 2 * plain_offset, 2 * std::max(offset_a, offset_b));
                need = std::max(need, needs_contact(a->right) ? contacted : base + r.nm("Gat.b"));
            } else {
                // broken regions sit at the longer gate of each column
                need = std::max(need, half_gate(c) + gate_to_contact(c) + half_gate(c + 1) +
                                          gate_to_contact(c + 1) + 2 * contact_to_edge + r.nm("Act.b"));
            }
        }
        auto extra = stick.space.find(c + 1);
        if (extra != stick.space.end()) need += to_nm(extra->second);
        p.gate_x[c + 1] = p.gate_x[c] + round_up(need, 2 * grid);

        // a row with empty columns between two devices keeps Act.b between them
        for (const auto& row : rows) {
            if (!row.at(c + 1) || row.at(c)) continue;
            auto before = row.devices.lower_bound(c + 1);
            if (before == row.devices.begin()) continue;
            const int a = std::prev(before)->first;
            const Coord apart = half_gate(a) + gate_to_contact(a) + half_gate(c + 1) + gate_to_contact(c + 1) +
                                2 * contact_to_edge + r.nm("Act.b");
            p.gate_x[c + 1] = std::max(p.gate_x[c + 1], p.gate_x[a] + round_up(apart, 2 * grid));
        }
    }

    // ------------------------------------------------------------------------
    // Diffusion, contacts and strips
    // ------------------------------------------------------------------------
    std::set<Coord> xs;
    Coord right_edge = 0;
    const Coord m1_end = r.nm("M1.c1");

    // A stick may cap the contacts of a region; the capped stack sits at the
    // rail side, so the Metal1 over the channel side is free for wiring.
    auto contacts = [&](Coord x, Coord y0, Coord y1, const std::string& net, const std::string& what, bool top) {
        Coord span = y1 - y0 - 2 * r.nm("Cnt.c");
        int count = int((span - cnt) / (cnt + r.nm("Cnt.b"))) + 1;
        Coord pitch = cnt + r.nm("Cnt.b");
        Coord first = r.snap_down((y0 + y1) / 2 - (count - 1) * pitch / 2);
        if (stick.contacts && count > stick.contacts) {
            count = stick.contacts;
            first = top ? y1 - r.nm("Cnt.c") - cnt / 2 - (count - 1) * pitch : y0 + r.nm("Cnt.c") + cnt / 2;
        }
        for (int i = 0; i < count; ++i) {
            Coord y = first + i * pitch;
            p.shapes.push_back({kit::Cont, {x - cnt / 2, y - cnt / 2, x + cnt / 2, y + cnt / 2}, net});
        }
        Rect strip{x - r.nm("M1.a") / 2, first - cnt / 2 - m1_end, x + r.nm("M1.a") / 2,
                   first + (count - 1) * pitch + cnt / 2 + m1_end};
        p.shapes.push_back({kit::Metal1, strip, net});
        xs.insert(x);
        p.terminals.push_back({net, what, {}});
        p.terminals.back().nodes.push_back({Metal1, int(x), int(strip.y0)});  // resolved below
        p.terminals.back().nodes.push_back({Metal1, int(x), int(strip.y1)});
    };

    for (int side = 0; side < 2; ++side) {
        const Row& row = rows[side];
        for (const auto& [c, d] : row.devices) {
            Coord w = to_nm(d->w);
            Coord y0 = side == 0 ? n_bottom : p_top - w;
            Coord y1 = side == 0 ? n_bottom + w : p_top;
            Coord xg = p.gate_x[c];
            xs.insert(xg);
            const Device* prev = row.at(c - 1);
            const Device* next = row.at(c + 1);

            // left and right source/drain regions, at the longer gate of the
            // column so that both rows share their contact columns
            Coord left_x, right_x;
            bool left_shared = prev && prev->right == d->left;
            bool right_shared = next && next->left == d->right;
            Coord active_x0, active_x1;
            if (left_shared) {
                left_x = (p.gate_x[c - 1] + xg) / 2;
                active_x0 = left_x;
            } else {
                left_x = xg - half_gate(c) - gate_to_contact(c);
                active_x0 = left_x - contact_to_edge;
            }
            if (right_shared) {
                right_x = (xg + p.gate_x[c + 1]) / 2;
                active_x1 = right_x;
            } else {
                right_x = xg + half_gate(c) + gate_to_contact(c);
                active_x1 = right_x + contact_to_edge;
            }
            if (left_x % grid || right_x % grid) throw StickError(stick.file, d->line, d->name + " off the grid");
            p.shapes.push_back({kit::Activ, {active_x0, y0, active_x1, y1}, ""});
            right_edge = std::max(right_edge, active_x1 + r.nm("Act.b") / 2);

            // landings of a narrow device, on the sides that take a contact
            if (narrow(d)) {
                Coord ly0 = side == 0 ? n_bottom : p_top - landing;
                Coord ly1 = side == 0 ? n_bottom + landing : p_top;
                Coord inner = to_nm(d->l) / 2 + r.nm("Gat.d");
                if (!left_shared || needs_contact(d->left))
                    p.shapes.push_back({kit::Activ, {active_x0, ly0, xg - inner, ly1}, ""});
                if (!right_shared || needs_contact(d->right))
                    p.shapes.push_back({kit::Activ, {xg + inner, ly0, active_x1, ly1}, ""});
            }

            // contacts: own side always, shared side once (from the left device)
            auto region = [&](Coord x, const std::string& net, const Device* other, const std::string& what) {
                if (other && !needs_contact(net)) return;
                Coord height = contact_height(d);
                if (other) height = std::min(height, contact_height(other));
                Coord cy0 = side == 0 ? n_bottom : p_top - height;
                Coord cy1 = side == 0 ? n_bottom + height : p_top;
                contacts(x, cy0, cy1, net, what, side == 1);
            };
            if (!left_shared) region(left_x, d->left, nullptr, d->name + " " + d->left);
            if (right_shared) region(right_x, d->right, next, d->name + "/" + next->name + " " + d->right);
            else region(right_x, d->right, nullptr, d->name + " " + d->right);
            if (!right_shared || !needs_contact(d->right)) xs.insert(right_x);
            xs.insert(left_x);
        }
    }

    // gates: one poly for a column whose two devices share the gate net
    for (int c = 0; c < columns; ++c) {
        const Device* n = rows[0].at(c);
        const Device* pm = rows[1].at(c);
        Coord xg = p.gate_x[c];
        auto gate = [&](const Device* d, Coord y0, Coord y1) {
            Coord l = to_nm(d->l);
            p.shapes.push_back({kit::GatPoly, {xg - l / 2, y0, xg + l / 2, y1}, d->gate});
            p.terminals.push_back({d->gate, d->name + " gate", {{Poly, int(xg), int(y0)}, {Poly, int(xg), int(y1)}}});
        };
        Coord n_top = n ? n_bottom + to_nm(n->w) : 0;
        Coord p_bottom = pm ? p_top - to_nm(pm->w) : 0;
        if (n && pm && n->gate == pm->gate) {
            Coord middle = r.snap_down((n_top + p_bottom) / 2);
            gate(n, n_bottom - r.nm("Gat.c"), middle);
            gate(pm, middle, p_top + r.nm("Gat.c"));
            // one terminal for the pair
            auto second = p.terminals.back();
            p.terminals.pop_back();
            p.terminals.back().what = n->name + "/" + pm->name + " gate";
            p.terminals.back().nodes[1] = second.nodes[1];
        } else {
            if (n) gate(n, n_bottom - r.nm("Gat.c"), n_top + r.nm("Gat.c"));
            if (pm) gate(pm, p_bottom - r.nm("Gat.c"), p_top + r.nm("Gat.c"));
            if (n && pm && p_bottom - n_top - 2 * r.nm("Gat.c") < r.nm("Gat.b"))
                throw StickError(stick.file, pm->line, "gates of column " + std::to_string(c) + " too close");
        }
    }

    // ------------------------------------------------------------------------
    // Width and routing grid
    // ------------------------------------------------------------------------
    Coord needed = std::max(right_edge, *xs.rbegin() + margin);
    int sites = int((needed + site - 1) / site);
    if (sites > max_sites)
        throw StickError(stick.file, stick.cell_line,
                         stick.cell + " needs " + std::to_string(sites) + " sites, more than the " +
                             std::to_string(max_sites) + " a cell may take");
    if (stick.sites) {
        if (stick.sites < sites)
            throw std::runtime_error(stick.file + ": " + stick.cell + " needs " + std::to_string(sites) +
                                     " sites, " + std::to_string(stick.sites) + " given");
        sites = stick.sites;
    }
    p.width = sites * site;
    const Coord step = r.nm("Cnt.f") + cnt / 2 + r.nm("Gat.a") / 2;  // half the contacted gate pitch
    std::vector<Coord> sorted(xs.begin(), xs.end());
    for (size_t i = 0; i + 1 < sorted.size(); ++i)
        for (Coord x = sorted[i] + step; x + step / 2 <= sorted[i + 1]; x += step) xs.insert(x);
    for (Coord x = *xs.rbegin() + step; x <= p.width - margin; x += step) xs.insert(x);
    p.xs.assign(xs.begin(), xs.end());

    const Coord track_pitch = std::max(r.nm("M1.a") + r.nm("M1.b"), cnt + r.nm("Cnt.b"));
    const Coord first_track = r.snap_up(rail_half + r.nm("M1.b") + r.nm("M1.a") / 2);
    p.ys.push_back(0);
    for (Coord y = first_track; y + r.nm("M1.a") / 2 <= height - rail_half - r.nm("M1.b"); y += track_pitch)
        p.ys.push_back(y);
    p.ys.push_back(height);

    // ------------------------------------------------------------------------
    // Rails, taps, wells and implants
    // ------------------------------------------------------------------------
    const Coord w = p.width;
    p.shapes.push_back({kit::Metal1, {0, -rail_half, w, rail_half}, "VSS"});
    p.shapes.push_back({kit::Metal1, {0, height - rail_half, w, height + rail_half}, "VDD"});
    p.shapes.push_back({kit::Activ, {0, -tap_half, w, tap_half}, ""});
    p.shapes.push_back({kit::Activ, {0, height - tap_half, w, height + tap_half}, ""});
    for (Coord x = site / 2; x < w; x += site) {
        p.shapes.push_back({kit::Cont, {x - cnt / 2, -cnt / 2, x + cnt / 2, cnt / 2}, "VSS"});
        p.shapes.push_back({kit::Cont, {x - cnt / 2, height - cnt / 2, x + cnt / 2, height + cnt / 2}, "VDD"});
    }
    const Coord tap_psd = tap_half + r.nm("pSD.c1");
    p.shapes.push_back({kit::pSD, {-psd_overhang, -tap_psd, w + psd_overhang, tap_psd}, ""});
    p.shapes.push_back({kit::pSD, {-psd_overhang, psd_bottom, w + psd_overhang, psd_top}, ""});
    p.shapes.push_back({kit::NWell, {-r.nm("NW.e"), nwell, w + r.nm("NW.e"), height + tap_half + r.nm("NW.e")}, ""});

    // ------------------------------------------------------------------------
    // Terminals on grid nodes
    // ------------------------------------------------------------------------
    // Placeholders hold (x, y0) and (x, y1) of the shape; each becomes the
    // list of grid nodes at that x whose wire square touches the span.
    const Coord half_wire = r.nm("M1.a") / 2;
    for (auto& t : p.terminals) {
        Coord x = t.nodes[0].column;
        Coord y0 = t.nodes[0].row, y1 = t.nodes[1].row;
        int level = t.nodes[0].level;
        t.nodes.clear();
        int column = p.column_of(x);
        if (column < 0) throw std::runtime_error("terminal " + t.what + " off the routing grid");
        for (size_t row = 1; row + 1 < p.ys.size(); ++row)
            if (p.ys[row] + half_wire > y0 && p.ys[row] - half_wire < y1)
                t.nodes.push_back({level, column, int(row)});
        if (t.nodes.empty()) throw std::runtime_error("terminal " + t.what + " meets no routing track");
    }
    Terminal vss{"VSS", "VSS rail", {}}, vdd{"VDD", "VDD rail", {}};
    for (size_t column = 0; column < p.xs.size(); ++column) {
        vss.nodes.push_back({Metal1, int(column), 0});
        vdd.nodes.push_back({Metal1, int(column), int(p.ys.size() - 1)});
    }
    p.terminals.push_back(vss);
    p.terminals.push_back(vdd);

    for (const auto& pin : stick.pins) {
        p.pin_nets.push_back(pin.net);
        if (!pin.bar) continue;
        int rows_count = int(p.ys.size()) - 2;
        if (pin.slot1 >= int(p.xs.size()) || pin.track1 >= rows_count)
            throw StickError(stick.file, pin.line, "pin " + pin.net + " off the routing grid");
        Terminal t{pin.net, "pin " + pin.net, {}};
        for (int s = pin.slot0; s <= pin.slot1; ++s)
            for (int k = pin.track0; k <= pin.track1; ++k) t.nodes.push_back({Metal1, s, p.track_row(k)});
        // a bar is wide enough across for a Via1 landing pad, and
        // the Metal2 above it is kept free for the block router
        const Coord half_bar = std::max(r.nm("M1.a"), r.nm("V1.a") + 2 * r.nm("V1.c")) / 2;
        Rect bar{p.xs[pin.slot0] - half_bar, p.ys[p.track_row(pin.track0)] - half_bar,
                 p.xs[pin.slot1] + half_bar, p.ys[p.track_row(pin.track1)] + half_bar};
        p.reserved.push_back({kit::Metal2, bar, reserved_prefix + pin.net});
        for (const auto& other : p.shapes) {
            if (!(other.layer == kit::Metal1) || other.net == pin.net) continue;
            Coord dx = std::max<Coord>({0, other.rect.x0 - bar.x1, bar.x0 - other.rect.x1});
            Coord dy = std::max<Coord>({0, other.rect.y0 - bar.y1, bar.y0 - other.rect.y1});
            if (double(dx) * double(dx) + double(dy) * double(dy) < double(r.nm("M1.b")) * double(r.nm("M1.b")))
                throw StickError(stick.file, pin.line, "pin " + pin.net + " lies within M1.b of net " + other.net);
        }
        p.shapes.push_back({kit::Metal1, bar, pin.net});
        p.terminals.push_back(t);
    }

    // nets in stick order, supplies last
    // a net only inside one uncontacted shared region needs no wire
    for (const auto& net : stick.nets) {
        bool has_terminal = std::any_of(p.terminals.begin(), p.terminals.end(),
                                        [&](const Terminal& t) { return t.net == net; });
        if (has_terminal) p.nets.push_back(net);
        else if (!sd_count[net]) throw StickError(stick.file, 0, "net " + net + " is declared but unused");
    }
    p.nets.push_back("VSS");
    p.nets.push_back("VDD");
    return p;
}

}  // namespace usted
