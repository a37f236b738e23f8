// ----------------------------------------------------------------------------
// gds.cpp    GDSII stream writer
// ----------------------------------------------------------------------------
// One library with one structure: BOUNDARY per rectangle (closed, 5 points),
// TEXT per label. Timestamps are zero so equal input gives equal bytes.
#include "gds/gds.h"

#include <cmath>
#include <fstream>
#include <limits>
#include <sstream>
#include <stdexcept>
#include <tuple>

namespace usted {

bool operator==(const Rect& a, const Rect& b)
{
    return a.x0 == b.x0 && a.y0 == b.y0 && a.x1 == b.x1 && a.y1 == b.y1;
}

bool operator<(const Rect& a, const Rect& b)
{
    return std::tie(a.x0, a.y0, a.x1, a.y1) < std::tie(b.x0, b.y0, b.x1, b.y1);
}

bool operator<(const GdsLayer& a, const GdsLayer& b)
{
    return std::tie(a.layer, a.datatype) < std::tie(b.layer, b.datatype);
}

bool operator==(const GdsLayer& a, const GdsLayer& b)
{
    return a.layer == b.layer && a.datatype == b.datatype;
}

namespace {

// record types (high byte) and data types (low byte)
enum : std::uint16_t {
    HEADER = 0x0002,
    BGNLIB = 0x0102,
    LIBNAME = 0x0206,
    UNITS = 0x0305,
    ENDLIB = 0x0400,
    BGNSTR = 0x0502,
    STRNAME = 0x0606,
    ENDSTR = 0x0700,
    BOUNDARY = 0x0800,
    TEXT = 0x0C00,
    LAYER = 0x0D02,
    DATATYPE = 0x0E02,
    XY = 0x1003,
    ENDEL = 0x1100,
    TEXTTYPE = 0x1602,
    STRING = 0x1906,
};

class Stream {
public:
    std::string bytes;

    void record(std::uint16_t type, const std::string& payload = {})
    {
        std::size_t len = 4 + payload.size();
        if (len > 0xFFFF) throw std::runtime_error("GDS record too long");
        put16(static_cast<std::uint16_t>(len));
        put16(type);
        bytes += payload;
    }

    static void put16(std::string& s, std::uint16_t v)
    {
        s += static_cast<char>((v >> 8) & 0xFF);
        s += static_cast<char>(v & 0xFF);
    }
    static void put32(std::string& s, std::uint32_t v)
    {
        for (int shift = 24; shift >= 0; shift -= 8) s += static_cast<char>((v >> shift) & 0xFF);
    }
    static void put64(std::string& s, std::uint64_t v)
    {
        for (int shift = 56; shift >= 0; shift -= 8) s += static_cast<char>((v >> shift) & 0xFF);
    }

    void int2(std::uint16_t type, std::initializer_list<int> values)
    {
        std::string p;
        for (int v : values) {
            if (v < std::numeric_limits<std::int16_t>::min() || v > std::numeric_limits<std::int16_t>::max())
                throw std::runtime_error("GDS 2-byte value out of range: " + std::to_string(v));
            put16(p, static_cast<std::uint16_t>(static_cast<std::int16_t>(v)));
        }
        record(type, p);
    }

    void text(std::uint16_t type, const std::string& s)
    {
        std::string p = s;
        if (p.size() % 2) p += '\0';
        record(type, p);
    }

    void xy(const std::vector<std::pair<Coord, Coord>>& pts)
    {
        std::string p;
        for (const auto& [x, y] : pts) {
            put32(p, coord32(x));
            put32(p, coord32(y));
        }
        record(XY, p);
    }

private:
    void put16(std::uint16_t v) { put16(bytes, v); }

    static std::uint32_t coord32(Coord v)
    {
        if (v < std::numeric_limits<std::int32_t>::min() || v > std::numeric_limits<std::int32_t>::max())
            throw std::runtime_error("GDS coordinate out of 32-bit range: " + std::to_string(v));
        return static_cast<std::uint32_t>(static_cast<std::int32_t>(v));
    }
};

// GDS real: sign bit, 7-bit exponent (excess 64, base 16), 56-bit mantissa
// with value = mantissa / 2^56 * 16^(exponent - 64).
std::uint64_t real8(double v)
{
    if (v == 0) return 0;
    if (!std::isfinite(v)) throw std::runtime_error("GDS real: value is not finite");
    std::uint64_t sign = 0;
    if (v < 0) {
        sign = std::uint64_t(1) << 63;
        v = -v;
    }
    int k = 0;
    double frac = std::frexp(v, &k);  // v = frac * 2^k, frac in [0.5, 1)
    // choose e with k = 4e - s, s in 0..3, so frac * 2^-s lies in [1/16, 1)
    int e = (k >= 0) ? (k + 3) / 4 : -((-k) / 4);
    int s = 4 * e - k;
    // frac has 53 significant bits, 56 - s >= 53, so this is exact
    auto mant = static_cast<std::uint64_t>(std::ldexp(frac, 56 - s));
    int ex = e + 64;
    if (ex < 0 || ex > 127) throw std::runtime_error("GDS real: value out of range");
    return sign | (static_cast<std::uint64_t>(ex) << 56) | mant;
}

std::string encode(const Layout& cell, const std::string& library)
{
    if (cell.name.empty()) throw std::runtime_error("GDS: cell has no name");
    if (library.empty()) throw std::runtime_error("GDS: library has no name");

    Stream g;
    g.int2(HEADER, {600});
    g.int2(BGNLIB, {0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0});
    g.text(LIBNAME, library);
    {
        std::string p;
        Stream::put64(p, real8(1e-3));  // user unit (um) per database unit
        Stream::put64(p, real8(1e-9));  // database unit in metres
        g.record(UNITS, p);
    }
    g.int2(BGNSTR, {0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0});
    g.text(STRNAME, cell.name);

    for (const auto& [layer, rects] : cell.boxes) {
        for (const Rect& r : rects) {
            if (r.empty())
                throw std::runtime_error("GDS: empty or inverted rectangle on " + std::to_string(layer.layer) +
                                         "/" + std::to_string(layer.datatype) + " in " + cell.name + ": (" +
                                         std::to_string(r.x0) + "," + std::to_string(r.y0) + ")-(" +
                                         std::to_string(r.x1) + "," + std::to_string(r.y1) + ")");
            g.record(BOUNDARY);
            g.int2(LAYER, {layer.layer});
            g.int2(DATATYPE, {layer.datatype});
            g.xy({{r.x0, r.y0}, {r.x1, r.y0}, {r.x1, r.y1}, {r.x0, r.y1}, {r.x0, r.y0}});
            g.record(ENDEL);
        }
    }
    for (const auto& [layer, texts] : cell.texts) {
        for (const Text& t : texts) {
            if (t.text.empty())
                throw std::runtime_error("GDS: empty label on " + std::to_string(layer.layer) + "/" +
                                         std::to_string(layer.datatype) + " in " + cell.name);
            g.record(TEXT);
            g.int2(LAYER, {layer.layer});
            g.int2(TEXTTYPE, {layer.datatype});
            g.xy({{t.x, t.y}});
            g.text(STRING, t.text);
            g.record(ENDEL);
        }
    }
    g.record(ENDSTR);
    g.record(ENDLIB);
    return g.bytes;
}

}  // namespace

void write_gds(const Layout& cell, std::ostream& out, const std::string& library)
{
    const std::string bytes = encode(cell, library);
    out.write(bytes.data(), static_cast<std::streamsize>(bytes.size()));
    if (!out) throw std::runtime_error("GDS: write failed");
}

void write_gds(const Layout& cell, const std::string& path, const std::string& library)
{
    const std::string bytes = encode(cell, library);  // validate before touching the file
    std::ofstream f(path, std::ios::binary | std::ios::trunc);
    if (!f) throw std::runtime_error("GDS: cannot open " + path + " for writing");
    f.write(bytes.data(), static_cast<std::streamsize>(bytes.size()));
    f.close();
    if (!f) throw std::runtime_error("GDS: write to " + path + " failed");
}

}  // namespace usted
