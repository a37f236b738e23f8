// ----------------------------------------------------------------------------
// test_rules.cpp    rule-value file reader
// ----------------------------------------------------------------------------
#define BOOST_TEST_MODULE rules
#include <boost/test/unit_test.hpp>

#include <cstdint>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <optional>
#include <set>
#include <sstream>
#include <string>
#include <unistd.h>

#include "rules/rules.h"

using namespace usted;
namespace fs = std::filesystem;

namespace {

const std::string root = USTED_ROOT;
const std::string real_rules = root + "/rules/sg13g2.rules";

std::string case_file(const std::string& name)
{
    return root + "/tests/cases/rules/" + name;
}

// Loads with the kit's real DRC table and returns the error. Fails the test
// when nothing is thrown.
RulesError load_error(const std::string& path)
{
    try {
        Rules::load(path);
    } catch (const RulesError& e) {
        return e;
    }
    BOOST_FAIL("no RulesError from " << path);
    throw std::logic_error("unreachable");
}

bool contains(const std::string& s, const std::string& part)
{
    return s.find(part) != std::string::npos;
}

void check_error(const std::string& name, int line, const std::vector<std::string>& parts)
{
    const std::string path = case_file(name);
    BOOST_REQUIRE_MESSAGE(fs::exists(path), "case file missing: " << path);
    const RulesError e = load_error(path);
    const std::string what = e.what();
    BOOST_TEST_MESSAGE(name << ": " << what);
    BOOST_TEST(e.line == line, name << ": line " << e.line << ", want " << line << " (" << what << ")");
    BOOST_TEST(e.file == path);
    const std::string prefix = path + ":" + std::to_string(line) + ": ";
    BOOST_TEST(what.rfind(prefix, 0) == 0u, "'" << what << "' does not start with '" << prefix << "'");
    for (const auto& p : parts) BOOST_TEST(contains(what, p), "'" << what << "' does not name '" << p << "'");
}

std::string slurp(const std::string& path)
{
    std::ifstream in(path);
    std::stringstream s;
    s << in.rdbuf();
    return s.str();
}

// the kit's figures for the condition keys, which every parse must be given
std::map<std::string, double> with_conditions(std::map<std::string, double> table)
{
    table.emplace("M1.e_w", 0.3);
    table.emplace("M1.e_cr", 1.0);
    return table;
}

// line of the key in the text, 0 if absent
int line_of(const std::string& text, const std::string& key)
{
    std::istringstream in(text);
    int number = 0;
    for (std::string line; std::getline(in, line);) {
        ++number;
        if (line.rfind(key + " ", 0) == 0) return number;
    }
    return 0;
}

// the text with the key's line replaced by "key value"
std::string edit(std::string text, const std::string& key, const std::string& value)
{
    const auto at = text.find("\n" + key + " ");
    if (at == std::string::npos) throw std::logic_error("no key " + key);
    const auto end = text.find('\n', at + 1);
    text.replace(at + 1, end - at - 1, key + " " + value);
    return text;
}

struct EnvGuard {
    std::string name;
    std::optional<std::string> old;
    explicit EnvGuard(std::string n) : name(std::move(n))
    {
        if (const char* v = std::getenv(name.c_str())) old = v;
    }
    ~EnvGuard()
    {
        if (old) ::setenv(name.c_str(), old->c_str(), 1);
        else ::unsetenv(name.c_str());
    }
};

// ----------------------------------------------------------------------------
// Stand-in kit GDS
// ----------------------------------------------------------------------------
struct StandIn {
    std::string name;
    Coord nwell_bottom;
    Coord tap_half;  // of the plain Activ strips across the rails
};

void put(std::string& out, int type, int data, const std::string& body)
{
    const std::size_t length = 4 + body.size();
    out += char(length >> 8);
    out += char(length & 0xFF);
    out += char(type);
    out += char(data);
    out += body;
}

std::string int16(std::initializer_list<int> values)
{
    std::string s;
    for (int v : values) {
        s += char((v >> 8) & 0xFF);
        s += char(v & 0xFF);
    }
    return s;
}

std::string int32(std::initializer_list<Coord> values)
{
    std::string s;
    for (Coord v : values)
        for (int shift = 24; shift >= 0; shift -= 8) s += char((std::uint32_t(std::int32_t(v)) >> shift) & 0xFF);
    return s;
}

void box(std::string& out, GdsLayer layer, Coord x0, Coord y0, Coord x1, Coord y1)
{
    put(out, 0x08, 0x00, "");
    put(out, 0x0D, 0x02, int16({layer.layer}));
    put(out, 0x0E, 0x02, int16({layer.datatype}));
    put(out, 0x10, 0x03, int32({x0, y0, x1, y0, x1, y1, x0, y1, x0, y0}));
    put(out, 0x11, 0x00, "");
}

// one library of 1 nm units holding the cells in the order given
std::string stand_in_gds(const std::vector<StandIn>& cells, bool reference = false)
{
    std::string g;
    put(g, 0x00, 0x02, int16({600}));
    put(g, 0x01, 0x02, int16({0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0}));
    put(g, 0x02, 0x06, "KIT ");
    const unsigned char units[] = {0x3e, 0x41, 0x89, 0x37, 0x4b, 0xc6, 0xa7, 0xf0,
                                   0x39, 0x44, 0xb8, 0x2f, 0xa0, 0x9b, 0x5a, 0x54};
    put(g, 0x03, 0x05, std::string(reinterpret_cast<const char*>(units), sizeof units));
    for (const auto& cell : cells) {
        put(g, 0x05, 0x02, int16({0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0}));
        put(g, 0x06, 0x06, cell.name.size() % 2 ? cell.name + '\0' : cell.name);
        box(g, kit::prBoundary, 0, 0, 1440, 3780);
        box(g, kit::NWell, -240, cell.nwell_bottom, 1680, 4170);
        box(g, kit::Activ, 0, -cell.tap_half, 1440, cell.tap_half);
        box(g, kit::Activ, 0, 3780 - cell.tap_half, 1440, 3780 + cell.tap_half);
        box(g, kit::Activ, 300, 400, 700, 1100);
        if (reference) {
            put(g, 0x0A, 0x00, "");
            put(g, 0x12, 0x06, "KIT ");
            put(g, 0x10, 0x03, int32({0, 0}));
            put(g, 0x11, 0x00, "");
        }
        put(g, 0x07, 0x00, "");
    }
    put(g, 0x04, 0x00, "");
    return g;
}

struct TempFile {
    fs::path path;
    explicit TempFile(const std::string& name, const std::string& bytes)
        : path(fs::temp_directory_path() / ("usted_" + std::to_string(::getpid()) + "_" + name))
    {
        std::ofstream out(path, std::ios::binary);
        out << bytes;
    }
    ~TempFile() { fs::remove(path); }
};

std::string kit_error(const std::string& lef, const std::string& gds)
{
    try {
        read_kit_template(lef, gds);
    } catch (const RulesError& e) {
        return e.what();
    }
    return "";
}

}  // namespace

BOOST_AUTO_TEST_CASE(kit_table_is_present)
{
    // the kit-minimum check cannot run without it: that is a failure
    BOOST_REQUIRE_NO_THROW(Rules::default_kit_table());
    const auto table = Rules::read_kit_table(Rules::default_kit_table());
    BOOST_TEST(table.count("grid") == 1u);
    BOOST_TEST(table.at("M1.a") == 0.16);
    BOOST_TEST(table.at("M2.a") == 0.20);  // from Mn_a
    BOOST_TEST(table.at("M2.b") == 0.21);  // from Mn_b
    BOOST_TEST(table.count("M2.c1") == 0u);
    BOOST_TEST(table.count("LBE.h") == 0u);  // "No value" skipped
}

BOOST_AUTO_TEST_CASE(real_rules_load)
{
    const Rules r = Rules::load(real_rules);
    BOOST_TEST(r.nm("grid") == 5);
    BOOST_TEST(r.grid() == 5);
    BOOST_TEST(r.nm("M1.a") == 160);
    BOOST_TEST(r.nm("M2.c") == 5);
    BOOST_TEST(r.nm("CoreSite.height") == 3780);
    BOOST_TEST(r.um("M2.d") == 0.144);
    BOOST_CHECK_THROW(r.nm("M2.d"), std::domain_error);  // an area, not a length
    BOOST_CHECK_THROW(r.um("M9.a"), std::out_of_range);
    BOOST_CHECK_THROW(r.nm("M9.a"), std::out_of_range);
}

BOOST_AUTO_TEST_CASE(schema_is_the_rule_file)
{
    std::ifstream in(real_rules);
    std::vector<std::string> keys;
    for (std::string line; std::getline(in, line);) {
        line = line.substr(0, line.find('#'));
        std::istringstream ss(line);
        std::string k;
        if (ss >> k) keys.push_back(k);
    }
    BOOST_TEST(keys == Rules::schema(), boost::test_tools::per_element());
}

BOOST_AUTO_TEST_CASE(unknown_key)
{
    check_error("unknown_key.rules", 32, {"M1.z", "unknown"});
}

BOOST_AUTO_TEST_CASE(duplicate_key)
{
    check_error("duplicate_key.rules", 34, {"M1.a", "duplicate", "31", "34"});
}

BOOST_AUTO_TEST_CASE(garbled_numbers)
{
    check_error("garbled_number.rules", 32, {"M1.b", "0.1x6"});
    check_error("empty_value.rules", 32, {"M1.b"});
    check_error("extra_tokens.rules", 32, {"M1.b", "0.20"});
}

BOOST_AUTO_TEST_CASE(missing_keys)
{
    // reported at the last line of the file, naming every missing key
    check_error("missing_key.rules", 54, {"Cnt.e", "Track.M2.pitch", "missing"});
}

BOOST_AUTO_TEST_CASE(below_kit_minimum)
{
    check_error("below_kit_minimum.rules", 31, {"M1.a", "0.155", "0.16", "kit minimum"});
}

BOOST_AUTO_TEST_CASE(off_grid)
{
    check_error("off_grid.rules", 32, {"M1.b", "0.183", "grid"});
    check_error("area_off_grid.rules", 47, {"M2.d", "0.14401", "grid"});
}

BOOST_AUTO_TEST_CASE(kit_minimum_boundary)
{
    const std::string text = slurp(real_rules);
    {
        std::istringstream in(text);
        BOOST_CHECK_NO_THROW(Rules::parse(in, "mem", with_conditions({{"M1.a", 0.16}})));  // equal is fine
    }
    {
        std::istringstream in(text);
        BOOST_CHECK_NO_THROW(Rules::parse(in, "mem", with_conditions({{"M1.a", 0.16 + 1e-10}})));  // within 1e-9
    }
    {
        std::istringstream in(text);
        BOOST_CHECK_THROW(Rules::parse(in, "mem", with_conditions({{"M1.a", 0.165}})), RulesError);
    }
    {
        // keys the table does not hold are not compared
        std::istringstream in(text);
        BOOST_CHECK_NO_THROW(Rules::parse(in, "mem", with_conditions({{"NoSuch.key", 99.0}})));
    }
}

BOOST_AUTO_TEST_CASE(missing_kit_table_fails)
{
    BOOST_CHECK_THROW(Rules::load(real_rules, "/nonexistent/sg13g2_tech_default.json"), std::runtime_error);
    BOOST_CHECK_THROW(Rules::read_kit_table("/nonexistent/sg13g2_tech_default.json"), std::runtime_error);

    EnvGuard guard("PDK_ROOT");
    ::unsetenv("PDK_ROOT");
    BOOST_CHECK_THROW(Rules::default_kit_table(), std::runtime_error);
    BOOST_CHECK_THROW(Rules::load(real_rules), std::runtime_error);
    ::setenv("PDK_ROOT", "/nonexistent_pdk_root", 1);
    BOOST_CHECK_THROW(Rules::default_kit_table(), std::runtime_error);
    BOOST_CHECK_THROW(Rules::load(real_rules), std::runtime_error);
}

BOOST_AUTO_TEST_CASE(kit_table_names)
{
    const fs::path p = fs::temp_directory_path() / ("usted_kit_" + std::to_string(::getpid()) + ".json");
    {
        std::ofstream o(p);
        o << "{\n  \"drc_rules\": {\n    \"grid\": 0.005,\n    \"M1_a\": 0.16,\n    \"Mn_a\": 0.2,\n"
             "    \"M1_e_w\": 0.3,\n    \"LBE_h\": \"No value\",\n    \"Act_d\": 1,\n  }\n}\n";
    }
    const auto t = Rules::read_kit_table(p.string());
    fs::remove(p);
    BOOST_TEST(t.at("grid") == 0.005);
    BOOST_TEST(t.at("M1.a") == 0.16);
    BOOST_TEST(t.at("M2.a") == 0.2);
    BOOST_TEST(t.at("M1.e_w") == 0.3);
    BOOST_TEST(t.at("Act.d") == 1.0);
    BOOST_TEST(t.count("LBE.h") == 0u);
}

BOOST_AUTO_TEST_CASE(snapping)
{
    const Rules r = Rules::load(real_rules);
    BOOST_REQUIRE(r.grid() == 5);
    BOOST_TEST(r.snap_up(0) == 0);
    BOOST_TEST(r.snap_down(0) == 0);
    BOOST_TEST(r.snap_up(155) == 155);
    BOOST_TEST(r.snap_down(155) == 155);
    BOOST_TEST(r.snap_up(156) == 160);
    BOOST_TEST(r.snap_down(156) == 155);
    BOOST_TEST(r.snap_up(159) == 160);
    BOOST_TEST(r.snap_down(159) == 155);
    BOOST_TEST(r.snap_up(-155) == -155);
    BOOST_TEST(r.snap_up(-156) == -155);
    BOOST_TEST(r.snap_down(-156) == -160);
    BOOST_TEST(r.snap_down(-1) == -5);
    BOOST_TEST(r.snap_up(-1) == 0);
}

BOOST_AUTO_TEST_CASE(with_changes_one_key)
{
    const Rules r = Rules::load(real_rules);
    const Rules w = r.with("M1.b", 0.25);
    BOOST_TEST(w.nm("M1.b") == 250);
    BOOST_TEST(r.nm("M1.b") == 180);  // original untouched
    BOOST_TEST(w.nm("M1.a") == r.nm("M1.a"));
    BOOST_CHECK_THROW(r.with("M1.zz", 0.1), std::out_of_range);
}

BOOST_AUTO_TEST_CASE(nm_rounds_to_nearest)
{
    const Rules r = Rules::load(real_rules);
    BOOST_TEST(r.with("M1.b", 0.1804).nm("M1.b") == 180);
    BOOST_TEST(r.with("M1.b", 0.1806).nm("M1.b") == 181);
    BOOST_TEST(r.with("M1.b", 0.144).nm("M1.b") == 144);  // 0.144 * 1000 is not exactly 144 in double
}

BOOST_AUTO_TEST_CASE(parse_from_stream_reports_name)
{
    std::istringstream in("grid 0.005\nM1.a 0.16\n");
    try {
        Rules::parse(in, "inline.rules");
        BOOST_FAIL("no error");
    } catch (const RulesError& e) {
        BOOST_TEST(std::string(e.what()).rfind("inline.rules:2: ", 0) == 0u, e.what());
        BOOST_TEST(contains(e.what(), "Act.a"));
        BOOST_TEST(contains(e.what(), "Track.M2.pitch"));
    }
}

BOOST_AUTO_TEST_CASE(comments_and_blank_lines)
{
    std::string text = "\n# header\n\n" + slurp(real_rules);
    // trailing comment on a value line
    auto pos = text.find("M1.a                0.16");
    BOOST_REQUIRE(pos != std::string::npos);
    text.insert(pos + std::string("M1.a                0.16").size(), "   # kit M1.a");
    std::istringstream in(text);
    const Rules r = Rules::parse(in, "mem", with_conditions({}));
    BOOST_TEST(r.nm("M1.a") == 160);
}

// ----------------------------------------------------------------------------
// Condition keys
// ----------------------------------------------------------------------------
BOOST_AUTO_TEST_CASE(condition_keys_take_the_kit_figure)
{
    const std::string text = slurp(real_rules);
    const auto table = Rules::read_kit_table(Rules::default_kit_table());
    const KitTemplate kit = read_kit_template(kit_files().lef, kit_files().gds);
    BOOST_TEST(table.at("M1.e_w") == 0.3);
    BOOST_TEST(table.at("M1.e_cr") == 1.0);

    // the figures themselves, however written
    const Rules real = Rules::load(real_rules);
    BOOST_TEST(real.nm("M1.e_w") == 300);
    BOOST_TEST(real.nm("M1.e_cr") == 1000);
    for (const auto& [key, value] : std::vector<std::pair<std::string, std::string>>{
             {"M1.e_w", "0.3"}, {"M1.e_w", "3e-1"}, {"M1.e_cr", "1"}, {"M1.e_cr", "1.000"}}) {
        std::istringstream in(edit(text, key, value));
        BOOST_CHECK_NO_THROW(Rules::parse(in, "mem", table, &kit));
    }

    // a grid step either way, refused at the key's line
    struct Case {
        const char* key;
        const char* value;
        const char* figure;
    };
    const Case cases[] = {{"M1.e_w", "0.305", "0.3"},
                          {"M1.e_w", "0.295", "0.3"},
                          {"M1.e_cr", "1.005", "1"},
                          {"M1.e_cr", "0.995", "1"}};
    for (const auto& c : cases) {
        const int line = line_of(text, c.key);
        BOOST_REQUIRE(line > 0);
        std::istringstream in(edit(text, c.key, c.value));
        try {
            Rules::parse(in, "mem", table, &kit);
            BOOST_ERROR(c.key << " " << c.value << " accepted");
        } catch (const RulesError& e) {
            const std::string what = e.what();
            BOOST_TEST(e.line == line, what);
            BOOST_TEST(what.rfind("mem:" + std::to_string(line) + ": ", 0) == 0u, what);
            BOOST_TEST(contains(what, std::string("key '") + c.key + "' = " + c.value), what);
            BOOST_TEST(contains(what, std::string("must equal the kit's ") + c.figure), what);
        }
    }
}

BOOST_AUTO_TEST_CASE(condition_key_without_a_kit_figure_fails)
{
    const std::string text = slurp(real_rules);
    for (const char* key : {"M1.e_w", "M1.e_cr"}) {
        auto table = Rules::read_kit_table(Rules::default_kit_table());
        table.erase(key);
        std::istringstream in(text);
        try {
            Rules::parse(in, "mem", table);
            BOOST_ERROR("no kit figure for " << key << " accepted");
        } catch (const RulesError& e) {
            BOOST_TEST(e.line == line_of(text, key), e.what());
            BOOST_TEST(contains(e.what(), "which the kit table lacks"), e.what());
        }
    }

    // and a parse without any kit table
    std::istringstream in(text);
    BOOST_CHECK_THROW(Rules::parse(in, "mem"), RulesError);
}

// ----------------------------------------------------------------------------
// Values implausibly large against the kit
// ----------------------------------------------------------------------------
BOOST_AUTO_TEST_CASE(value_in_nm_fails)
{
    check_error("nm_value.rules", 5, {"Gat.a", "130", "ten times", "0.13", "values are in um"});
}

BOOST_AUTO_TEST_CASE(ten_times_the_kit_figure)
{
    check_error("ten_times.rules", 5, {"Gat.a", "1.305", "ten times"});
    check_error("zero_figure.rules", 33, {"M1.c", "0.055", "ten grid steps"});
    check_error("no_figure.rules", 46, {"M2.c1", "3.785", "row height 3.78", "sg13g2_stdcell.lef:30"});

    // the limits themselves are accepted
    const std::string text = slurp(real_rules);
    const auto table = Rules::read_kit_table(Rules::default_kit_table());
    const KitTemplate kit = read_kit_template(kit_files().lef, kit_files().gds);
    for (const auto& [key, value] : std::vector<std::pair<std::string, std::string>>{
             {"Gat.a", "1.30"}, {"M1.c", "0.05"}, {"M2.c1", "3.78"}, {"M2.d", "1.44"}}) {
        std::string edited = text;
        const auto at = edited.find("\n" + key + " ");
        BOOST_REQUIRE(at != std::string::npos);
        const auto end = edited.find('\n', at + 1);
        edited.replace(at + 1, end - at - 1, key + " " + value);
        std::istringstream in(edited);
        BOOST_CHECK_NO_THROW(Rules::parse(in, "mem", table, &kit));
    }

    // an area takes the same factor
    std::string area = text;
    area.replace(area.find("M2.d                0.144"), 25, "M2.d                1.441");
    std::istringstream in(area);
    BOOST_CHECK_THROW(Rules::parse(in, "mem", table, &kit), RulesError);

    // a zero figure needs the kit grid
    std::istringstream no_grid(text);
    BOOST_CHECK_THROW(Rules::parse(no_grid, "mem", {{"M1.c", 0.0}}), RulesError);
}

BOOST_AUTO_TEST_CASE(track_value_in_nm_fails)
{
    check_error("track_in_nm.rules", 53, {"Track.M2.pitch", "420", "M2.a + M2.b"});

    // the kit's Metal2 pitch and ten times it load, and just past either fails
    const std::string text = slurp(real_rules);
    const auto table = Rules::read_kit_table(Rules::default_kit_table());
    const KitTemplate kit = read_kit_template(kit_files().lef, kit_files().gds);
    for (const auto& [value, good] : std::vector<std::pair<std::string, bool>>{
             {"0.41", true}, {"4.10", true}, {"0.405", false}, {"4.105", false}}) {
        std::string edited = text;
        const auto at = edited.find("\nTrack.M2.pitch ");
        BOOST_REQUIRE(at != std::string::npos);
        const auto end = edited.find('\n', at + 1);
        edited.replace(at + 1, end - at - 1, "Track.M2.pitch " + value);
        std::istringstream in(edited);
        if (good)
            BOOST_CHECK_NO_THROW(Rules::parse(in, "mem", table, &kit));
        else
            BOOST_CHECK_THROW(Rules::parse(in, "mem", table, &kit), RulesError);
    }
}

// ----------------------------------------------------------------------------
// Template against the kit's CoreSite and cells
// ----------------------------------------------------------------------------
BOOST_AUTO_TEST_CASE(kit_template_figures)
{
    const KitFiles files = kit_files();
    const KitTemplate kit = read_kit_template(files.lef, files.gds);
    BOOST_TEST(kit.site_width.nm == 480);
    BOOST_TEST(kit.site_height.nm == 3780);
    BOOST_TEST(kit.site_width.source == "sg13g2_stdcell.lef:30");
    BOOST_TEST(kit.rail_width.nm == 440);
    BOOST_TEST(kit.tap_height.nm == 300);
    BOOST_TEST(kit.nwell_lowest.nm == 1595);
    BOOST_TEST(kit.nwell_lowest.source == "sg13g2_stdcell.gds sg13g2_dlhq_1");
    BOOST_TEST(kit.nwell_highest.nm == 1750);

    const Rules r = Rules::load(real_rules);
    BOOST_REQUIRE(r.kit());
    BOOST_TEST(r.kit()->nwell_highest.nm == 1750);
}

BOOST_AUTO_TEST_CASE(template_unlike_the_kit_fails)
{
    check_error("site_width.rules", 48, {"CoreSite.width", "0.485", "0.48", "sg13g2_stdcell.lef:30"});
    check_error("site_height.rules", 49, {"CoreSite.height", "3.775", "3.78", "sg13g2_stdcell.lef:30"});
    check_error("rail_width.rules", 50, {"Rail.width", "0.445", "0.44", "sg13g2_stdcell.lef"});
    check_error("tap_height.rules", 51, {"Tap.height", "0.295", "0.3", "sg13g2_stdcell.gds"});
    check_error("nwell_low.rules", 52, {"NWell.y", "1.59", "1.595", "sg13g2_dlhq_1", "1.75"});
    check_error("nwell_high.rules", 52, {"NWell.y", "1.755", "1.595", "1.75"});

    // the ends of the range are accepted
    const auto table = Rules::read_kit_table(Rules::default_kit_table());
    const KitTemplate kit = read_kit_template(kit_files().lef, kit_files().gds);
    for (const char* edge : {"1.595", "1.75"}) {
        std::string text = slurp(real_rules);
        text.replace(text.find("NWell.y             1.75"), 24, std::string("NWell.y ") + edge);
        std::istringstream in(text);
        BOOST_TEST(Rules::parse(in, "mem", table, &kit).um("NWell.y") == std::stod(edge));
    }
}

BOOST_AUTO_TEST_CASE(nwell_range_in_either_order)
{
    const std::string lef = case_file("kit_good.lef");
    for (bool reversed : {false, true}) {
        std::vector<StandIn> cells = {{"low", 1600, 150}, {"high", 1700, 150}};
        if (reversed) std::swap(cells[0], cells[1]);
        TempFile gds("kit.gds", stand_in_gds(cells));
        const KitTemplate kit = read_kit_template(lef, gds.path.string());
        BOOST_TEST(kit.nwell_lowest.nm == 1600);
        BOOST_TEST(kit.nwell_lowest.source == gds.path.filename().string() + " low");
        BOOST_TEST(kit.nwell_highest.nm == 1700);
        BOOST_TEST(kit.nwell_highest.source == gds.path.filename().string() + " high");
        BOOST_TEST(kit.tap_height.nm == 300);
        BOOST_TEST(kit.rail_width.nm == 440);
    }
}

BOOST_AUTO_TEST_CASE(kit_disagreeing_with_itself_fails)
{
    const std::string lef = case_file("kit_good.lef");
    for (bool reversed : {false, true}) {
        std::vector<StandIn> cells = {{"wide_tap", 1750, 150}, {"narrow_tap", 1750, 140}};
        if (reversed) std::swap(cells[0], cells[1]);
        TempFile gds("kit.gds", stand_in_gds(cells));
        const std::string e = kit_error(lef, gds.path.string());
        BOOST_TEST(contains(e, "tap strip height differs"), e);
    }
    TempFile gds("kit.gds", stand_in_gds({{"inv", 1750, 150}}));
    for (const char* name : {"kit_rails_differ.lef", "kit_rails_reversed.lef"}) {
        const std::string e = kit_error(case_file(name), gds.path.string());
        BOOST_TEST(contains(e, "rail width differs"), name << ": " << e);
        BOOST_TEST(contains(e, "kit_inv"), e);
        BOOST_TEST(contains(e, "kit_nand"), e);
    }
}

BOOST_AUTO_TEST_CASE(missing_or_garbled_kit_fails)
{
    TempFile good("kit.gds", stand_in_gds({{"inv", 1750, 150}}));
    BOOST_CHECK_NO_THROW(read_kit_template(case_file("kit_good.lef"), good.path.string()));

    BOOST_TEST(contains(kit_error(case_file("kit_no_site.lef"), good.path.string()), "no SITE CoreSite"));
    BOOST_TEST(contains(kit_error(case_file("kit_garbled_size.lef"), good.path.string()), "kit_garbled_size.lef:10:"));
    BOOST_TEST(contains(kit_error(case_file("kit_no_rails.lef"), good.path.string()), "no macro has full-width"));

    std::string bytes = stand_in_gds({{"inv", 1750, 150}});
    TempFile truncated("truncated.gds", bytes.substr(0, bytes.size() - 10));
    BOOST_TEST(contains(kit_error(case_file("kit_good.lef"), truncated.path.string()), "kit GDS at byte"));
    TempFile referenced("referenced.gds", stand_in_gds({{"inv", 1750, 150}}, true));
    BOOST_TEST(contains(kit_error(case_file("kit_good.lef"), referenced.path.string()), "places another structure"));
    TempFile empty("empty.gds", stand_in_gds({}));
    BOOST_TEST(contains(kit_error(case_file("kit_good.lef"), empty.path.string()), "no kit cell draws NWell"));

    // a kit that is not on this machine
    const fs::path nokit = fs::temp_directory_path() / "nokit";
    BOOST_TEST(contains(kit_error((nokit / "sg13g2_stdcell.lef").string(), good.path.string()), "cannot open kit LEF"));
    BOOST_TEST(contains(kit_error(case_file("kit_good.lef"), (nokit / "sg13g2_stdcell.gds").string()),
                        "cannot open kit GDS"));
    KitFiles files = kit_files();
    files.gds = (nokit / "sg13g2_stdcell.gds").string();
    BOOST_CHECK_THROW(Rules::load(real_rules, files), RulesError);
    files = kit_files();
    files.lef = (nokit / "sg13g2_stdcell.lef").string();
    BOOST_CHECK_THROW(Rules::load(real_rules, files), RulesError);

    EnvGuard guard("PDK_ROOT");
    ::setenv("PDK_ROOT", nokit.c_str(), 1);
    BOOST_CHECK_THROW(Rules::load(real_rules), std::runtime_error);
    ::unsetenv("PDK_ROOT");
    BOOST_CHECK_THROW(kit_files(), std::runtime_error);
}
