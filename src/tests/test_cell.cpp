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
        bool upright = pin.slot0 == pin.slot1 && pin.track1 == pin.track0 + 1;
        bool flat = pin.track0 == pin.track1 && pin.slot1 == pin.slot0 + 1;
        BOOST_TEST((upright || flat), pin.net);
    }
    BOOST_CHECK_NO_THROW(build_cell(placed, r));
}

BOOST_AUTO_TEST_CASE(metal2_phases_at_their_limits) {
    // 0.42 um tracks on 0.48 um sites: 7 phases, one to every 0.06 um
    Rules r = Rules::load(root + "/rules/sg13g2.rules");
    BOOST_TEST(metal2_phase_count(r) == 7);
    BOOST_TEST(metal2_phases({0, 0, 360, 0}, r) == 7);
    BOOST_TEST(metal2_phases({5, 0, 365, 0}, r) == 6);
    BOOST_TEST(metal2_phases({5, 0, 420, 0}, r) == 7);
    BOOST_TEST(metal2_phases({60, 0, 60, 0}, r) == 1);
    BOOST_TEST(metal2_phases({65, 0, 115, 0}, r) == 0);
    BOOST_TEST(metal2_phases({-65, 0, -5, 0}, r) == 1);
    BOOST_TEST(metal2_phases({-4000, 0, 4000, 0}, r) == 7);

    // a 0.21 um upright bar meets 3 or 4 phases, a two-slot flat bar all 7
    BOOST_TEST(metal2_phases({3785, 0, 3995, 0}, r) == 3);
    BOOST_TEST(metal2_phases({3775, 0, 3985, 0}, r) == 4);
    BOOST_TEST(metal2_phases({3785, 0, 4250, 0}, r) == 7);
}

BOOST_AUTO_TEST_CASE(metal2_phases_need_a_pitch) {
    Rules r = Rules::load(root + "/rules/sg13g2.rules");
    BOOST_CHECK_THROW(metal2_phase_count(r.with("Track.M2.pitch", 0)), std::exception);
    BOOST_CHECK_THROW(metal2_phases({0, 0, 420, 0}, r.with("Track.M2.pitch", 0)), std::exception);
    BOOST_TEST(metal2_phase_count(r.with("Track.M2.pitch", 0.48)) == 1);
    BOOST_TEST(metal2_phase_count(r.with("Track.M2.pitch", 0.40)) == 5);
}

BOOST_AUTO_TEST_CASE(pin_search_prefers_bars_in_every_phase) {
    // the inverter has room for flat bars, which meet all 7 phases
    Rules r = Rules::load(root + "/rules/sg13g2.rules");
    Stick s = load_stick(root + "/cells/usted_inv_1/usted_inv_1.stk");
    for (auto& pin : s.pins) pin.bar = false;
    Stick placed = place_pins(s, r);
    Placement p = place(placed, r);
    int bars = 0;
    for (const auto& shape : p.reserved) {
        BOOST_TEST(metal2_phases(shape.rect, r) == 7, shape.net);
        ++bars;
    }
    BOOST_TEST(bars == int(placed.pins.size()));
}
