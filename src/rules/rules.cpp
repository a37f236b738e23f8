// ----------------------------------------------------------------------------
// rules.cpp    reader for the rule-value file
// ----------------------------------------------------------------------------
// The C++ side knows the key names only. Every number comes from the rule
// file, and the bounds come from the kit's own DRC table, LEF and GDS.
#include "rules/rules.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace usted {

namespace {

// Keys whose value is an area in um^2 (the kit deck prints them as
// "(µm²)"). They are checked against grid^2 instead of grid, and nm()
// refuses them because a length in nm does not describe them.
const std::set<std::string>& area_keys()
{
    static const std::set<std::string> keys = {"Gat.e", "M1.d", "M2.d"};
    return keys;
}

// Keys that state when a rule applies (a width or a run length), which the
// kit's figure fixes exactly
const std::set<std::string>& condition_keys()
{
    static const std::set<std::string> keys = {"M1.e_w", "M1.e_cr"};
    return keys;
}

std::string fmt(double v)
{
    std::ostringstream s;
    s.precision(12);
    s << v;
    return s.str();
}

// strict decimal: [+-]? (digits [. digits?] | . digits) ([eE] [+-]? digits)?
bool parse_number(const std::string& t, double& out)
{
    std::size_t i = 0, n = t.size();
    if (i < n && (t[i] == '+' || t[i] == '-')) ++i;
    std::size_t int_digits = 0, frac_digits = 0;
    while (i < n && std::isdigit(static_cast<unsigned char>(t[i]))) { ++i; ++int_digits; }
    if (i < n && t[i] == '.') {
        ++i;
        while (i < n && std::isdigit(static_cast<unsigned char>(t[i]))) { ++i; ++frac_digits; }
    }
    if (int_digits + frac_digits == 0) return false;
    if (i < n && (t[i] == 'e' || t[i] == 'E')) {
        ++i;
        if (i < n && (t[i] == '+' || t[i] == '-')) ++i;
        std::size_t exp_digits = 0;
        while (i < n && std::isdigit(static_cast<unsigned char>(t[i]))) { ++i; ++exp_digits; }
        if (exp_digits == 0) return false;
    }
    if (i != n) return false;
    char* end = nullptr;
    out = std::strtod(t.c_str(), &end);
    return end == t.c_str() + n && std::isfinite(out);
}

bool is_multiple(double v, double step)
{
    double q = v / step;
    return std::fabs(q - std::round(q)) < 1e-6;
}

Coord to_nm(double um)
{
    return static_cast<Coord>(std::llround(um * 1000.0));
}

// A value in nm where um are meant is a thousand times too large, so ten
// times the kit's figure is far from both.
constexpr double plausible_factor = 10.0;

bool is_track_key(const std::string& key)
{
    return key.rfind("Track.", 0) == 0;
}

// template keys and the kit figure each one must match
const KitFigure* template_figure(const KitTemplate& kit, const std::string& key)
{
    if (key == "CoreSite.width") return &kit.site_width;
    if (key == "CoreSite.height") return &kit.site_height;
    if (key == "Rail.width") return &kit.rail_width;
    if (key == "Tap.height") return &kit.tap_height;
    return nullptr;
}

bool is_template_key(const std::string& key)
{
    return key == "CoreSite.width" || key == "CoreSite.height" || key == "Rail.width" ||
           key == "Tap.height" || key == "NWell.y";
}

// throws when a value is implausibly large against the kit
void check_upper_bound(const std::string& name, int line, const std::string& key, double v,
                       const std::map<std::string, double>& kit_table, const KitTemplate* kit)
{
    const std::string unit = area_keys().count(key) ? "areas are in um^2" : "values are in um";
    auto figure = kit_table.find(key);
    if (figure != kit_table.end()) {
        if (figure->second > 0) {
            if (v > plausible_factor * figure->second + 1e-9)
                throw RulesError(name, line,
                                 "key '" + key + "' = " + fmt(v) + " is more than ten times the kit's " +
                                     fmt(figure->second) + " (" + unit + ")");
            return;
        }
        // a zero figure (M1.c) gets ten grid steps of room
        auto grid = kit_table.find("grid");
        if (grid == kit_table.end() || !(grid->second > 0))
            throw RulesError(name, line, "key '" + key + "': the kit table gives no grid to bound it by");
        if (v > plausible_factor * grid->second + 1e-9)
            throw RulesError(name, line,
                             "key '" + key + "' = " + fmt(v) + " is more than ten grid steps (" +
                                 fmt(plausible_factor * grid->second) + ") over the kit's " +
                                 fmt(figure->second) + " (" + unit + ")");
        return;
    }
    // A routing pitch can be no less than the kit's width plus space of its
    // metal, and is bounded above like every other value.
    if (key == "Track.M2.pitch") {
        auto width = kit_table.find("M2.a"), space = kit_table.find("M2.b");
        if (width == kit_table.end() || space == kit_table.end()) {
            if (!kit) return;
            throw RulesError(name, line, "key '" + key + "': the kit table gives no M2.a and M2.b to bound it by");
        }
        const double least = width->second + space->second;
        if (v < least - 1e-9 || v > plausible_factor * least + 1e-9)
            throw RulesError(name, line,
                             "key '" + key + "' = " + fmt(v) + " lies outside the kit's Metal2 pitch " + fmt(least) +
                                 " (M2.a + M2.b) to ten times that (" + unit + ")");
        return;
    }
    if (!kit || is_template_key(key) || is_track_key(key)) return;

    // The kit table gives no figure for M2.c1, so it cannot be checked
    // against the kit. It is held below the row height only.
    const double row = kit->site_height.nm / 1000.0;
    if (v > row + 1e-9)
        throw RulesError(name, line,
                         "key '" + key + "' = " + fmt(v) + " exceeds the kit's row height " + fmt(row) + " (" +
                             kit->site_height.source + "); the kit table gives no figure for it (" + unit + ")");
}

// throws when a template value differs from the kit's cells
void check_template(const std::string& name, int line, const std::string& key, double v,
                    const KitTemplate& kit)
{
    const Coord value = to_nm(v);
    auto um = [](Coord nm) { return fmt(double(nm) / 1000.0); };
    if (const KitFigure* figure = template_figure(kit, key)) {
        if (value != figure->nm)
            throw RulesError(name, line,
                             "key '" + key + "' = " + fmt(v) + " differs from the kit's " + um(figure->nm) + " (" +
                                 figure->source + "; values are in um)");
    } else if (key == "NWell.y") {
        if (value < kit.nwell_lowest.nm || value > kit.nwell_highest.nm)
            throw RulesError(name, line,
                             "key 'NWell.y' = " + fmt(v) + " lies outside the kit cells' NWell lower edges, " +
                                 um(kit.nwell_lowest.nm) + " (" + kit.nwell_lowest.source + ") to " +
                                 um(kit.nwell_highest.nm) + " (" + kit.nwell_highest.source +
                                 "; values are in um)");
    }
}

// --- minimal JSON reader, enough for the kit's flat rule table -------------

struct Json {
    const std::string& s;
    const std::string& file;
    std::size_t i = 0;

    [[noreturn]] void fail(const std::string& what) const
    {
        int line = 1 + static_cast<int>(std::count(s.begin(), s.begin() + std::min(i, s.size()), '\n'));
        throw RulesError(file, line, "kit table: " + what);
    }
    void ws()
    {
        while (i < s.size() && std::isspace(static_cast<unsigned char>(s[i]))) ++i;
    }
    bool peek(char c)
    {
        ws();
        return i < s.size() && s[i] == c;
    }
    void expect(char c)
    {
        if (!peek(c)) fail(std::string("expected '") + c + "'");
        ++i;
    }
    std::string string()
    {
        expect('"');
        std::string out;
        while (i < s.size() && s[i] != '"') {
            if (s[i] == '\\') {
                ++i;
                if (i >= s.size()) break;
                char e = s[i];
                if (e == 'n') out += '\n';
                else if (e == 't') out += '\t';
                else if (e == 'u') { out += '?'; i += 4; }
                else out += e;
                ++i;
            } else {
                out += s[i++];
            }
        }
        if (i >= s.size()) fail("unterminated string");
        ++i;
        return out;
    }
    // returns true and sets num when the value is a number; skips others
    bool value(double& num)
    {
        ws();
        if (i >= s.size()) fail("unexpected end of file");
        char c = s[i];
        if (c == '"') { string(); return false; }
        if (c == '{') { skip_container('{', '}'); return false; }
        if (c == '[') { skip_container('[', ']'); return false; }
        std::size_t start = i;
        while (i < s.size() && (std::isalnum(static_cast<unsigned char>(s[i])) || s[i] == '.' ||
                                s[i] == '-' || s[i] == '+'))
            ++i;
        std::string tok = s.substr(start, i - start);
        if (tok == "true" || tok == "false" || tok == "null") return false;
        if (!parse_number(tok, num)) fail("bad value '" + tok + "'");
        return true;
    }
    void skip_container(char open, char close)
    {
        expect(open);
        if (peek(close)) { ++i; return; }
        for (;;) {
            double dummy;
            if (open == '{') { string(); expect(':'); }
            value(dummy);
            if (peek(',')) { ++i; if (peek(close)) { ++i; return; } continue; }  // tolerate trailing comma
            expect(close);
            return;
        }
    }
};

}  // namespace

// ----------------------------------------------------------------------------

RulesError::RulesError(const std::string& file_, int line_, const std::string& what)
    : std::runtime_error(file_ + ":" + std::to_string(line_) + ": " + what), file(file_), line(line_)
{
}

const std::vector<std::string>& Rules::schema()
{
    // exactly the keys of rules/sg13g2.rules, in file order
    static const std::vector<std::string> keys = {
        "grid",
        "Act.a", "Act.b",
        "Gat.a", "Gat.b", "Gat.c", "Gat.d", "Gat.e",
        "pSD.a", "pSD.b", "pSD.c", "pSD.c1", "pSD.d", "pSD.d1", "pSD.i", "pSD.j",
        "NW.a", "NW.c", "NW.d", "NW.e", "NW.f",
        "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f", "Cnt.g1", "Cnt.g2",
        "M1.a", "M1.b", "M1.c", "M1.c1", "M1.d", "M1.e", "M1.e_w", "M1.e_cr",
        "V1.a", "V1.b", "V1.c", "V1.c1",
        "M2.a", "M2.b", "M2.c", "M2.c1", "M2.d",
        "CoreSite.width", "CoreSite.height", "Rail.width", "Tap.height", "NWell.y",
        "Track.M2.pitch",
    };
    return keys;
}

std::string Rules::default_kit_table()
{
    const std::string path = kit_files().table;
    std::ifstream probe(path);
    if (!probe) throw std::runtime_error("kit DRC table not found: " + path);
    return path;
}

std::map<std::string, double> Rules::read_kit_table(const std::string& json_path)
{
    std::ifstream in(json_path, std::ios::binary);
    if (!in) throw RulesError(json_path, 0, "cannot open kit table");
    std::stringstream buf;
    buf << in.rdbuf();
    const std::string text = buf.str();

    Json j{text, json_path};
    std::map<std::string, double> raw;
    bool found = false;
    j.expect('{');
    if (!j.peek('}')) {
        for (;;) {
            std::string key = j.string();
            j.expect(':');
            if (key == "drc_rules") {
                found = true;
                j.expect('{');
                if (!j.peek('}')) {
                    for (;;) {
                        std::string name = j.string();
                        j.expect(':');
                        double v = 0;
                        if (j.value(v)) raw[name] = v;  // "No value" and the like are skipped
                        if (j.peek(',')) { ++j.i; if (j.peek('}')) break; continue; }
                        break;
                    }
                }
                j.expect('}');
            } else {
                double dummy;
                j.value(dummy);
            }
            if (j.peek(',')) { ++j.i; if (j.peek('}')) break; continue; }
            break;
        }
    }
    j.expect('}');
    if (!found) throw RulesError(json_path, 0, "kit table has no \"drc_rules\" object");

    // kit names use '_' where the deck prints '.': M1_a -> M1.a, grid -> grid
    std::map<std::string, double> table;
    for (const auto& [name, v] : raw) {
        std::string key = name;
        auto p = key.find('_');
        if (p != std::string::npos) key[p] = '.';
        table[key] = v;
    }
    // the kit table gives the Metal2..Metal5 rules once, as Mn_*
    for (const auto& [name, v] : raw) {
        if (name.rfind("Mn_", 0) == 0) {
            std::string key = "M2." + name.substr(3);
            table.emplace(key, v);  // a genuine M2_* entry wins
        }
    }
    return table;
}

Rules Rules::load(const std::string& path, const std::string& kit_table)
{
    KitFiles kit = kit_files();
    if (!kit_table.empty()) kit.table = kit_table;
    return load(path, kit);
}

Rules Rules::load(const std::string& path, const KitFiles& kit)
{
    const auto table = read_kit_table(kit.table);
    const KitTemplate cells = read_kit_template(kit.lef, kit.gds);
    std::ifstream in(path);
    if (!in) throw RulesError(path, 0, "cannot open rule file");
    return parse(in, path, table, &cells);
}

Rules Rules::parse(std::istream& in, const std::string& name,
                   const std::map<std::string, double>& kit_table, const KitTemplate* kit)
{
    const auto& keys = schema();
    const std::set<std::string> known(keys.begin(), keys.end());

    std::map<std::string, double> values;
    std::map<std::string, int> where;
    std::string line;
    int lineno = 0;
    while (std::getline(in, line)) {
        ++lineno;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::istringstream ss(line);
        std::vector<std::string> tok;
        for (std::string t; ss >> t;) tok.push_back(t);
        if (tok.empty()) continue;

        const std::string& key = tok[0];
        if (!known.count(key)) throw RulesError(name, lineno, "unknown key '" + key + "'");
        if (where.count(key))
            throw RulesError(name, lineno,
                             "duplicate key '" + key + "' (lines " + std::to_string(where[key]) +
                                 " and " + std::to_string(lineno) + ")");
        if (tok.size() == 1) throw RulesError(name, lineno, "key '" + key + "' has no value");
        if (tok.size() > 2)
            throw RulesError(name, lineno,
                             "key '" + key + "': extra text after the value: '" + tok[2] + "'");
        double v = 0;
        if (!parse_number(tok[1], v))
            throw RulesError(name, lineno, "key '" + key + "': garbled number '" + tok[1] + "'");
        if (v < 0) throw RulesError(name, lineno, "key '" + key + "': negative value " + tok[1]);
        values[key] = v;
        where[key] = lineno;
    }
    if (in.bad()) throw RulesError(name, lineno, "read error");

    std::string missing;
    for (const auto& k : keys)
        if (!values.count(k)) missing += (missing.empty() ? "" : ", ") + k;
    if (!missing.empty())
        throw RulesError(name, std::max(lineno, 1), "missing key(s): " + missing);

    const double grid = values.at("grid");
    if (!(grid > 0)) throw RulesError(name, where.at("grid"), "key 'grid' must be positive");

    // value checks in file order so the first bad line is reported
    std::vector<std::pair<int, std::string>> order;
    for (const auto& [k, l] : where) order.emplace_back(l, k);
    std::sort(order.begin(), order.end());
    for (const auto& [l, k] : order) {
        const double v = values.at(k);
        auto m = kit_table.find(k);
        // a condition of a rule, not a minimum: a larger value would loosen it
        if (condition_keys().count(k) && (m == kit_table.end() || std::abs(v - m->second) > 1e-9))
            throw RulesError(name, l,
                             "key '" + k + "' = " + fmt(v) + " is a condition of a rule and must equal the kit's " +
                                 (m == kit_table.end() ? std::string("figure, which the kit table lacks")
                                                       : fmt(m->second)));
        if (m != kit_table.end() && v < m->second - 1e-9)
            throw RulesError(name, l,
                             "key '" + k + "' = " + fmt(v) + " is below the kit minimum " +
                                 fmt(m->second));
        check_upper_bound(name, l, k, v, kit_table, kit);
        if (k == "grid") continue;
        if (area_keys().count(k)) {
            if (!is_multiple(v, grid * grid))
                throw RulesError(name, l,
                                 "key '" + k + "' = " + fmt(v) + " um^2 is not a whole multiple of grid^2 " +
                                     fmt(grid * grid));
        } else if (!is_multiple(v, grid)) {
            throw RulesError(name, l,
                             "key '" + k + "' = " + fmt(v) + " is not a whole multiple of grid " + fmt(grid));
        }
        if (kit) check_template(name, l, k, v, *kit);
    }

    Rules r;
    r.values_ = std::move(values);
    if (kit) r.kit_ = *kit;
    return r;
}

double Rules::um(const std::string& key) const
{
    auto it = values_.find(key);
    if (it == values_.end()) throw std::out_of_range("unknown rule key '" + key + "'");
    return it->second;
}

Coord Rules::nm(const std::string& key) const
{
    double v = um(key);
    if (area_keys().count(key))
        throw std::domain_error("rule '" + key + "' is an area in um^2; use um()");
    return static_cast<Coord>(std::llround(v * 1000.0));
}

Coord Rules::snap_up(Coord v) const
{
    const Coord g = grid();
    if (g <= 0) throw std::logic_error("grid is not positive");
    Coord q = v / g;
    if (q * g < v) ++q;  // C++ division truncates toward zero
    return q * g;
}

Coord Rules::snap_down(Coord v) const
{
    const Coord g = grid();
    if (g <= 0) throw std::logic_error("grid is not positive");
    Coord q = v / g;
    if (q * g > v) --q;
    return q * g;
}

Rules Rules::with(const std::string& key, double value) const
{
    auto it = values_.find(key);
    if (it == values_.end()) throw std::out_of_range("unknown rule key '" + key + "'");
    Rules copy = *this;
    copy.values_[key] = value;
    return copy;
}

}  // namespace usted
