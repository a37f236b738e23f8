// ----------------------------------------------------------------------------
// lef.cpp    LEF macro writer
// ----------------------------------------------------------------------------
// Writes a whole LEF library holding one MACRO, laid out like the kit's
// sg13g2_stdcell.lef. Coordinates are printed in um, exact to 1 nm, with no
// trailing zeros (0.255, 1.44, 0).
#include "lef/lef.h"

#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace usted {

namespace {

// LEF layer names of the kit's technology LEF (sg13g2_tech.lef) that a
// cell may draw pins or obstructions on.
const std::set<std::string>& lef_layers()
{
    static const std::set<std::string> names = {
        "GatPoly", "Cont",  "Metal1", "Via1",    "Metal2",    "Via2",    "Metal3",   "Via3",
        "Metal4",  "Via4",  "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2",
    };
    return names;
}

std::string um(Coord nm)
{
    const bool neg = nm < 0;
    const unsigned long long a = neg ? 0ULL - static_cast<unsigned long long>(nm)
                                     : static_cast<unsigned long long>(nm);
    std::string s = std::to_string(a / 1000);
    unsigned long long frac = a % 1000;
    if (frac) {
        std::string f = std::to_string(frac);
        f.insert(0, 3 - f.size(), '0');
        while (f.back() == '0') f.pop_back();
        s += "." + f;
    }
    return (neg ? "-" : "") + s;
}

bool plain_name(const std::string& s)
{
    if (s.empty()) return false;
    for (char c : s)
        if (c == ' ' || c == '\t' || c == '\n' || c == '\r' || c == ';' || c == '"' || c == '#') return false;
    return true;
}

void check_shape(const LefShape& s, const std::string& where)
{
    if (!lef_layers().count(s.layer))
        throw std::runtime_error("LEF: " + where + ": unknown layer '" + s.layer + "'");
    if (s.rect.empty())
        throw std::runtime_error("LEF: " + where + ": empty or inverted rectangle on " + s.layer + " (" +
                                 std::to_string(s.rect.x0) + "," + std::to_string(s.rect.y0) + ")-(" +
                                 std::to_string(s.rect.x1) + "," + std::to_string(s.rect.y1) + ")");
}

// shapes in the order given; a LAYER line whenever the layer changes
void write_shapes(std::ostream& o, const std::vector<LefShape>& shapes, const std::string& indent)
{
    const std::string* current = nullptr;
    for (const auto& s : shapes) {
        if (!current || *current != s.layer) {
            o << indent << "LAYER " << s.layer << " ;\n";
            current = &s.layer;
        }
        o << indent << "  RECT " << um(s.rect.x0) << ' ' << um(s.rect.y0) << ' ' << um(s.rect.x1) << ' '
          << um(s.rect.y1) << " ;\n";
    }
}

std::string encode(const LefMacro& m)
{
    static const std::set<std::string> directions = {"INPUT", "OUTPUT", "INOUT"};
    static const std::set<std::string> uses = {"SIGNAL", "POWER", "GROUND"};

    if (!plain_name(m.name)) throw std::runtime_error("LEF: bad macro name '" + m.name + "'");
    if (!plain_name(m.site)) throw std::runtime_error("LEF: macro " + m.name + ": bad site '" + m.site + "'");
    if (m.width <= 0 || m.height <= 0)
        throw std::runtime_error("LEF: macro " + m.name + ": size must be positive");
    std::set<std::string> seen;
    for (const auto& p : m.pins) {
        const std::string where = "macro " + m.name + " pin '" + p.name + "'";
        if (!plain_name(p.name)) throw std::runtime_error("LEF: " + where + ": bad pin name");
        if (!seen.insert(p.name).second) throw std::runtime_error("LEF: " + where + ": duplicate pin");
        if (!directions.count(p.direction))
            throw std::runtime_error("LEF: " + where + ": unknown direction '" + p.direction + "'");
        if (!uses.count(p.use)) throw std::runtime_error("LEF: " + where + ": unknown use '" + p.use + "'");
        if (p.ports.empty()) throw std::runtime_error("LEF: " + where + ": no port shape");
        for (const auto& s : p.ports) check_shape(s, where);
    }
    for (const auto& s : m.obs) check_shape(s, "macro " + m.name + " OBS");

    std::ostringstream o;
    o << "VERSION 5.8 ;\n";
    o << "BUSBITCHARS \"[]\" ;\n";
    o << "DIVIDERCHAR \"/\" ;\n";
    o << "\n";
    o << "MACRO " << m.name << "\n";
    o << "  CLASS CORE ;\n";
    o << "  ORIGIN 0 0 ;\n";
    o << "  FOREIGN " << m.name << " 0 0 ;\n";
    o << "  SIZE " << um(m.width) << " BY " << um(m.height) << " ;\n";
    o << "  SYMMETRY X Y ;\n";
    o << "  SITE " << m.site << " ;\n";
    for (const auto& p : m.pins) {
        o << "  PIN " << p.name << "\n";
        o << "    DIRECTION " << p.direction << " ;\n";
        o << "    USE " << p.use << " ;\n";
        if (p.abutment) o << "    SHAPE ABUTMENT ;\n";
        o << "    PORT\n";
        write_shapes(o, p.ports, "      ");
        o << "    END\n";
        o << "  END " << p.name << "\n";
    }
    if (!m.obs.empty()) {
        o << "  OBS\n";
        write_shapes(o, m.obs, "    ");
        o << "  END\n";
    }
    o << "END " << m.name << "\n";
    o << "\n";
    o << "END LIBRARY\n";
    return o.str();
}

}  // namespace

void write_lef(const LefMacro& macro, std::ostream& out)
{
    const std::string text = encode(macro);
    out << text;
    if (!out) throw std::runtime_error("LEF: write failed");
}

void write_lef(const LefMacro& macro, const std::string& path)
{
    const std::string text = encode(macro);  // validate before touching the file
    std::ofstream f(path, std::ios::trunc);
    if (!f) throw std::runtime_error("LEF: cannot open " + path + " for writing");
    f << text;
    f.close();
    if (!f) throw std::runtime_error("LEF: write to " + path + " failed");
}

}  // namespace usted
