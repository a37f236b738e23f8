// ----------------------------------------------------------------------------
// cdl.cpp    schematic ports against stick pins
// ----------------------------------------------------------------------------
#include "cell/cdl.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <map>
#include <fstream>
#include <optional>
#include <set>
#include <sstream>

namespace usted {

namespace {

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return char(std::tolower(c)); });
    return text;
}

std::vector<std::string> split(const std::string& text) {
    std::istringstream in(text);
    std::vector<std::string> words;
    for (std::string w; in >> w;) words.push_back(w);
    return words;
}

std::string where(const Subckt& subckt) {
    auto slash = subckt.file.find_last_of('/');
    return (slash == std::string::npos ? subckt.file : subckt.file.substr(slash + 1)) + ":" +
           std::to_string(subckt.line);
}

// "1.12u", "470n" or "0.47e-6" in um
double size_um(const std::string& path, int line, const std::string& word, const std::string& what) {
    const std::string text = lower(word);
    double scale = 1e6;
    std::string digits = text;
    if (!text.empty() && (text.back() == 'u' || text.back() == 'n')) {
        scale = text.back() == 'u' ? 1.0 : 1e-3;
        digits = text.substr(0, text.size() - 1);
    }
    try {
        size_t used = 0;
        double v = std::stod(digits, &used);
        if (used != digits.size() || !(v > 0)) throw std::invalid_argument(word);
        return v * scale;
    } catch (const std::exception&) {
        throw StickError(path, line, "bad " + what + " '" + word + "'");
    }
}

SchematicDevice read_transistor(const std::string& path, int line, const std::vector<std::string>& words) {
    if (words.size() < 6) throw StickError(path, line, "transistor " + words[0] + " needs drain gate source bulk model");
    SchematicDevice d;
    d.name = words[0];
    d.line = line;
    d.drain = words[1];
    d.gate = words[2];
    d.source = words[3];
    const std::string model = lower(words[5]);
    if (model.find("nmos") != std::string::npos) d.type = 'n';
    else if (model.find("pmos") != std::string::npos) d.type = 'p';
    else throw StickError(path, line, "model '" + words[5] + "' of " + d.name + " is neither nmos nor pmos");
    for (size_t i = 6; i < words.size(); ++i) {
        const auto eq = words[i].find('=');
        if (eq == std::string::npos) continue;
        const std::string key = lower(words[i].substr(0, eq));
        if (key == "w") d.w = size_um(path, line, words[i].substr(eq + 1), "width");
        if (key == "l") d.l = size_um(path, line, words[i].substr(eq + 1), "length");
        if (key == "m" || key == "nf" || key == "ng") {
            if (words[i].substr(eq + 1) != "1")
                throw StickError(path, line, d.name + ": " + words[i] + " is not drawn; give every finger a card");
        }
    }
    if (!(d.w > 0) || !(d.l > 0)) throw StickError(path, line, d.name + " has no w= or l=");
    return d;
}

}  // namespace

Subckt read_subckt(const std::string& path, const std::string& cell) {
    std::ifstream in(path);
    if (!in) throw StickError(path, 0, "cannot open schematic");

    // cards with their continuation lines joined, at their first line
    std::vector<std::pair<int, std::string>> cards;
    std::string text;
    int line = 0;
    while (std::getline(in, text)) {
        ++line;
        if (!text.empty() && text.back() == '\r') text.pop_back();
        auto first = text.find_first_not_of(" \t");
        if (first == std::string::npos || text[first] == '*') continue;
        if (text[first] == '+') {
            if (cards.empty()) throw StickError(path, line, "continuation line before any card");
            cards.back().second += " " + text.substr(first + 1);
        } else {
            cards.emplace_back(line, text);
        }
    }
    if (in.bad()) throw StickError(path, line, "read error");

    std::optional<Subckt> found;
    bool inside = false;
    for (const auto& [at, card] : cards) {
        auto words = split(card);
        if (inside) {
            if (lower(words[0]) == ".ends") inside = false;
            else if (std::tolower(static_cast<unsigned char>(words[0][0])) == 'm')
                found->devices.push_back(read_transistor(path, at, words));
            continue;
        }
        if (lower(words[0]) != ".subckt" || words.size() < 2 || words[1] != cell) continue;
        if (found)
            throw StickError(path, at, ".SUBCKT " + cell + " given twice (lines " + std::to_string(found->line) +
                                           " and " + std::to_string(at) + ")");
        Subckt s{path, at, cell, {}, {}};
        std::set<std::string> seen;
        for (size_t i = 2; i < words.size(); ++i) {
            // parameters end the port list
            if (words[i].find('=') != std::string::npos || lower(words[i]) == "params:") break;
            if (!seen.insert(words[i]).second) throw StickError(path, at, "port " + words[i] + " listed twice");
            s.ports.push_back(words[i]);
        }
        if (s.ports.empty()) throw StickError(path, at, ".SUBCKT " + cell + " has no ports");
        found = s;
        inside = true;
    }
    if (inside) throw StickError(path, line, ".SUBCKT " + cell + " has no .ENDS");
    if (!found) throw StickError(path, line, "no .SUBCKT " + cell);
    return *found;
}

void check_pins(const Stick& stick, const Subckt& subckt) {
    auto is_port = [&](const std::string& net) {
        return std::find(subckt.ports.begin(), subckt.ports.end(), net) != subckt.ports.end();
    };
    for (const auto& pin : stick.pins)
        if (!is_port(pin.net))
            throw StickError(stick.file, pin.line,
                             "pin " + pin.net + " is not a port of " + subckt.name + " (" + where(subckt) + ")");
    for (const char* supply : {"VDD", "VSS"})
        if (!is_port(supply))
            throw StickError(subckt.file, subckt.line, std::string("supply ") + supply + " is not a port");
    for (const auto& port : subckt.ports) {
        if (stick.is_supply(port)) continue;
        bool pinned = std::any_of(stick.pins.begin(), stick.pins.end(), [&](const PinBar& p) { return p.net == port; });
        if (!pinned) throw StickError(subckt.file, subckt.line, "port " + port + " has no pin line in " + stick.file);
    }
}

}  // namespace usted

namespace usted {

void check_devices(const Stick& stick, const Subckt& subckt) {
    auto where = [&](const SchematicDevice& d) {
        auto slash = subckt.file.find_last_of('/');
        return (slash == std::string::npos ? subckt.file : subckt.file.substr(slash + 1)) + ":" +
               std::to_string(d.line);
    };
    auto same = [](double a, double b) { return std::abs(a - b) < 1e-6; };
    auto find = [&](const std::string& name) -> const SchematicDevice* {
        for (const auto& d : subckt.devices)
            if (d.name == name) return &d;
        return nullptr;
    };

    std::map<std::string, double> width;
    std::map<std::string, int> last_line;
    for (const auto& device : stick.devices) {
        const SchematicDevice* d = find(device.name);
        if (!d && device.name.size() > 1 && std::islower(static_cast<unsigned char>(device.name.back())))
            d = find(device.name.substr(0, device.name.size() - 1));
        if (!d)
            throw StickError(stick.file, device.line,
                             device.name + " is no transistor of " + subckt.name + " nor a finger of one");
        const std::string at = " (" + where(*d) + ")";
        if (device.type != d->type)
            throw StickError(stick.file, device.line,
                             device.name + " on " + device.type + " diffusion, but " + d->name + " is a " +
                                 (d->type == 'n' ? "NMOS" : "PMOS") + at);
        if (device.gate != d->gate)
            throw StickError(stick.file, device.line,
                             device.name + " gate on " + device.gate + ", but " + d->name + " has " + d->gate + at);
        bool sides = (device.left == d->drain && device.right == d->source) ||
                     (device.left == d->source && device.right == d->drain);
        if (!sides)
            throw StickError(stick.file, device.line,
                             device.name + " joins " + device.left + " and " + device.right + ", but " + d->name +
                                 " joins " + d->drain + " and " + d->source + at);
        if (!same(device.l, d->l))
            throw StickError(stick.file, device.line, device.name + " length differs from " + d->name + at);
        width[d->name] += device.w;
        last_line[d->name] = device.line;
    }
    for (const auto& d : subckt.devices) {
        if (!width.count(d.name))
            throw StickError(subckt.file, d.line, d.name + " has no device line in " + stick.file);
        if (!same(width[d.name], d.w))
            throw StickError(stick.file, last_line[d.name],
                             "widths of " + d.name + " add up to " + std::to_string(width[d.name]) + " um, not " +
                                 std::to_string(d.w) + " (" + where(d) + ")");
    }
}

}  // namespace usted
