// ----------------------------------------------------------------------------
// test_stick.cpp    stick parser and placer
// ----------------------------------------------------------------------------
#define BOOST_TEST_MODULE stick
#include <boost/test/unit_test.hpp>

#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "stick/place.h"
#include "stick/stick.h"

using namespace usted;

namespace {

const std::string root = USTED_ROOT;

Rules rules() { return Rules::load(root + "/rules/sg13g2.rules"); }

std::string error_of(const std::string& path) {
    try {
        load_stick(path);
    } catch (const StickError& e) {
        return e.what();
    }
    return "";
}

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

std::string case_path(const std::string& name) { return root + "/tests/cases/stick/" + name; }

// the error of parsing and placing a case file, which must start with file:line
std::string case_error(const std::string& name, int line) {
    const std::string path = case_path(name);
    std::string e;
    try {
        place(load_stick(path), rules());
    } catch (const StickError& error) {
        e = error.what();
    }
    BOOST_TEST(e.rfind(path + ":" + std::to_string(line) + ": ", 0) == 0u, name << ": '" << e << "'");
    return e;
}

// inverter with extra statements after the cell line
std::string inverter(const std::string& extra, const std::string& sides = "VSS   Y") {
    return "cell inv\n" + extra + "nets A Y\ndevice MN0 0 n A 0.74 0.13 " + sides +
           "\ndevice MP0 0 p A 1.12 0.13 VDD Y\npin A input 0,3 0,4\npin Y output 2,3 2,4\nend\n";
}

Stick parse(const std::string& text) {
    std::istringstream in(text);
    return parse_stick(in, "inline.stk");
}

// two NMOS and two PMOS in columns 0 and 1; the shared regions are given
std::string pair_stick(const char* n_left1, const char* p_left1, const std::string& extra = "") {
    return std::string("cell pair\nnets A B X Y Z\n") +
           "device MN0 0 n A 0.74 0.13 VSS X\n" +
           "device MN1 1 n B 0.74 0.13 " + n_left1 + " Y\n" +
           "device MP0 0 p A 1.12 0.13 VDD Z\n" +
           "device MP1 1 p B 1.12 0.13 " + p_left1 + " Y\n" + extra + "end\n";
}

}  // namespace

// ----------------------------------------------------------------------------
// Parser
// ----------------------------------------------------------------------------
BOOST_AUTO_TEST_CASE(parses_inverter) {
    Stick s = load_stick(root + "/cells/usted_inv_1/usted_inv_1.stk");
    BOOST_TEST(s.cell == "usted_inv_1");
    BOOST_TEST(s.devices.size() == 2u);
    BOOST_TEST(s.pins.size() == 2u);
    BOOST_TEST(s.columns() == 1);
}

BOOST_AUTO_TEST_CASE(unknown_net_fails) {
    std::string e = error_of(root + "/tests/cases/stick/unknown_net.stk");
    BOOST_TEST(has(e, "unknown_net.stk:3:"), e);
    BOOST_TEST(has(e, "'Z'"), e);
}

BOOST_AUTO_TEST_CASE(device_without_gate_fails) {
    std::string e = error_of(root + "/tests/cases/stick/no_gate.stk");
    BOOST_TEST(has(e, "no_gate.stk:3:"), e);
}

BOOST_AUTO_TEST_CASE(truncated_file_fails) {
    std::string e = error_of(root + "/tests/cases/stick/truncated.stk");
    BOOST_TEST(has(e, "truncated"), e);
}

BOOST_AUTO_TEST_CASE(missing_file_fails) {
    BOOST_TEST(has(error_of(root + "/tests/cases/stick/absent.stk"), "cannot open"));
}

BOOST_AUTO_TEST_CASE(one_off_statement_twice_fails) {
    BOOST_TEST(has(case_error("cell_twice.stk", 3), "'cell' given twice (lines 1 and 3)"));
    BOOST_TEST(has(case_error("sites_twice.stk", 3), "'sites' given twice (lines 2 and 3)"));
    BOOST_CHECK_THROW(parse(inverter("contacts 1\ncontacts 2\n")), StickError);
    BOOST_CHECK_THROW(parse(inverter("nwell 1.75\nnwell 1.75\n")), StickError);
}

BOOST_AUTO_TEST_CASE(sites_over_the_limit_fail_before_placement) {
    BOOST_TEST(max_sites == 96);
    BOOST_TEST(has(case_error("too_many_sites.stk", 2), "97 sites, more than the 96"));
    BOOST_CHECK_THROW(parse(inverter("sites 100000\n")), StickError);
    BOOST_CHECK_THROW(parse(inverter("sites 99999999999\n")), StickError);
    Stick widest = parse(inverter("sites 96\n"));
    BOOST_TEST(widest.sites == 96);
    BOOST_TEST(place(widest, rules()).width == 96 * rules().nm("CoreSite.width"));
}

namespace {

// NMOS in a chain, one per column, with no sites stated
std::string chain(int devices) {
    std::string text = "cell long\nnets A";
    for (int i = 0; i <= devices; ++i) text += " n" + std::to_string(i);
    text += "\n";
    for (int i = 0; i < devices; ++i)
        text += "device MN" + std::to_string(i) + " " + std::to_string(i) + " n A 0.74 0.13 n" + std::to_string(i) +
                " n" + std::to_string(i + 1) + "\n";
    return text + "end\n";
}

}  // namespace

BOOST_AUTO_TEST_CASE(placement_over_the_limit_fails) {
    // 146 chained NMOS fill 96 sites, 147 need 97
    Rules r = rules();
    BOOST_TEST(place(parse(chain(146)), r).width == 96 * r.nm("CoreSite.width"));
    try {
        place(parse(chain(147)), r);
        BOOST_FAIL("no error");
    } catch (const StickError& e) {
        BOOST_TEST(has(e.what(), "inline.stk:1: "), e.what());
        BOOST_TEST(has(e.what(), "needs 97 sites, more than the 96"), e.what());
    }
}

BOOST_AUTO_TEST_CASE(nwell_edge_off_grid_or_outside_the_kit_range_fails) {
    BOOST_TEST(has(case_error("nwell_off_grid.stk", 3), "off the 5 nm grid"));
    BOOST_TEST(has(case_error("nwell_low.stk", 3), "1.595"));
    BOOST_TEST(has(case_error("nwell_high.stk", 3), "1.75"));
    // the ends of the kit's range place
    for (const char* edge : {"1.595", "1.75"}) {
        Placement p = place(parse(inverter(std::string("nwell ") + edge + "\n")), rules());
        BOOST_TEST(p.nwell == Coord(std::llround(std::stod(edge) * 1000)));
    }
    // the kit range cannot be checked without the kit template
    std::ifstream in(root + "/rules/sg13g2.rules");
    Rules bare = Rules::parse(in, "bare.rules", Rules::read_kit_table(Rules::default_kit_table()));
    BOOST_CHECK_THROW(place(parse(inverter("nwell 1.75\n")), bare), StickError);
    BOOST_CHECK_NO_THROW(place(parse(inverter("")), bare));
}

BOOST_AUTO_TEST_CASE(device_sides_on_one_net_fail) {
    BOOST_TEST(has(case_error("same_sides.stk", 4), "MN0 has Y on both sides"));
    BOOST_TEST(has(case_error("supply_sides.stk", 4), "MN0 joins VSS to VDD"));
    BOOST_CHECK_THROW(parse(inverter("", "VDD   VSS")), StickError);
    BOOST_CHECK_THROW(parse(inverter("", "VSS   VSS")), StickError);
    BOOST_CHECK_NO_THROW(parse(inverter("", "Y   VSS")));
}

// ----------------------------------------------------------------------------
// Room for wiring
// ----------------------------------------------------------------------------
namespace {

// the error of a pair stick with the given line after its devices (line 7)
std::string space_error(const std::string& statement) {
    try {
        parse(pair_stick("X", "Z", statement));
    } catch (const StickError& e) {
        return e.what();
    }
    return "";
}

}  // namespace

BOOST_AUTO_TEST_CASE(space_moves_the_column_right) {
    // the pair's columns are Gat.a + Gat.b apart, a whole number of 10 nm
    const Rules r = rules();
    const Placement plain = place(parse(pair_stick("X", "Z")), r);
    const Coord pitch = plain.gate_x[1] - plain.gate_x[0];
    BOOST_REQUIRE(pitch == r.nm("Gat.a") + r.nm("Gat.b"));
    BOOST_REQUIRE(pitch % (2 * r.grid()) == 0);

    // the width is added before the pitch is rounded up to twice the grid
    const std::pair<const char*, Coord> widths[] = {{"0.5", 500}, {"0.505", 510}, {"0.51", 510}, {"5", 5000}};
    for (const auto& [width, moved] : widths) {
        const Placement p = place(parse(pair_stick("X", "Z", std::string("space 1 ") + width + "\n")), r);
        BOOST_TEST(p.gate_x[0] == plain.gate_x[0], width);
        BOOST_TEST(p.gate_x[1] - p.gate_x[0] == pitch + moved, width);
    }
}

BOOST_AUTO_TEST_CASE(space_moves_every_later_column) {
    const Rules r = rules();
    const std::string head = "cell three\nnets A B C X Y\n"
                             "device MN0 0 n A 0.74 0.13 VSS X\n"
                             "device MN1 1 n B 0.74 0.13 X Y\n"
                             "device MN2 2 n C 0.74 0.13 Y VSS\n";
    const Placement plain = place(parse(head + "end\n"), r);
    const Placement first = place(parse(head + "space 1 1.2\nend\n"), r);
    const Placement second = place(parse(head + "space 2 1.2\nend\n"), r);
    BOOST_TEST(first.gate_x[1] - plain.gate_x[1] == 1200);
    BOOST_TEST(first.gate_x[2] - plain.gate_x[2] == 1200);
    BOOST_TEST(second.gate_x[1] == plain.gate_x[1]);
    BOOST_TEST(second.gate_x[2] - plain.gate_x[2] == 1200);
}

BOOST_AUTO_TEST_CASE(space_errors_name_the_line) {
    const std::string at = "inline.stk:7: ";
    const std::pair<const char*, const char*> cases[] = {
        {"space 0 0.5", "space goes before a column after the first"},
        {"space 1 0", "space must lie between 0 and 5 um"},
        {"space 1 -0.5", "space must lie between 0 and 5 um"},
        {"space 1 5.005", "space must lie between 0 and 5 um"},
        {"space 1 inf", "bad width 'inf'"},
        {"space 1 0.5x", "bad width '0.5x'"},
        {"space 1 ,5", "bad width ',5'"},
        {"space x 0.5", "bad column 'x'"},
        {"space -1 0.5", "bad column '-1'"},
        {"space 1.5 0.5", "bad column '1.5'"},
        {"space 1", "space takes column and width"},
        {"space 1 0.5 0.5", "space takes column and width"},
    };
    for (const auto& [statement, message] : cases) {
        const std::string e = space_error(std::string(statement) + "\n");
        BOOST_TEST(has(e, at + message), statement << ": '" << e << "'");
    }
    const std::string twice = space_error("space 1 0.5\nspace 1 0.6\n");
    BOOST_TEST(has(twice, "inline.stk:8: space before column 1 given twice"), twice);
    BOOST_TEST(space_error("space 1 0.005\n").empty());
}

// The check runs once the file is read, and names the space statement.
BOOST_AUTO_TEST_CASE(space_past_the_last_column_fails) {
    const std::string e = space_error("space 2 0.5\n");
    BOOST_TEST(has(e, "inline.stk:7: space before column 2, which holds no device"), e);
    BOOST_TEST(space_error("space 1 0.5\n").empty());
}

// std::stod reads "nan" and "inf", which no bound would stop
BOOST_AUTO_TEST_CASE(device_of_nan_size_fails) {
    for (const char* word : {"nan", "inf", "-inf"}) {
        std::string text = inverter("");
        text.replace(text.find("0.74"), 4, word);
        try {
            parse(text);
            BOOST_ERROR("width " << word << " accepted");
        } catch (const StickError& e) {
            BOOST_TEST(std::string(e.what()).find("inline.stk:3: bad width") != std::string::npos, e.what());
        }
    }
}

BOOST_AUTO_TEST_CASE(space_of_nan_fails) {
    for (const char* text : {"space 1 nan\n", "space 1 inf\n"}) {
        const std::string e = space_error(text);
        BOOST_TEST(has(e, "inline.stk:7: bad width"), "'" << e << "'");
    }
}

// ----------------------------------------------------------------------------
// Subcells
// ----------------------------------------------------------------------------
BOOST_AUTO_TEST_CASE(use_pulls_in_the_devices_of_another_cell) {
    const std::string path = case_path("use/A/A.stk");
    Stick s = load_stick(path);
    BOOST_REQUIRE(s.devices.size() == 6u);
    BOOST_TEST(s.columns() == 3);
    BOOST_TEST(s.pins.size() == 2u);

    struct Expected {
        const char* name;
        int column;
        const char* gate;
        const char* left;
        const char* right;
        int line;
    };
    const Expected expected[] = {{"MN0",  0, "X",   "xb",  "VSS", 3}, {"MN0U", 1, "xb",  "mid", "VSS", 4},
                                 {"MN1U", 2, "mid", "VSS", "Y",   4}, {"MP0U", 1, "xb",  "mid", "VDD", 4},
                                 {"MP1U", 2, "mid", "VDD", "Y",   4}, {"MP0",  0, "X",   "xb",  "VDD", 5}};
    for (size_t i = 0; i < s.devices.size(); ++i) {
        const Device& d = s.devices[i];
        const Expected& e = expected[i];
        BOOST_TEST(d.name == e.name);
        BOOST_TEST(d.column == e.column, d.name);
        BOOST_TEST(d.gate == e.gate, d.name);
        BOOST_TEST(d.left == e.left, d.name);
        BOOST_TEST(d.right == e.right, d.name);
        BOOST_TEST(d.line == e.line, d.name);
        BOOST_TEST(d.type == (d.name[1] == 'N' ? 'n' : 'p'), d.name);
    }
    BOOST_CHECK_NO_THROW(place(s, rules()));
}

BOOST_AUTO_TEST_CASE(use_errors_name_the_line_of_the_use) {
    const std::string dir = "use/bad/";
    BOOST_TEST(has(case_error(dir + "missing_cell.stk", 4),
                   "cannot open " + case_path("use/bad/../C/C.stk") + " for 'use C'"));
    BOOST_TEST(has(case_error(dir + "pin_not_renamed.stk", 4), "pin O of B is not renamed"));
    BOOST_TEST(has(case_error(dir + "not_inner_outer.stk", 4), "'O' is not inner=outer"));
    BOOST_TEST(has(case_error(dir + "not_a_net.stk", 4), "'Q' is no signal net of B"));
    BOOST_TEST(has(case_error(dir + "renamed_twice.stk", 4), "'I' renamed twice"));
    BOOST_TEST(has(case_error(dir + "undeclared_outer.stk", 4), "unknown net 'W' (from B)"));
    BOOST_TEST(has(case_error(dir + "column_taken.stk", 4), "column 0 holds two n devices (from B)"));
}

BOOST_AUTO_TEST_CASE(malformed_use_words_fail) {
    // the file need not exist, its folder places the used cell
    const std::string path = case_path("use/bad/inline.stk");
    const std::string head = "cell c\nnets X Y xb mid\n";
    for (const char* use : {"use B 1 U I=xb =Y", "use B 1 U I=xb O=", "use B 1 U I=xb =", "use B 1",
                            "use B 1 U I=xb O=Y VSS=X", "use B x U I=xb O=Y"}) {
        std::istringstream in(head + use + "\nend\n");
        try {
            parse_stick(in, path);
            BOOST_ERROR("no error for '" << use << "'");
        } catch (const StickError& e) {
            BOOST_TEST(has(e.what(), path + ":3: "), e.what());
        }
    }
}

BOOST_AUTO_TEST_CASE(garbled_used_cell_fails) {
    // the error names the use statement and the used file, at its last line
    const std::string used = case_path("use/bad/../T/T.stk");
    const std::string using_file = case_path("use/bad/garbled_use.stk");
    std::string e = error_of(using_file);
    BOOST_TEST(has(e, used + ":11: file ends without 'end'"), e);
    BOOST_TEST(e.rfind(using_file + ":", 0) == 0, e);
    BOOST_TEST(has(e, "in 'use T': "), e);
}

BOOST_AUTO_TEST_CASE(use_nests_four_deep_and_no_deeper) {
    // L4 uses L3 and so on down to L0, four statements deep
    Stick four = load_stick(case_path("use/L4/L4.stk"));
    BOOST_REQUIRE(four.devices.size() == 2u);
    BOOST_TEST(four.devices[0].name == "MN0aaaa");
    BOOST_TEST(four.devices[0].line == 3);

    // the fifth 'use', in L1 as read from L5, is refused at its line
    const std::string l1 = case_path("use/L5/../L4/../L3/../L2/../L1/L1.stk");
    std::string e = error_of(case_path("use/L5/L5.stk"));
    BOOST_TEST(has(e, l1 + ":3: 'use' nested more than four deep"), e);

    // a cell that uses itself stops at the same depth
    e = error_of(case_path("use/self/self.stk"));
    BOOST_TEST(has(e, "self.stk:3: 'use' nested more than four deep"), e);
}

// ----------------------------------------------------------------------------
// Placer
// ----------------------------------------------------------------------------
BOOST_AUTO_TEST_CASE(contacted_pitch_follows_cnt_f) {
    Rules base = rules();
    Stick s = load_stick(root + "/cells/usted_nand2_1/usted_nand2_1.stk");
    Placement a = place(s, base);
    Placement b = place(s, base.with("Cnt.f", base.um("Cnt.f") + 0.01));
    Coord pitch_a = a.gate_x[1] - a.gate_x[0];
    Coord pitch_b = b.gate_x[1] - b.gate_x[0];
    BOOST_TEST(pitch_a == base.nm("Gat.a") + 2 * base.nm("Cnt.f") + base.nm("Cnt.a"));
    BOOST_TEST(pitch_b - pitch_a == 2 * 10);
}

BOOST_AUTO_TEST_CASE(wider_row_sets_the_pitch_in_either_order) {
    Rules r = rules();
    const Coord shared = r.nm("Gat.a") + 2 * r.nm("Cnt.f") + r.nm("Cnt.a");
    const Coord broken = r.nm("Gat.a") + 2 * (r.nm("Cnt.f") + r.nm("Cnt.a") + r.nm("Cnt.c")) + r.nm("Act.b");
    // NMOS broken, PMOS shared
    Placement a = place(parse(pair_stick("Z", "Z")), r);
    // NMOS shared, PMOS broken
    Placement b = place(parse(pair_stick("X", "X")), r);
    BOOST_TEST(a.gate_x[1] - a.gate_x[0] == broken);
    BOOST_TEST(b.gate_x[1] - b.gate_x[0] == broken);
    // both shared, and neither region needs a contact
    Placement c = place(parse(pair_stick("X", "Z")), r);
    BOOST_TEST(c.gate_x[1] - c.gate_x[0] == r.nm("Gat.a") + r.nm("Gat.b"));
    // both shared, one region contacted
    Stick contacted = parse(pair_stick("X", "Z", "pin X output 2,3 2,4\n"));
    Placement e = place(contacted, r);
    BOOST_TEST(e.gate_x[1] - e.gate_x[0] == shared);
}

BOOST_AUTO_TEST_CASE(everything_on_the_grid) {
    Rules r = rules();
    for (const char* cell : {"usted_inv_1", "usted_nand2_1"}) {
        Placement p = place(load_stick(root + "/cells/" + cell + "/" + cell + ".stk"), r);
        for (const auto& s : p.shapes) {
            BOOST_TEST(s.rect.x0 % r.grid() == 0);
            BOOST_TEST(s.rect.y1 % r.grid() == 0);
        }
        BOOST_TEST(p.width % r.nm("CoreSite.width") == 0);
        // no Metal1 track within M1.b of a rail
        for (size_t row = 1; row + 1 < p.ys.size(); ++row) {
            BOOST_TEST(p.ys[row] - r.nm("M1.a") / 2 - r.nm("Rail.width") / 2 >= r.nm("M1.b"));
            BOOST_TEST(p.height - r.nm("Rail.width") / 2 - p.ys[row] - r.nm("M1.a") / 2 >= r.nm("M1.b"));
        }
    }
}

BOOST_AUTO_TEST_CASE(too_few_sites_fail) {
    BOOST_CHECK_THROW(place(load_stick(root + "/tests/cases/stick/too_narrow.stk"), rules()), std::runtime_error);
}

BOOST_AUTO_TEST_CASE(pin_on_another_net_fails) {
    try {
        place(load_stick(root + "/tests/cases/stick/pin_short.stk"), rules());
        BOOST_FAIL("no error");
    } catch (const StickError& e) {
        BOOST_TEST(has(e.what(), "pin_short.stk:6:"), e.what());
        BOOST_TEST(has(e.what(), "VSS"), e.what());
    }
}

BOOST_AUTO_TEST_CASE(too_wide_device_fails) {
    Stick s = parse("cell wide\nnets A Y\ndevice MN0 0 n A 1.20 0.13 VSS Y\nend\n");
    BOOST_CHECK_THROW(place(s, rules()), StickError);
}

BOOST_AUTO_TEST_CASE(pin_without_bar) {
    Stick s = parse("cell p\nnets A Y\ndevice MN0 0 n A 0.74 0.13 VSS Y\npin A input\npin Y output 2,3 2,4\nend\n");
    BOOST_TEST(!s.pins[0].bar);
    BOOST_TEST(s.pins[1].bar);
    Placement p = place(s, rules());
    BOOST_TEST(p.pin_nets.size() == 2u);
}

BOOST_AUTO_TEST_CASE(contact_cap_moves_stack_to_rail_side) {
    Rules r = rules();
    const char* text = "cell c\nnets A Y\ndevice MN0 0 n A 0.74 0.13 VSS Y\n"
                       "device MP0 0 p A 1.12 0.13 VDD Y\n%send\n";
    char full[512], capped[512];
    std::snprintf(full, sizeof full, text, "");
    std::snprintf(capped, sizeof capped, text, "contacts 1\n");
    auto count = [](const Placement& p) {
        int n = 0;
        for (const auto& s : p.shapes) n += s.layer == kit::Cont && s.rect.y0 > 0 && s.rect.y1 < p.height;
        return n;
    };
    Placement a = place(parse(full), r);
    Placement b = place(parse(capped), r);
    BOOST_TEST(count(a) > count(b));
    BOOST_TEST(count(b) == 4);
    // the one PMOS contact sits against the top of the active
    for (const auto& s : b.shapes)
        if (s.layer == kit::Cont && s.rect.y0 > b.nwell && s.rect.y1 < b.height - r.nm("Rail.width"))
            BOOST_TEST(s.rect.y1 == b.p_top - r.nm("Cnt.c"));
    BOOST_CHECK_THROW(parse("cell c\ncontacts 0\nend\n"), StickError);
}

// ----------------------------------------------------------------------------
// Devices narrower than a contact
// ----------------------------------------------------------------------------
namespace {

// one NMOS of the given width and length, VSS on the left and Y on the right
Placement single_nmos(const std::string& w, const std::string& l = "0.13") {
    return place(parse("cell one\nnets A Y\ndevice MN0 0 n A " + w + " " + l + " VSS Y\nend\n"), rules());
}

Coord rect_gap(const Rect& a, const Rect& b) { return std::max(b.x0 - a.x1, a.x0 - b.x1); }

std::vector<Rect> shapes_on(const Placement& p, const GdsLayer& layer, Coord below) {
    std::vector<Rect> found;
    for (const auto& s : p.shapes)
        if (s.layer == layer && s.rect.y0 > 0 && s.rect.y1 < below) found.push_back(s.rect);
    return found;
}

}  // namespace

BOOST_AUTO_TEST_CASE(narrow_device_gets_a_landing_per_contact) {
    Rules r = rules();
    const Coord landing = r.nm("Cnt.a") + 2 * r.nm("Cnt.c");
    Placement p = single_nmos("0.15");
    auto active = shapes_on(p, kit::Activ, p.nwell);
    BOOST_REQUIRE(active.size() == 3u);
    const Coord gate = p.gate_x[0];
    int landings = 0;
    for (const auto& a : active) {
        if (a.height() == r.nm("Act.a")) continue;
        BOOST_TEST(a.height() == landing);
        // Gat.d from the gate's end cap, on either side
        BOOST_TEST(std::min(std::llabs(a.x0 - gate), std::llabs(a.x1 - gate)) == 65 + r.nm("Gat.d"));
        ++landings;
    }
    BOOST_TEST(landings == 2);
    // each contact lies inside a landing with Cnt.c to spare, and Cnt.f clear of the gate
    for (const auto& c : shapes_on(p, kit::Cont, p.nwell)) {
        BOOST_TEST(c.y0 - p.n_bottom >= r.nm("Cnt.c"));
        BOOST_TEST(p.n_bottom + landing - c.y1 >= r.nm("Cnt.c"));
        BOOST_TEST(std::min(std::llabs(c.x0 - gate), std::llabs(c.x1 - gate)) - 65 >= r.nm("Cnt.f"));
    }
}

BOOST_AUTO_TEST_CASE(landing_starts_at_contact_width) {
    Rules r = rules();
    // 0.30 um holds a contact, 0.295 um does not
    BOOST_TEST(shapes_on(single_nmos("0.30"), kit::Activ, 1500).size() == 1u);
    BOOST_TEST(shapes_on(single_nmos("0.295"), kit::Activ, 1500).size() == 3u);
    BOOST_TEST(r.nm("Cnt.a") + 2 * r.nm("Cnt.c") == 300);
}

BOOST_AUTO_TEST_CASE(device_under_act_a_fails) {
    BOOST_CHECK_NO_THROW(single_nmos("0.15"));
    try {
        single_nmos("0.145");
        BOOST_FAIL("no error");
    } catch (const StickError& e) {
        BOOST_TEST(has(e.what(), "inline.stk:3: MN0 narrower than Act.a"), e.what());
    }
}

BOOST_AUTO_TEST_CASE(shared_contact_clears_the_longer_gate_in_either_order) {
    Rules r = rules();
    const std::pair<std::string, std::string> orders[] = {{"0.13", "0.50"}, {"0.50", "0.13"}};
    for (const auto& [first, second] : orders) {
        Placement p = place(parse("cell two\nnets A B X Y\ndevice MN0 0 n A 0.47 " + first +
                                  " X VSS\ndevice MN1 1 n B 0.47 " + second + " VSS Y\nend\n"),
                            r);
        const Coord half[2] = {Coord(std::stod(first) * 500 + 0.5), Coord(std::stod(second) * 500 + 0.5)};
        const Coord middle = (p.gate_x[0] + p.gate_x[1]) / 2;
        BOOST_TEST(middle - p.gate_x[0] - half[0] - r.nm("Cnt.a") / 2 >= r.nm("Cnt.f"), first << " " << second);
        BOOST_TEST(p.gate_x[1] - middle - half[1] - r.nm("Cnt.a") / 2 >= r.nm("Cnt.f"), first << " " << second);
    }
}

BOOST_AUTO_TEST_CASE(empty_column_keeps_act_b_in_its_row) {
    // the NMOS row skips column 1, where the PMOS share one contact
    Rules r = rules();
    Stick s = parse("cell gap\nnets A B C X Y Z\n"
                    "device MN0 0 n A 0.47 0.20 VSS X\n"
                    "device MN2 2 n C 0.47 0.20 Y VSS\n"
                    "device MP0 0 p A 1.12 0.13 VDD Z\n"
                    "device MP1 1 p B 1.12 0.13 Z VDD\n"
                    "device MP2 2 p C 1.12 0.13 VDD Y\nend\n");
    Placement p = place(s, r);
    auto active = shapes_on(p, kit::Activ, p.nwell);
    BOOST_REQUIRE(active.size() == 2u);
    BOOST_TEST(rect_gap(active[0], active[1]) >= r.nm("Act.b"));
}
