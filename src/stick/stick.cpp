// ----------------------------------------------------------------------------
// stick.cpp    parser for .stk stick files
// ----------------------------------------------------------------------------
#include "stick/stick.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

namespace usted {

StickError::StickError(const std::string& file, int line, const std::string& what)
    : std::runtime_error(file + ":" + std::to_string(line) + ": " + what) {}

bool Stick::known(const std::string& net) const {
    return is_supply(net) || std::find(nets.begin(), nets.end(), net) != nets.end();
}

int Stick::columns() const {
    int n = 0;
    for (const auto& d : devices) n = std::max(n, d.column + 1);
    return n;
}

namespace {

std::vector<std::string> split(const std::string& text) {
    std::istringstream in(text);
    std::vector<std::string> words;
    std::string w;
    while (in >> w) words.push_back(w);
    return words;
}

double number(const std::string& file, int line, const std::string& word, const std::string& what) {
    try {
        size_t used = 0;
        double v = std::stod(word, &used);
        if (used != word.size() || !std::isfinite(v)) throw std::invalid_argument(word);
        return v;
    } catch (const std::exception&) {
        throw StickError(file, line, "bad " + what + " '" + word + "'");
    }
}

int integer(const std::string& file, int line, const std::string& word, const std::string& what) {
    try {
        size_t used = 0;
        int v = std::stoi(word, &used);
        if (used != word.size() || v < 0) throw std::invalid_argument(word);
        return v;
    } catch (const std::exception&) {
        throw StickError(file, line, "bad " + what + " '" + word + "'");
    }
}

// "slot,track"
std::pair<int, int> point(const std::string& file, int line, const std::string& word) {
    auto comma = word.find(',');
    if (comma == std::string::npos) throw StickError(file, line, "pin point '" + word + "' is not slot,track");
    return {integer(file, line, word.substr(0, comma), "slot"),
            integer(file, line, word.substr(comma + 1), "track")};
}

}  // namespace

Stick parse_stick(std::istream& in, const std::string& file, int depth) {
    Stick s;
    s.file = file;
    std::string text;
    int line = 0;
    bool ended = false;
    std::set<std::string> names;
    std::map<std::string, int> given;  // line of each one-off statement
    std::map<int, int> space_lines;     // line of each space statement, by column

    auto add_device = [&](const Device& d, const std::string& from) {
        const int at = d.line;
        if (!names.insert(d.name).second) throw StickError(file, at, "device '" + d.name + "' named twice" + from);
        for (const auto* net : {&d.gate, &d.left, &d.right})
            if (!s.known(*net)) throw StickError(file, at, "unknown net '" + *net + "'" + from);
        if (s.is_supply(d.gate)) throw StickError(file, at, "gate of " + d.name + " on a supply" + from);
        if (d.left == d.right) throw StickError(file, at, d.name + " has " + d.left + " on both sides" + from);
        if (s.is_supply(d.left) && s.is_supply(d.right))
            throw StickError(file, at, d.name + " joins " + d.left + " to " + d.right + from);
        for (const auto& other : s.devices)
            if (other.column == d.column && other.type == d.type)
                throw StickError(file, at, "column " + std::to_string(d.column) + " holds two " +
                                               std::string(1, d.type) + " devices" + from);
        if (d.w <= 0 || d.l <= 0) throw StickError(file, at, "device size must be positive" + from);
        s.devices.push_back(d);
    };

    while (std::getline(in, text)) {
        ++line;
        auto hash = text.find('#');
        if (hash != std::string::npos) text.erase(hash);
        auto words = split(text);
        if (words.empty()) continue;
        if (ended) throw StickError(file, line, "text after 'end'");
        const auto& key = words[0];
        if (key == "cell" || key == "sites" || key == "contacts" || key == "nwell") {
            auto [first, fresh] = given.emplace(key, line);
            if (!fresh)
                throw StickError(file, line, "'" + key + "' given twice (lines " + std::to_string(first->second) +
                                                 " and " + std::to_string(line) + ")");
        }

        if (key == "cell") {
            if (words.size() != 2) throw StickError(file, line, "cell takes one name");
            s.cell = words[1];
            s.cell_line = line;
        } else if (key == "sites") {
            if (words.size() != 2) throw StickError(file, line, "sites takes one number");
            s.sites = integer(file, line, words[1], "site count");
            if (s.sites > max_sites)
                throw StickError(file, line, std::to_string(s.sites) + " sites, more than the " +
                                                 std::to_string(max_sites) + " a cell may take");
        } else if (key == "contacts") {
            if (words.size() != 2) throw StickError(file, line, "contacts takes one number");
            s.contacts = integer(file, line, words[1], "contact count");
            if (s.contacts < 1) throw StickError(file, line, "contacts must be at least 1");
        } else if (key == "nwell") {
            if (words.size() != 2) throw StickError(file, line, "nwell takes one number");
            s.nwell = number(file, line, words[1], "NWell edge");
            s.nwell_line = line;
        } else if (key == "nets") {
            for (size_t i = 1; i < words.size(); ++i) {
                if (s.known(words[i])) throw StickError(file, line, "net '" + words[i] + "' declared twice");
                s.nets.push_back(words[i]);
            }
        } else if (key == "device") {
            if (words.size() != 9)
                throw StickError(file, line, "device takes name column type gate w l left right");
            Device d;
            d.name = words[1];
            d.column = integer(file, line, words[2], "column");
            if (words[3] != "n" && words[3] != "p")
                throw StickError(file, line, "device type '" + words[3] + "' is not n or p");
            d.type = words[3][0];
            d.gate = words[4];
            d.w = number(file, line, words[5], "width");
            d.l = number(file, line, words[6], "length");
            d.left = words[7];
            d.right = words[8];
            d.line = line;
            add_device(d, "");
        } else if (key == "space") {
            // space COLUMN UM: room for wiring before a column
            if (words.size() != 3) throw StickError(file, line, "space takes column and width");
            const int column = integer(file, line, words[1], "column");
            const double width = number(file, line, words[2], "width");
            if (column < 1) throw StickError(file, line, "space goes before a column after the first");
            if (width <= 0 || width > 5) throw StickError(file, line, "space must lie between 0 and 5 um");
            if (!s.space.emplace(column, width).second)
                throw StickError(file, line, "space before column " + words[1] + " given twice");
            space_lines[column] = line;
        } else if (key == "use") {
            // use CELL COLUMN SUFFIX inner=outer...: the device lines of
            // another cell's stick file, moved right by COLUMN columns, each
            // name followed by SUFFIX, its pin nets renamed as given and its
            // other nets kept
            if (words.size() < 4) throw StickError(file, line, "use takes cell column suffix inner=outer...");
            if (depth >= 4) throw StickError(file, line, "'use' nested more than four deep");
            const std::string& cell = words[1];
            const int offset = integer(file, line, words[2], "column");
            const std::string& suffix = words[3];
            const auto slash = file.find_last_of('/');
            const std::string dir = slash == std::string::npos ? "." : file.substr(0, slash);
            const std::string path = dir + "/../" + cell + "/" + cell + ".stk";
            std::ifstream sub_in(path);
            if (!sub_in) throw StickError(file, line, "cannot open " + path + " for 'use " + cell + "'");
            // an error inside the used file names this line too
            const Stick sub = [&] {
                try {
                    return parse_stick(sub_in, path, depth + 1);
                } catch (const StickError& error) {
                    throw StickError(file, line, "in 'use " + cell + "': " + error.what());
                }
            }();
            std::map<std::string, std::string> rename;
            for (size_t i = 4; i < words.size(); ++i) {
                auto eq = words[i].find('=');
                if (eq == std::string::npos || eq == 0 || eq + 1 == words[i].size())
                    throw StickError(file, line, "'" + words[i] + "' is not inner=outer");
                const std::string inner = words[i].substr(0, eq);
                if (!sub.known(inner) || sub.is_supply(inner))
                    throw StickError(file, line, "'" + inner + "' is no signal net of " + cell);
                if (!rename.emplace(inner, words[i].substr(eq + 1)).second)
                    throw StickError(file, line, "'" + inner + "' renamed twice");
            }
            for (const auto& pin : sub.pins)
                if (!rename.count(pin.net))
                    throw StickError(file, line, "pin " + pin.net + " of " + cell + " is not renamed");
            for (Device d : sub.devices) {
                for (auto* net : {&d.gate, &d.left, &d.right}) {
                    auto it = rename.find(*net);
                    if (it != rename.end()) *net = it->second;
                }
                d.name += suffix;
                d.column += offset;
                d.line = line;
                add_device(d, " (from " + cell + ")");
            }
        } else if (key == "pin") {
            if (words.size() != 5 && words.size() != 3)
                throw StickError(file, line, "pin takes net direction [slot,track slot,track]");
            PinBar p;
            p.net = words[1];
            p.direction = words[2];
            if (p.direction != "input" && p.direction != "output")
                throw StickError(file, line, "pin direction '" + p.direction + "' is not input or output");
            if (!s.known(p.net) || s.is_supply(p.net)) throw StickError(file, line, "unknown net '" + p.net + "'");
            p.bar = words.size() == 5;
            if (p.bar) {
                std::tie(p.slot0, p.track0) = point(file, line, words[3]);
                std::tie(p.slot1, p.track1) = point(file, line, words[4]);
            }
            if (p.slot0 != p.slot1 && p.track0 != p.track1)
                throw StickError(file, line, "pin bar of " + p.net + " is not straight");
            if (p.slot0 > p.slot1) std::swap(p.slot0, p.slot1);
            if (p.track0 > p.track1) std::swap(p.track0, p.track1);
            p.line = line;
            for (const auto& other : s.pins)
                if (other.net == p.net) throw StickError(file, line, "pin " + p.net + " given twice");
            s.pins.push_back(p);
        } else if (key == "end") {
            ended = true;
        } else {
            throw StickError(file, line, "unknown statement '" + key + "'");
        }
    }

    // whole file
    if (!ended) throw StickError(file, line, "file ends without 'end' (truncated?)");
    if (s.cell.empty()) throw StickError(file, line, "no cell name");
    if (s.devices.empty()) throw StickError(file, line, "no devices");
    std::vector<bool> used(s.columns(), false);
    for (const auto& d : s.devices) used[d.column] = true;
    for (size_t c = 0; c < used.size(); ++c)
        if (!used[c]) throw StickError(file, line, "column " + std::to_string(c) + " is empty");
    for (const auto& [column, width] : s.space)
        if (column >= s.columns())
            throw StickError(file, space_lines[column],
                             "space before column " + std::to_string(column) + ", which holds no device");
    return s;
}

Stick load_stick(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw StickError(path, 0, "cannot open");
    return parse_stick(in, path);
}

}  // namespace usted
