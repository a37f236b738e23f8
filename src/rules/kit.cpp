// ----------------------------------------------------------------------------
// kit.cpp    cell template figures read from the kit
// ----------------------------------------------------------------------------
#include "rules/kit.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdint>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <optional>
#include <set>
#include <sstream>
#include <vector>

#include "rules/rules.h"

namespace usted {

namespace {

std::string base_name(const std::string& path)
{
    return std::filesystem::path(path).filename().string();
}

std::string um_text(Coord nm)
{
    std::ostringstream s;
    s << double(nm) / 1000.0;
    return s.str();
}

// Several sources must give one value. The first one is kept as the figure,
// a different one is an error that names both.
void agree(std::optional<KitFigure>& figure, Coord nm, const std::string& source, const std::string& file,
           const std::string& what)
{
    if (!figure) {
        figure = KitFigure{nm, source};
        return;
    }
    if (figure->nm != nm)
        throw RulesError(file, 0,
                         "kit " + what + " differs between " + figure->source + " (" + um_text(figure->nm) +
                             ") and " + source + " (" + um_text(nm) + "); the template cannot be checked");
}

// ----------------------------------------------------------------------------
// LEF
// ----------------------------------------------------------------------------
struct Token {
    std::string text;
    int line = 0;
};

std::vector<Token> lef_tokens(const std::string& path)
{
    std::ifstream in(path);
    if (!in) throw RulesError(path, 0, "cannot open kit LEF");
    std::vector<Token> tokens;
    std::string text;
    int line = 0;
    while (std::getline(in, text)) {
        ++line;
        std::size_t i = 0;
        while (i < text.size()) {
            const char c = text[i];
            if (std::isspace(static_cast<unsigned char>(c))) {
                ++i;
            } else if (c == '#') {
                break;
            } else if (c == '"') {
                std::size_t end = text.find('"', i + 1);
                if (end == std::string::npos) throw RulesError(path, line, "kit LEF: unterminated string");
                tokens.push_back({text.substr(i, end + 1 - i), line});
                i = end + 1;
            } else {
                std::size_t end = i;
                while (end < text.size() && !std::isspace(static_cast<unsigned char>(text[end]))) ++end;
                tokens.push_back({text.substr(i, end - i), line});
                i = end;
            }
        }
    }
    if (in.bad()) throw RulesError(path, line, "kit LEF: read error");
    return tokens;
}

struct LefReader {
    const std::string& path;
    std::vector<Token> tokens;
    std::size_t i = 0;

    bool done() const { return i >= tokens.size(); }
    const Token& next()
    {
        if (done())
            throw RulesError(path, tokens.empty() ? 0 : tokens.back().line, "kit LEF ends inside a statement");
        return tokens[i++];
    }
    Coord number()
    {
        const Token& t = next();
        char* end = nullptr;
        const double v = std::strtod(t.text.c_str(), &end);
        if (t.text.empty() || end != t.text.c_str() + t.text.size() || !std::isfinite(v))
            throw RulesError(path, t.line, "kit LEF: garbled number '" + t.text + "'");
        return Coord(std::llround(v * 1000.0));
    }
    void expect(const std::string& word)
    {
        const Token& t = next();
        if (t.text != word) throw RulesError(path, t.line, "kit LEF: expected '" + word + "', found '" + t.text + "'");
    }
    // SIZE w BY h ;
    std::pair<Coord, Coord> size()
    {
        Coord w = number();
        expect("BY");
        Coord h = number();
        expect(";");
        return {w, h};
    }
    void skip_to_end_of(const std::string& name)
    {
        while (!done()) {
            if (next().text == "END" && !done() && tokens[i].text == name) {
                ++i;
                return;
            }
        }
        throw RulesError(path, tokens.empty() ? 0 : tokens.back().line, "kit LEF: no END " + name);
    }
};

struct LefFigures {
    std::optional<KitFigure> site_width, site_height, rail_width;
};

LefFigures read_lef(const std::string& path)
{
    LefReader lef{path, lef_tokens(path)};
    const std::string file = base_name(path);
    LefFigures out;
    int site_count = 0;

    while (!lef.done()) {
        const Token& t = lef.next();
        if (t.text == "PROPERTYDEFINITIONS") {
            lef.skip_to_end_of("PROPERTYDEFINITIONS");
        } else if (t.text == "SITE") {
            const std::string name = lef.next().text;
            if (name != "CoreSite") {
                lef.skip_to_end_of(name);
                continue;
            }
            ++site_count;
            while (true) {
                const Token& s = lef.next();
                if (s.text == "END") {
                    lef.expect("CoreSite");
                    break;
                }
                if (s.text == "SIZE") {
                    const int line = s.line;
                    auto [w, h] = lef.size();
                    out.site_width = KitFigure{w, file + ":" + std::to_string(line)};
                    out.site_height = KitFigure{h, file + ":" + std::to_string(line)};
                }
            }
        } else if (t.text == "MACRO") {
            const std::string macro = lef.next().text;
            std::optional<std::pair<Coord, Coord>> size;
            std::map<std::string, std::vector<Rect>> rails;  // VDD, VSS Metal1 rectangles
            std::string pin, layer;
            while (true) {
                const Token& m = lef.next();
                if (m.text == "END") {
                    const std::string what = lef.done() ? "" : lef.tokens[lef.i].text;
                    if (pin.empty() && what == macro) {
                        ++lef.i;
                        break;
                    }
                    if (!pin.empty() && what == pin) {
                        ++lef.i;
                        pin.clear();
                    }
                    layer.clear();
                } else if (m.text == "SIZE" && pin.empty()) {
                    size = lef.size();
                } else if (m.text == "PIN" && pin.empty()) {
                    pin = lef.next().text;
                } else if (m.text == "LAYER") {
                    layer = lef.next().text;
                } else if (m.text == "RECT" && (pin == "VDD" || pin == "VSS") && layer == "Metal1") {
                    Rect r;
                    r.x0 = lef.number();
                    r.y0 = lef.number();
                    r.x1 = lef.number();
                    r.y1 = lef.number();
                    rails[pin].push_back(r);
                }
            }
            if (!size) continue;
            const auto [width, height] = *size;
            for (const auto& [net, rects] : rails) {
                const Coord centre = net == "VSS" ? 0 : height;
                for (const Rect& r : rects)
                    if (r.x0 <= 0 && r.x1 >= width && r.y0 < centre && r.y1 > centre)
                        agree(out.rail_width, r.height(), file + " " + macro + " " + net, path, "rail width");
            }
        }
    }

    const int last = lef.tokens.empty() ? 0 : lef.tokens.back().line;
    if (site_count == 0) throw RulesError(path, last, "kit LEF has no SITE CoreSite");
    if (site_count > 1) throw RulesError(path, last, "kit LEF defines SITE CoreSite more than once");
    if (!out.site_width) throw RulesError(path, last, "kit LEF: SITE CoreSite has no SIZE");
    if (!out.rail_width) throw RulesError(path, last, "kit LEF: no macro has full-width VDD and VSS rails on Metal1");
    return out;
}

// ----------------------------------------------------------------------------
// GDS
// ----------------------------------------------------------------------------
enum : std::uint8_t {
    UNITS = 0x03,
    ENDLIB = 0x04,
    BGNSTR = 0x05,
    STRNAME = 0x06,
    ENDSTR = 0x07,
    BOUNDARY = 0x08,
    PATH = 0x09,
    SREF = 0x0A,
    AREF = 0x0B,
    TEXT = 0x0C,
    LAYER = 0x0D,
    DATATYPE = 0x0E,
    XY = 0x10,
    ENDEL = 0x11,
    NODE = 0x15,
    BOX = 0x2D,
};

double real8(const unsigned char* p)
{
    std::uint64_t bits = 0;
    for (int k = 0; k < 8; ++k) bits = (bits << 8) | p[k];
    const double mantissa = double(bits & 0x00FFFFFFFFFFFFFFull) / std::ldexp(1.0, 56);
    const int exponent = int((bits >> 56) & 0x7F) - 64;
    const double v = mantissa * std::pow(16.0, exponent);
    return (bits >> 63) ? -v : v;
}

struct GdsCell {
    std::string name;
    std::optional<Rect> boundary;          // prBoundary
    std::optional<Coord> nwell_bottom;
    std::vector<Rect> activ_rectangles;    // plain rectangles only
};

std::vector<GdsCell> read_gds_cells(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in) throw RulesError(path, 0, "cannot open kit GDS");
    std::stringstream buffer;
    buffer << in.rdbuf();
    const std::string bytes = buffer.str();
    auto data = reinterpret_cast<const unsigned char*>(bytes.data());

    std::vector<GdsCell> cells;
    std::optional<double> nm_per_unit;
    bool in_cell = false, ended = false;
    int element = -1;
    GdsLayer layer;
    std::vector<std::pair<Coord, Coord>> points;
    std::size_t at = 0;

    auto fail = [&](const std::string& what) -> RulesError {
        return RulesError(path, 0, "kit GDS at byte " + std::to_string(at) + ": " + what);
    };

    while (!ended) {
        if (at + 4 > bytes.size()) throw fail("file ends before ENDLIB");
        const std::size_t length = (std::size_t(data[at]) << 8) | data[at + 1];
        const std::uint8_t type = data[at + 2];
        if (length < 4 || length % 2 || at + length > bytes.size()) throw fail("garbled record length");
        const unsigned char* body = data + at + 4;
        const std::size_t size = length - 4;

        switch (type) {
        case UNITS:
            if (size != 16) throw fail("garbled UNITS");
            nm_per_unit = real8(body + 8) * 1e9;
            break;
        case BGNSTR:
            cells.emplace_back();
            in_cell = true;
            break;
        case STRNAME:
            if (!in_cell) throw fail("STRNAME outside a structure");
            cells.back().name.assign(reinterpret_cast<const char*>(body), size);
            cells.back().name.erase(cells.back().name.find_last_not_of('\0') + 1);
            break;
        case ENDSTR:
            in_cell = false;
            break;
        case ENDLIB:
            ended = true;
            break;
        case SREF:
        case AREF:
            // a placed subcell would hide its wells from the flat reading below
            throw fail("structure " + (in_cell ? cells.back().name : std::string("?")) +
                       " places another structure; only flat kit cells can be read");
        case BOUNDARY:
        case PATH:
        case TEXT:
        case NODE:
        case BOX:
            if (!in_cell) throw fail("element outside a structure");
            element = type;
            layer = {};
            points.clear();
            break;
        case LAYER:
        case DATATYPE:
            if (size < 2) throw fail("garbled LAYER or DATATYPE");
            (type == LAYER ? layer.layer : layer.datatype) = std::int16_t((body[0] << 8) | body[1]);
            break;
        case XY:
            if (size % 8) throw fail("garbled XY");
            if (!nm_per_unit) throw fail("XY before UNITS");
            for (std::size_t k = 0; k < size; k += 8) {
                auto word = [&](std::size_t o) {
                    return std::int32_t((std::uint32_t(body[o]) << 24) | (std::uint32_t(body[o + 1]) << 16) |
                                        (std::uint32_t(body[o + 2]) << 8) | std::uint32_t(body[o + 3]));
                };
                points.emplace_back(Coord(std::llround(word(k) * *nm_per_unit)),
                                    Coord(std::llround(word(k + 4) * *nm_per_unit)));
            }
            break;
        case ENDEL: {
            if (element < 0) throw fail("ENDEL without an element");
            const bool wanted = layer == kit::NWell || layer == kit::Activ || layer == kit::prBoundary;
            if (wanted && (element == PATH || element == BOX))
                throw fail("path or box on layer " + std::to_string(layer.layer) + " in " + cells.back().name +
                           "; only boundaries can be read");
            if (element == BOUNDARY && wanted) {
                if (points.size() < 4) throw fail("boundary with fewer than four points in " + cells.back().name);
                Rect box{points[0].first, points[0].second, points[0].first, points[0].second};
                std::set<Coord> xs, ys;
                for (const auto& [x, y] : points) {
                    box.x0 = std::min(box.x0, x);
                    box.x1 = std::max(box.x1, x);
                    box.y0 = std::min(box.y0, y);
                    box.y1 = std::max(box.y1, y);
                    xs.insert(x);
                    ys.insert(y);
                }
                GdsCell& cell = cells.back();
                if (layer == kit::NWell)
                    cell.nwell_bottom = std::min(cell.nwell_bottom.value_or(box.y0), box.y0);
                else if (layer == kit::prBoundary)
                    cell.boundary = box;
                else if (points.size() == 5 && xs.size() == 2 && ys.size() == 2)
                    cell.activ_rectangles.push_back(box);
            }
            element = -1;
            break;
        }
        default:
            break;
        }
        at += length;
    }
    if (!nm_per_unit) throw RulesError(path, 0, "kit GDS has no UNITS record");
    return cells;
}

}  // namespace

// ----------------------------------------------------------------------------

KitFiles kit_files()
{
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set: cannot find the kit's files");
    const std::string kit = std::string(root) + "/ihp-sg13g2";
    return {kit + "/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
            kit + "/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
            kit + "/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"};
}

KitTemplate read_kit_template(const std::string& lef, const std::string& gds)
{
    LefFigures lef_figures = read_lef(lef);
    KitTemplate kit;
    kit.site_width = *lef_figures.site_width;
    kit.site_height = *lef_figures.site_height;
    kit.rail_width = *lef_figures.rail_width;

    // NWell edge range and tap strips, cell by cell
    const std::string file = base_name(gds);
    std::optional<KitFigure> lowest, highest, tap;
    for (const GdsCell& cell : read_gds_cells(gds)) {
        if (cell.nwell_bottom) {
            const KitFigure edge{*cell.nwell_bottom, file + " " + cell.name};
            if (!lowest || edge.nm < lowest->nm) lowest = edge;
            if (!highest || edge.nm > highest->nm) highest = edge;
        }
        if (!cell.boundary) continue;
        const Rect& b = *cell.boundary;
        for (const Rect& r : cell.activ_rectangles)
            for (Coord rail : {b.y0, b.y1})
                if (r.x0 <= b.x0 && r.x1 >= b.x1 && r.y0 < rail && r.y1 > rail)
                    agree(tap, r.height(), file + " " + cell.name, gds, "tap strip height");
    }
    if (!lowest) throw RulesError(gds, 0, "no kit cell draws NWell");
    if (!tap) throw RulesError(gds, 0, "no kit cell draws a plain Activ strip across its rails");
    kit.nwell_lowest = *lowest;
    kit.nwell_highest = *highest;
    kit.tap_height = *tap;
    return kit;
}

}  // namespace usted
