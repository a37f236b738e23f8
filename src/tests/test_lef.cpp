// ----------------------------------------------------------------------------
// test_lef.cpp    LEF macro writer
// ----------------------------------------------------------------------------
#define BOOST_TEST_MODULE lef
#include <boost/test/unit_test.hpp>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <unistd.h>
#include <vector>

#include "lef/lef.h"

using namespace usted;

namespace {

std::vector<std::string> lines_of(const std::string& text)
{
    std::vector<std::string> v;
    std::istringstream in(text);
    for (std::string l; std::getline(in, l);) v.push_back(l);
    return v;
}

std::string lef_text(const LefMacro& m)
{
    std::ostringstream s;
    write_lef(m, s);
    return s.str();
}

LefMacro inverter()
{
    LefMacro m;
    m.name = "usted_inv_1";
    m.width = 1440;
    m.height = 3780;
    m.pins.push_back({"A", "INPUT", "SIGNAL", false, {{"Metal1", {310, 1520, 625, 1850}}}});
    m.pins.push_back({"Y", "OUTPUT", "SIGNAL", false,
                      {{"Metal1", {855, 610, 1085, 3175}}, {"Metal2", {855, 1500, 1440, 1700}}}});
    m.pins.push_back({"VDD", "INOUT", "POWER", true, {{"Metal1", {0, 3560, 1440, 4000}}}});
    m.pins.push_back({"VSS", "INOUT", "GROUND", true, {{"Metal1", {0, -220, 1440, 220}}}});
    m.obs.push_back({"Metal1", {255, 2210, 515, 3125}});
    m.obs.push_back({"Metal1", {1000, 1000, 1200, 1200}});
    return m;
}

}  // namespace

BOOST_AUTO_TEST_CASE(macro_text_line_by_line)
{
    const auto got = lines_of(lef_text(inverter()));
    const std::vector<std::string> want = {
        "VERSION 5.8 ;",
        "BUSBITCHARS \"[]\" ;",
        "DIVIDERCHAR \"/\" ;",
        "",
        "MACRO usted_inv_1",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        "  FOREIGN usted_inv_1 0 0 ;",
        "  SIZE 1.44 BY 3.78 ;",
        "  SYMMETRY X Y ;",
        "  SITE CoreSite ;",
        "  PIN A",
        "    DIRECTION INPUT ;",
        "    USE SIGNAL ;",
        "    PORT",
        "      LAYER Metal1 ;",
        "        RECT 0.31 1.52 0.625 1.85 ;",
        "    END",
        "  END A",
        "  PIN Y",
        "    DIRECTION OUTPUT ;",
        "    USE SIGNAL ;",
        "    PORT",
        "      LAYER Metal1 ;",
        "        RECT 0.855 0.61 1.085 3.175 ;",
        "      LAYER Metal2 ;",
        "        RECT 0.855 1.5 1.44 1.7 ;",
        "    END",
        "  END Y",
        "  PIN VDD",
        "    DIRECTION INOUT ;",
        "    USE POWER ;",
        "    SHAPE ABUTMENT ;",
        "    PORT",
        "      LAYER Metal1 ;",
        "        RECT 0 3.56 1.44 4 ;",
        "    END",
        "  END VDD",
        "  PIN VSS",
        "    DIRECTION INOUT ;",
        "    USE GROUND ;",
        "    SHAPE ABUTMENT ;",
        "    PORT",
        "      LAYER Metal1 ;",
        "        RECT 0 -0.22 1.44 0.22 ;",
        "    END",
        "  END VSS",
        "  OBS",
        "    LAYER Metal1 ;",
        "      RECT 0.255 2.21 0.515 3.125 ;",
        "      RECT 1 1 1.2 1.2 ;",
        "  END",
        "END usted_inv_1",
        "",
        "END LIBRARY",
    };
    BOOST_TEST(got.size() == want.size());
    for (std::size_t i = 0; i < std::min(got.size(), want.size()); ++i)
        BOOST_TEST(got[i] == want[i], "line " << i + 1 << ": got '" << got[i] << "' want '" << want[i] << "'");
}

BOOST_AUTO_TEST_CASE(numbers_have_no_trailing_zeros)
{
    LefMacro m;
    m.name = "n";
    m.width = 480;
    m.height = 3780;
    m.pins.push_back({"A", "INPUT", "SIGNAL", false, {{"Metal1", {255, 0, 1005, 2000}}}});
    const auto got = lines_of(lef_text(m));
    BOOST_TEST((std::find(got.begin(), got.end(), "  SIZE 0.48 BY 3.78 ;") != got.end()));
    BOOST_TEST((std::find(got.begin(), got.end(), "        RECT 0.255 0 1.005 2 ;") != got.end()));
}

BOOST_AUTO_TEST_CASE(pins_keep_their_order)
{
    LefMacro m = inverter();
    std::swap(m.pins[0], m.pins[3]);
    const auto got = lines_of(lef_text(m));
    std::vector<std::string> pins;
    for (const auto& l : got)
        if (l.rfind("  PIN ", 0) == 0) pins.push_back(l.substr(6));
    BOOST_TEST((pins == std::vector<std::string>{"VSS", "Y", "VDD", "A"}));
}

BOOST_AUTO_TEST_CASE(pin_without_port_throws)
{
    LefMacro m = inverter();
    m.pins[1].ports.clear();
    std::ostringstream s;
    BOOST_CHECK_THROW(write_lef(m, s), std::runtime_error);
    BOOST_TEST(s.str().empty());  // nothing half-written
}

BOOST_AUTO_TEST_CASE(bad_input_throws)
{
    std::ostringstream s;
    {
        LefMacro m = inverter();
        m.pins[0].ports[0].rect = {100, 100, 100, 200};
        BOOST_CHECK_THROW(write_lef(m, s), std::runtime_error);
    }
    {
        LefMacro m = inverter();
        m.obs[0].rect = {300, 100, 200, 200};
        BOOST_CHECK_THROW(write_lef(m, s), std::runtime_error);
    }
    {
        LefMacro m = inverter();
        m.pins[0].use = "SIGNALS";
        BOOST_CHECK_THROW(write_lef(m, s), std::runtime_error);
    }
    {
        LefMacro m = inverter();
        m.pins[0].direction = "IN";
        BOOST_CHECK_THROW(write_lef(m, s), std::runtime_error);
    }
    {
        LefMacro m = inverter();
        m.pins[0].ports[0].layer = "metal1";
        BOOST_CHECK_THROW(write_lef(m, s), std::runtime_error);
    }
    {
        LefMacro m = inverter();
        m.pins[1].name = "A";
        BOOST_CHECK_THROW(write_lef(m, s), std::runtime_error);
    }
    {
        LefMacro m = inverter();
        m.name = "";
        BOOST_CHECK_THROW(write_lef(m, s), std::runtime_error);
    }
    BOOST_TEST(s.str().empty());
}

BOOST_AUTO_TEST_CASE(file_output_matches_stream)
{
    namespace fs = std::filesystem;
    const LefMacro m = inverter();
    const fs::path p = fs::temp_directory_path() / ("usted_test_lef_" + std::to_string(::getpid()) + ".lef");
    write_lef(m, p.string());
    std::ifstream in(p);
    std::stringstream s;
    s << in.rdbuf();
    in.close();
    fs::remove(p);
    BOOST_TEST(s.str() == lef_text(m));
    BOOST_CHECK_THROW(write_lef(m, std::string("/nonexistent_dir_usted/x.lef")), std::runtime_error);
}
