// ----------------------------------------------------------------------------
// cdl.cpp    schematic ports against stick pins
// ----------------------------------------------------------------------------
#include "cell/cdl.h"

#include <algorithm>
#include <cctype>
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
    for (const auto& [at, card] : cards) {
        auto words = split(card);
        if (lower(words[0]) != ".subckt" || words.size() < 2 || words[1] != cell) continue;
        if (found)
            throw StickError(path, at, ".SUBCKT " + cell + " given twice (lines " + std::to_string(found->line) +
                                           " and " + std::to_string(at) + ")");
        Subckt s{path, at, cell, {}};
        std::set<std::string> seen;
        for (size_t i = 2; i < words.size(); ++i) {
            // parameters end the port list
            if (words[i].find('=') != std::string::npos || lower(words[i]) == "params:") break;
            if (!seen.insert(words[i]).second) throw StickError(path, at, "port " + words[i] + " listed twice");
            s.ports.push_back(words[i]);
        }
        if (s.ports.empty()) throw StickError(path, at, ".SUBCKT " + cell + " has no ports");
        found = s;
    }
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
