// ----------------------------------------------------------------------------
// test_cell.cpp    whole cells through placement and routing
// ----------------------------------------------------------------------------
#define BOOST_TEST_MODULE cell
#include <boost/test/included/unit_test.hpp>

#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

#include "cell/build.h"
#include "cell/cdl.h"

using namespace usted;
namespace fs = std::filesystem;

namespace {

const std::string root = USTED_ROOT;

std::string case_path(const std::string& name) { return root + "/tests/cases/" + name; }

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// the error of checking a stick file's pins against a schematic
std::string pins_error(const std::string& stick, const std::string& cdl, const std::string& cell) {
    try {
        check_pins(load_stick(case_path("stick/" + stick)), read_subckt(case_path("stick/" + cdl), cell));
    } catch (const StickError& e) {
        return e.what();
    }
    return "";
}

bool starts(const std::string& text, const std::string& file, int line) {
    return text.rfind(file + ":" + std::to_string(line) + ": ", 0) == 0;
}

// A root with one cell, built from case files. Returns write_cell's error,
// and checks that no view was left behind.
std::string write_error(const std::string& rules, const std::string& stick, const std::string& cdl,
                        const std::string& cell) {
    fs::path out = fs::temp_directory_path() / ("usted_test_cell_" + cell);
    fs::remove_all(out);
    fs::path fake = out / "root";
    fs::create_directories(fake / "rules");
    fs::create_directories(fake / "cells" / cell);
    fs::copy_file(rules, fake / "rules" / "sg13g2.rules");
    fs::copy_file(stick, fake / "cells" / cell / (cell + ".stk"));
    if (!cdl.empty()) fs::copy_file(cdl, fake / "cells" / cell / (cell + ".cdl"));
    std::string error;
    try {
        write_cell(fake.string(), cell, (out / "build").string());
    } catch (const std::exception& e) {
        error = e.what();
    }
    BOOST_TEST(!fs::exists(out / "build" / "gds" / (cell + ".gds")));
    BOOST_TEST(!fs::exists(out / "build" / "lef" / (cell + ".lef")));
    fs::remove_all(out);
    // the messages name the copies, by their place under the root
    const std::string prefix = (fake / "").string();
    for (auto at = error.find(prefix); at != std::string::npos; at = error.find(prefix))
        error.erase(at, prefix.size());
    return error;
}

}  // namespace

BOOST_AUTO_TEST_CASE(inverter_fits_three_sites) {
    Rules r = Rules::load(root + "/rules/sg13g2.rules");
    CellViews v = build_cell(load_stick(root + "/cells/usted_inv_1/usted_inv_1.stk"), r);
    BOOST_TEST(v.lef.width == 3 * r.nm("CoreSite.width"));
    BOOST_TEST(v.lef.pins.size() == 4u);
    for (const auto& pin : v.lef.pins) BOOST_TEST(!pin.ports.empty());
}

BOOST_AUTO_TEST_CASE(failed_cell_writes_nothing) {
    std::string e = write_error(root + "/rules/sg13g2.rules", case_path("stick/too_narrow.stk"),
                                case_path("stick/too_narrow.cdl"), "case_too_narrow");
    BOOST_TEST(has(e, "needs 3 sites, 2 given"), e);
}

// ----------------------------------------------------------------------------
// Schematic ports
// ----------------------------------------------------------------------------
BOOST_AUTO_TEST_CASE(own_cells_match_their_schematics) {
    for (const char* cell : {"usted_inv_1", "usted_nand2_1", "usted_xor2_1"}) {
        const std::string base = root + "/cells/" + cell + "/" + cell;
        BOOST_CHECK_NO_THROW(check_pins(load_stick(base + ".stk"), read_subckt(base + ".cdl", cell)));
    }
    Subckt continued = read_subckt(case_path("stick/continued_ports.cdl"), "usted_inv_1");
    BOOST_TEST(continued.line == 2);
    BOOST_TEST(continued.ports == (std::vector<std::string>{"A", "Y", "VDD", "VSS"}), boost::test_tools::per_element());
}

BOOST_AUTO_TEST_CASE(port_without_pin_fails) {
    std::string e = pins_error("port_without_pin.stk", "port_without_pin.cdl", "case_port_without_pin");
    BOOST_TEST(starts(e, case_path("stick/port_without_pin.cdl"), 2), e);
    BOOST_TEST(has(e, "port Y has no pin line in " + case_path("stick/port_without_pin.stk")), e);
}

BOOST_AUTO_TEST_CASE(pin_not_a_port_fails) {
    std::string e = pins_error("pin_not_port.stk", "pin_not_port.cdl", "case_pin_not_port");
    BOOST_TEST(starts(e, case_path("stick/pin_not_port.stk"), 7), e);
    BOOST_TEST(has(e, "pin Y is not a port of case_pin_not_port (pin_not_port.cdl:2)"), e);
}

BOOST_AUTO_TEST_CASE(supply_not_a_port_fails) {
    std::string e = pins_error("supply_not_port.stk", "supply_not_port.cdl", "case_supply_not_port");
    BOOST_TEST(starts(e, case_path("stick/supply_not_port.cdl"), 2), e);
    BOOST_TEST(has(e, "supply VSS is not a port"), e);
}

BOOST_AUTO_TEST_CASE(missing_or_garbled_schematic_fails) {
    std::string e = pins_error("pin_not_port.stk", "no_subckt.cdl", "case_pin_not_port");
    BOOST_TEST(starts(e, case_path("stick/no_subckt.cdl"), 5), e);
    BOOST_TEST(has(e, "no .SUBCKT case_pin_not_port"), e);
    e = pins_error("pin_not_port.stk", "absent.cdl", "case_pin_not_port");
    BOOST_TEST(starts(e, case_path("stick/absent.cdl"), 0), e);
    BOOST_TEST(has(e, "cannot open"), e);
    BOOST_CHECK_THROW(read_subckt(root + "/cells/usted_inv_1/usted_inv_1.stk", "usted_inv_1"), StickError);

    const fs::path temp = fs::temp_directory_path() / "usted_test_cell_garbled.cdl";
    for (const char* text : {".SUBCKT c A VDD VSS\n.ENDS\n.SUBCKT c A VDD VSS\n.ENDS\n",
                             ".SUBCKT c A A VDD VSS\n.ENDS\n", ".SUBCKT c\n.ENDS\n", "+ A VDD VSS\n"}) {
        std::ofstream(temp) << text;
        BOOST_CHECK_THROW(read_subckt(temp.string(), "c"), StickError);
    }
    std::ofstream(temp) << ".SUBCKT c A VDD VSS w=1u\n.ENDS\n";
    BOOST_TEST(read_subckt(temp.string(), "c").ports.size() == 3u);
    fs::remove(temp);
}

// ----------------------------------------------------------------------------
// Whole cell, as usted-cell runs it
// ----------------------------------------------------------------------------
BOOST_AUTO_TEST_CASE(bad_inputs_stop_the_cell) {
    const std::string rules = root + "/rules/sg13g2.rules";
    const std::string inv = root + "/cells/usted_inv_1/usted_inv_1";
    std::string e = write_error(rules, case_path("stick/port_without_pin.stk"), case_path("stick/port_without_pin.cdl"),
                                "case_port_without_pin");
    BOOST_TEST(starts(e, "cells/case_port_without_pin/case_port_without_pin.cdl", 2), e);
    e = write_error(rules, case_path("stick/pin_not_port.stk"), "", "case_pin_not_port");
    BOOST_TEST(starts(e, "cells/case_pin_not_port/case_pin_not_port.cdl", 0), e);
    e = write_error(rules, case_path("stick/supply_sides.stk"), "", "case_supply_sides");
    BOOST_TEST(starts(e, "cells/case_supply_sides/case_supply_sides.stk", 4), e);
    e = write_error(rules, case_path("stick/nwell_high.stk"), case_path("stick/nwell_high.cdl"), "case_nwell_high");
    BOOST_TEST(starts(e, "cells/case_nwell_high/case_nwell_high.stk", 3), e);
    // a value in nm is blamed on the rule file, not on the stick file
    e = write_error(case_path("rules/nm_value.rules"), inv + ".stk", inv + ".cdl", "usted_inv_1");
    BOOST_TEST(starts(e, "rules/sg13g2.rules", 5), e);
    BOOST_TEST(has(e, "Gat.a"), e);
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
