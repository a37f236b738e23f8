// ----------------------------------------------------------------------------
// test_rules.cpp    rule-value file reader
// ----------------------------------------------------------------------------
#define BOOST_TEST_MODULE rules
#include <boost/test/included/unit_test.hpp>

#include <cstdlib>
#include <filesystem>
#include <fstream>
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
    check_error("missing_key.rules", 51, {"Cnt.e", "Track.M2.pitch", "missing"});
}

BOOST_AUTO_TEST_CASE(below_kit_minimum)
{
    check_error("below_kit_minimum.rules", 31, {"M1.a", "0.155", "0.16", "kit minimum"});
}

BOOST_AUTO_TEST_CASE(off_grid)
{
    check_error("off_grid.rules", 32, {"M1.b", "0.183", "grid"});
    check_error("area_off_grid.rules", 44, {"M2.d", "0.14401", "grid"});
}

BOOST_AUTO_TEST_CASE(kit_minimum_boundary)
{
    const std::string text = slurp(real_rules);
    {
        std::istringstream in(text);
        BOOST_CHECK_NO_THROW(Rules::parse(in, "mem", {{"M1.a", 0.16}}));  // equal is fine
    }
    {
        std::istringstream in(text);
        BOOST_CHECK_NO_THROW(Rules::parse(in, "mem", {{"M1.a", 0.16 + 1e-10}}));  // within 1e-9
    }
    {
        std::istringstream in(text);
        BOOST_CHECK_THROW(Rules::parse(in, "mem", {{"M1.a", 0.165}}), RulesError);
    }
    {
        // keys the table does not hold are not compared
        std::istringstream in(text);
        BOOST_CHECK_NO_THROW(Rules::parse(in, "mem", {{"NoSuch.key", 99.0}}));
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
    const Rules r = Rules::parse(in, "mem");
    BOOST_TEST(r.nm("M1.a") == 160);
}
