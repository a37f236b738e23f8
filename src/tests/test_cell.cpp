// ----------------------------------------------------------------------------
// test_cell.cpp    whole cells through placement and routing
// ----------------------------------------------------------------------------
#define BOOST_TEST_MODULE cell
#include <boost/test/included/unit_test.hpp>

#include <filesystem>
#include <string>

#include "cell/build.h"

using namespace usted;
namespace fs = std::filesystem;

namespace {
const std::string root = USTED_ROOT;
}

BOOST_AUTO_TEST_CASE(inverter_fits_three_sites) {
    Rules r = Rules::load(root + "/rules/sg13g2.rules");
    CellViews v = build_cell(load_stick(root + "/cells/usted_inv_1/usted_inv_1.stk"), r);
    BOOST_TEST(v.lef.width == 3 * r.nm("CoreSite.width"));
    BOOST_TEST(v.lef.pins.size() == 4u);
    for (const auto& pin : v.lef.pins) BOOST_TEST(!pin.ports.empty());
}

BOOST_AUTO_TEST_CASE(failed_cell_writes_nothing) {
    fs::path out = fs::temp_directory_path() / "usted_test_cell";
    fs::remove_all(out);
    fs::path fake = out / "root";
    fs::create_directories(fake / "rules");
    fs::create_directories(fake / "cells" / "case_too_narrow");
    fs::copy_file(root + "/rules/sg13g2.rules", fake / "rules" / "sg13g2.rules");
    fs::copy_file(root + "/tests/cases/stick/too_narrow.stk", fake / "cells" / "case_too_narrow" / "case_too_narrow.stk");
    BOOST_CHECK_THROW(write_cell(fake.string(), "case_too_narrow", (out / "build").string()), std::exception);
    BOOST_TEST(!fs::exists(out / "build" / "gds" / "case_too_narrow.gds"));
    BOOST_TEST(!fs::exists(out / "build" / "lef" / "case_too_narrow.lef"));
    fs::remove_all(out);
}

BOOST_AUTO_TEST_CASE(pin_search_finds_routable_bars) {
    Rules r = Rules::load(root + "/rules/sg13g2.rules");
    Stick s = load_stick(root + "/cells/usted_inv_1/usted_inv_1.stk");
    for (auto& pin : s.pins) pin.bar = false;
    Stick placed = place_pins(s, r);
    for (const auto& pin : placed.pins) {
        BOOST_TEST(pin.bar);
        BOOST_TEST(pin.slot0 == pin.slot1);
        BOOST_TEST(pin.track1 == pin.track0 + 1);
    }
    BOOST_CHECK_NO_THROW(build_cell(placed, r));
}
