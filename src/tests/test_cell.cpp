// ----------------------------------------------------------------------------
// test_cell.cpp    whole cells through placement and routing
// ----------------------------------------------------------------------------
#define BOOST_TEST_MODULE cell
#include <boost/test/unit_test.hpp>

#include <filesystem>
#include <fstream>
#include <sstream>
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
                        const std::string& cell, const std::vector<std::string>& used = {}) {
    fs::path out = fs::temp_directory_path() / ("usted_test_cell_" + cell);
    fs::remove_all(out);
    fs::path fake = out / "root";
    fs::create_directories(fake / "rules");
    fs::create_directories(fake / "cells" / cell);
    fs::copy_file(rules, fake / "rules" / "sg13g2.rules");
    fs::copy_file(stick, fake / "cells" / cell / (cell + ".stk"));
    if (!cdl.empty()) fs::copy_file(cdl, fake / "cells" / cell / (cell + ".cdl"));
    // stick files that 'use' statements read
    for (const auto& other : used) {
        fs::create_directories(fake / "cells" / other);
        fs::copy_file(root + "/cells/" + other + "/" + other + ".stk", fake / "cells" / other / (other + ".stk"));
    }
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

// ----------------------------------------------------------------------------
// Schematic transistors
// ----------------------------------------------------------------------------
namespace {

// the error of checking an inline stick file against an inline schematic
std::string devices_error(const std::string& stick, const std::string& cdl) {
    const fs::path temp = fs::temp_directory_path() / "usted_test_cell_devices.cdl";
    std::ofstream(temp) << cdl;
    std::istringstream in(stick);
    std::string error;
    try {
        check_devices(parse_stick(in, "inline.stk"), read_subckt(temp.string(), "c"));
    } catch (const StickError& e) {
        error = e.what();
    }
    fs::remove(temp);
    return error;
}

const std::string inverter_cdl = ".SUBCKT c A Y VDD VSS\n"
                                 "MN0 Y A VSS VSS sg13_lv_nmos w=0.47u l=0.20u\n"
                                 "MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n"
                                 ".ENDS\n";

std::string inverter_stick(const std::string& n_line, const std::string& p_line) {
    return "cell c\nnets A Y\n" + n_line + "\n" + p_line + "\nend\n";
}

const std::string n_line = "device MN0 0 n A 0.47 0.20 VSS Y";
const std::string p_line = "device MP0 0 p A 1.12 0.13 Y VDD";

}  // namespace

BOOST_AUTO_TEST_CASE(own_cells_match_their_transistors) {
    for (const char* cell : {"usted_inv_1", "usted_nand2_1", "usted_xor2_1", "usted_clkdly_1", "usted_tedl_1"}) {
        const std::string base = root + "/cells/" + cell + "/" + cell;
        BOOST_CHECK_NO_THROW(check_devices(load_stick(base + ".stk"), read_subckt(base + ".cdl", cell)));
    }
    BOOST_TEST(devices_error(inverter_stick(n_line, p_line), inverter_cdl) == "");
    // two fingers of 0.56 um make MP0
    BOOST_TEST(devices_error("cell c\nnets A Y\n" + n_line + "\ndevice MP0a 0 p A 0.56 0.13 Y VDD\n" +
                                 "device MP0b 1 p A 0.56 0.13 VDD Y\nend\n",
                             inverter_cdl) == "");
}

BOOST_AUTO_TEST_CASE(transistor_mismatches_name_the_line) {
    auto error = [&](const std::string& n, const std::string& p) { return devices_error(inverter_stick(n, p), inverter_cdl); };
    std::string e = error(n_line, "device MP0 1 n A 1.12 0.13 Y VDD");
    BOOST_TEST(has(e, "inline.stk:4: MP0 on n diffusion, but MP0 is a PMOS (usted_test_cell_devices.cdl:3)"), e);
    e = error("device MN0 0 n Y 0.47 0.20 VSS A", p_line);
    BOOST_TEST(has(e, "inline.stk:3: MN0 gate on Y"), e);
    e = error("device MN0 0 n A 0.47 0.20 VDD Y", p_line);
    BOOST_TEST(has(e, "inline.stk:3: MN0 joins VDD and Y"), e);
    e = error("device MN0 0 n A 0.47 0.13 VSS Y", p_line);
    BOOST_TEST(has(e, "inline.stk:3: MN0 length differs"), e);
    e = error("device MN9 0 n A 0.47 0.20 VSS Y", p_line);
    BOOST_TEST(has(e, "inline.stk:3: MN9 is no transistor of c"), e);
    // a lowercase suffix marks a finger, an uppercase one another device
    e = error("device MN0A 0 n A 0.47 0.20 VSS Y", p_line);
    BOOST_TEST(has(e, "inline.stk:3: MN0A is no transistor"), e);
}

BOOST_AUTO_TEST_CASE(finger_widths_must_add_up) {
    // 0.56 + 0.55 is 0.01 um short, 0.56 + 0.57 as much over
    for (const char* second : {"0.55", "0.57"}) {
        std::string e = devices_error("cell c\nnets A Y\n" + n_line + "\ndevice MP0a 0 p A 0.56 0.13 Y VDD\n" +
                                          "device MP0b 1 p A " + second + " 0.13 VDD Y\nend\n",
                                      inverter_cdl);
        BOOST_TEST(has(e, "inline.stk:5: widths of MP0 add up to"), e);
    }
}

BOOST_AUTO_TEST_CASE(schematic_transistor_without_device_fails) {
    std::string e = devices_error("cell c\nnets A Y\n" + n_line + "\nend\n", inverter_cdl);
    BOOST_TEST(has(e, "usted_test_cell_devices.cdl:3: MP0 has no device line in inline.stk"), e);
}

BOOST_AUTO_TEST_CASE(garbled_transistor_cards_fail) {
    const std::string stick = inverter_stick(n_line, p_line);
    for (const char* card : {"MP0 Y A VDD VDD sg13_lv_pmos w=1.12x l=0.13u\n", "MP0 Y A VDD VDD sg13_lv_pmos l=0.13u\n",
                             "MP0 Y A VDD VDD sg13_res w=1.12u l=0.13u\n", "MP0 Y A VDD VDD\n",
                             "MP0 Y A VDD VDD sg13_lv_pmos w=0.56u l=0.13u m=2\n"}) {
        std::string e = devices_error(stick, ".SUBCKT c A Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=0.47u l=0.20u\n" +
                                                 std::string(card) + ".ENDS\n");
        BOOST_TEST(has(e, "usted_test_cell_devices.cdl:3: "), card << ": " << e);
    }
    std::string e = devices_error(stick, ".SUBCKT c A Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=0.47u l=0.20u\n");
    BOOST_TEST(has(e, "has no .ENDS"), e);
    // sizes in nm read as well as in um
    BOOST_TEST(devices_error(stick, ".SUBCKT c A Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=470n l=200n\n"
                                    "MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n.ENDS\n") == "");
}

BOOST_AUTO_TEST_CASE(latch_with_a_net_left_out_is_refused) {
    const std::string tedl = root + "/cells/usted_tedl_1/usted_tedl_1";
    std::string e = write_error(root + "/rules/sg13g2.rules", case_path("stick/tedl_missing_net.stk"), tedl + ".cdl",
                                "usted_tedl_1", {"usted_clkdly_1"});
    BOOST_TEST(starts(e, "cells/usted_tedl_1/usted_tedl_1.stk", 63), e);
    BOOST_TEST(has(e, "unknown net 'pulse'"), e);
}

BOOST_AUTO_TEST_CASE(latch_with_a_device_on_the_wrong_diffusion_is_refused) {
    const std::string tedl = root + "/cells/usted_tedl_1/usted_tedl_1";
    std::string e = write_error(root + "/rules/sg13g2.rules", case_path("stick/tedl_wrong_diffusion.stk"),
                                tedl + ".cdl", "usted_tedl_1", {"usted_clkdly_1"});
    BOOST_TEST(starts(e, "cells/usted_tedl_1/usted_tedl_1.stk", 86), e);
    BOOST_TEST(has(e, "MPX2b on n diffusion, but MPX2 is a PMOS (usted_tedl_1.cdl:37)"), e);
}

// ----------------------------------------------------------------------------
// Cells that use other cells
// ----------------------------------------------------------------------------
BOOST_AUTO_TEST_CASE(cell_with_a_used_cell_matches_its_schematic_and_routes) {
    Rules r = Rules::load(root + "/rules/sg13g2.rules");
    const Stick s = load_stick(case_path("stick/use/A/A.stk"));
    const Subckt schematic = read_subckt(case_path("stick/use/A/A.cdl"), "A");
    BOOST_CHECK_NO_THROW(check_pins(s, schematic));
    BOOST_CHECK_NO_THROW(check_devices(s, schematic));
    CellViews v = build_cell(s, r);
    BOOST_TEST(v.lef.width == 6 * r.nm("CoreSite.width"));
    BOOST_TEST(v.lef.pins.size() == 4u);
    for (const auto& pin : v.lef.pins) BOOST_TEST(!pin.ports.empty());
    BOOST_CHECK_NO_THROW(check_cut_spacing(v.placement.shapes, v.routed.shapes, r));
}

BOOST_AUTO_TEST_CASE(used_device_without_a_schematic_transistor_fails) {
    // the schematic of A without MN1U, which the stick file takes from B
    const fs::path temp = fs::temp_directory_path() / "usted_test_cell_use.cdl";
    std::ifstream in(case_path("stick/use/A/A.cdl"));
    std::ofstream out(temp);
    std::string line;
    while (std::getline(in, line))
        if (line.rfind("MN1U", 0) != 0) out << line << "\n";
    out.close();
    std::string e;
    try {
        check_devices(load_stick(case_path("stick/use/A/A.stk")), read_subckt(temp.string(), "A"));
    } catch (const StickError& error) {
        e = error.what();
    }
    fs::remove(temp);
    BOOST_TEST(starts(e, case_path("stick/use/A/A.stk"), 4), e);
    BOOST_TEST(has(e, "MN1U is no transistor of A"), e);
}
