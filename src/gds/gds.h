// ----------------------------------------------------------------------------
// gds.h    layout shapes and GDSII stream writer
// ----------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <map>
#include <ostream>
#include <string>
#include <vector>

namespace usted {

using Coord = std::int64_t;  // nm, the kit's database unit is 1 nm

struct Rect {
    Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;
    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    bool empty() const { return x1 <= x0 || y1 <= y0; }
};

bool operator==(const Rect& a, const Rect& b);
bool operator<(const Rect& a, const Rect& b);

struct GdsLayer {
    int layer = 0;
    int datatype = 0;
};

bool operator<(const GdsLayer& a, const GdsLayer& b);
bool operator==(const GdsLayer& a, const GdsLayer& b);

// kit layer table (layer, datatype)
namespace kit {
constexpr GdsLayer Activ{1, 0};
constexpr GdsLayer GatPoly{5, 0};
constexpr GdsLayer Cont{6, 0};
constexpr GdsLayer nSD{7, 0};
constexpr GdsLayer Metal1{8, 0};
constexpr GdsLayer Metal1Pin{8, 2};
constexpr GdsLayer Metal1Text{8, 25};
constexpr GdsLayer Metal2{10, 0};
constexpr GdsLayer Metal2Pin{10, 2};
constexpr GdsLayer Metal2Text{10, 25};
constexpr GdsLayer pSD{14, 0};
constexpr GdsLayer Via1{19, 0};
constexpr GdsLayer NWell{31, 0};
constexpr GdsLayer prBoundary{189, 4};
}  // namespace kit

struct Text {
    Coord x = 0, y = 0;
    std::string text;
};

struct Layout {
    std::string name;
    std::map<GdsLayer, std::vector<Rect>> boxes;
    std::map<GdsLayer, std::vector<Text>> texts;

    void add(GdsLayer layer, const Rect& r) { boxes[layer].push_back(r); }
    void label(GdsLayer layer, Coord x, Coord y, const std::string& s) { texts[layer].push_back({x, y, s}); }
};

// One library holding one structure. Throws std::runtime_error on an empty
// rectangle, an empty name or a file that cannot be written.
void write_gds(const Layout& cell, std::ostream& out, const std::string& library = "USTED");
void write_gds(const Layout& cell, const std::string& path, const std::string& library = "USTED");

}  // namespace usted
