// ----------------------------------------------------------------------------
// test_gds.cpp    GDSII writer, read back with the KLayout Python module
// ----------------------------------------------------------------------------
#define BOOST_TEST_MODULE gds
#include <boost/test/unit_test.hpp>

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <unistd.h>
#include <vector>

#include "gds/gds.h"

using namespace usted;
namespace fs = std::filesystem;

namespace {

struct TempFile {
    fs::path path;
    explicit TempFile(const std::string& stem)
    {
        path = fs::temp_directory_path() /
               (stem + "_" + std::to_string(::getpid()) + "_" + std::to_string(counter()++) + ".gds");
    }
    ~TempFile()
    {
        std::error_code ec;
        fs::remove(path, ec);
    }
    static int& counter()
    {
        static int n = 0;
        return n;
    }
};

std::string quote(const std::string& s)
{
    std::string out = "'";
    for (char c : s) {
        if (c == '\'') out += "'\\''";
        else out += c;
    }
    return out + "'";
}

struct RunResult {
    int status = -1;  // exit code, or -1 when the command did not exit normally
    std::string out;
};

RunResult run(const std::string& cmd)
{
    RunResult r;
    FILE* p = ::popen(cmd.c_str(), "r");
    if (!p) return r;
    char buf[4096];
    std::size_t n;
    while ((n = std::fread(buf, 1, sizeof buf, p)) > 0) r.out.append(buf, n);
    int st = ::pclose(p);
    if (st != -1 && WIFEXITED(st)) r.status = WEXITSTATUS(st);
    return r;
}

std::vector<std::string> lines_of(const std::string& text)
{
    std::vector<std::string> v;
    std::istringstream in(text);
    for (std::string l; std::getline(in, l);) v.push_back(l);
    return v;
}

// The dump of a GDS file by the second reader (KLayout). Fails the test on
// any error, including a missing interpreter or a missing klayout module.
std::vector<std::string> dump(const fs::path& gds)
{
    const std::string script = std::string(USTED_ROOT) + "/tests/python/gds_dump.py";
    BOOST_REQUIRE_MESSAGE(fs::exists(script), "dump script missing: " << script);
    const std::string cmd = quote(USTED_PYTHON) + " " + quote(script) + " " + quote(gds.string());
    RunResult r = run(cmd);
    BOOST_REQUIRE_MESSAGE(r.status == 0, "gds_dump failed (status " << r.status << "): " << cmd);
    auto v = lines_of(r.out);
    BOOST_REQUIRE_MESSAGE(v.size() >= 2, "gds_dump printed too little: " << r.out);
    return v;
}

std::string bytes_of(const Layout& l, const std::string& lib = "USTED")
{
    std::ostringstream s;
    write_gds(l, s, lib);
    return s.str();
}

Layout sample()
{
    Layout l;
    l.name = "usted_test_cell";
    l.add(kit::prBoundary, {0, 0, 1440, 3780});
    l.add(kit::Activ, {150, 300, 1290, 1060});
    l.add(kit::Activ, {150, 2280, 1290, 3480});
    l.add(kit::GatPoly, {590, 200, 720, 3580});
    l.add(kit::Cont, {330, 500, 490, 660});
    l.add(kit::Metal1, {0, -220, 1440, 220});
    l.add(kit::Metal1, {0, 3560, 1440, 4000});
    l.add(kit::Metal1, {855, 610, 1085, 3175});
    l.add(kit::Metal1Pin, {855, 610, 1085, 3175});
    l.add(kit::Metal2, {-100, 1500, 1540, 1700});
    l.add(kit::Via1, {880, 1505, 1070, 1695});
    l.add(kit::NWell, {-310, 1750, 1750, 4090});
    l.label(kit::Metal1Text, 970, 1890, "Y");
    l.label(kit::Metal1Text, 720, 0, "VSS");
    l.label(kit::Metal1Text, 720, 3780, "VDD");
    l.label(kit::Metal2Text, -50, 1600, "A_long_net_name");
    return l;
}

std::vector<std::string> expected_dump(const Layout& l)
{
    std::vector<std::string> shapes;
    for (const auto& [layer, rects] : l.boxes)
        for (const auto& r : rects)
            shapes.push_back(std::to_string(layer.layer) + " " + std::to_string(layer.datatype) + " " +
                             std::to_string(r.x0) + " " + std::to_string(r.y0) + " " + std::to_string(r.x1) +
                             " " + std::to_string(r.y1));
    for (const auto& [layer, texts] : l.texts)
        for (const auto& t : texts)
            shapes.push_back(std::to_string(layer.layer) + " " + std::to_string(layer.datatype) + " TEXT " +
                             std::to_string(t.x) + " " + std::to_string(t.y) + " " + t.text);
    std::sort(shapes.begin(), shapes.end());
    std::vector<std::string> v = {"CELL " + l.name, "DBU 0.001"};
    v.insert(v.end(), shapes.begin(), shapes.end());
    return v;
}

std::string hex(const std::string& s)
{
    static const char* d = "0123456789abcdef";
    std::string out;
    for (unsigned char c : s) {
        out += d[c >> 4];
        out += d[c & 15];
    }
    return out;
}

}  // namespace

BOOST_AUTO_TEST_CASE(klayout_reads_back_what_was_written)
{
    const Layout l = sample();
    TempFile f("usted_test_gds");
    write_gds(l, f.path.string());
    BOOST_REQUIRE(fs::exists(f.path));

    const auto got = dump(f.path);
    const auto want = expected_dump(l);
    BOOST_TEST(got.size() == want.size());
    for (std::size_t i = 0; i < std::min(got.size(), want.size()); ++i)
        BOOST_TEST(got[i] == want[i], "line " << i << ": got '" << got[i] << "' want '" << want[i] << "'");
    // pin and text layers really are there
    BOOST_TEST((std::find(got.begin(), got.end(), "8 2 855 610 1085 3175") != got.end()));
    BOOST_TEST((std::find(got.begin(), got.end(), "8 25 TEXT 970 1890 Y") != got.end()));
}

BOOST_AUTO_TEST_CASE(file_and_stream_output_are_identical_and_reproducible)
{
    const Layout l = sample();
    const std::string a = bytes_of(l);
    const std::string b = bytes_of(l);
    BOOST_TEST(a == b);

    TempFile f("usted_test_gds_repro");
    write_gds(l, f.path.string());
    std::ifstream in(f.path, std::ios::binary);
    std::stringstream s;
    s << in.rdbuf();
    BOOST_TEST(s.str() == a);
    BOOST_TEST(a.size() % 2 == 0u);
}

BOOST_AUTO_TEST_CASE(header_records_are_fixed)
{
    Layout l;
    l.name = "c";
    l.add(kit::Metal1, {0, 0, 10, 10});
    const std::string b = bytes_of(l, "LIB");
    // HEADER 600; BGNLIB with zero timestamps; LIBNAME "LIB\0"; UNITS 1e-3 1e-9
    // (exact excess-64 encodings of the doubles, as KLayout itself writes them)
    const std::string want_prefix = "000600020258"
                                    "001c0102000000000000000000000000000000000000000000000000"
                                    "00080206"
                                    "4c494200"
                                    "001403053e4189374bc6a7f03944b82fa09b5a54";
    BOOST_TEST(hex(b.substr(0, want_prefix.size() / 2)) == want_prefix);
    // ENDSTR, ENDLIB
    BOOST_TEST(hex(b.substr(b.size() - 8)) == "0004070000040400");
}

BOOST_AUTO_TEST_CASE(empty_or_inverted_rect_throws)
{
    Layout l;
    l.name = "bad";
    l.add(kit::Metal1, {0, 0, 0, 100});
    std::ostringstream s;
    BOOST_CHECK_THROW(write_gds(l, s), std::runtime_error);

    Layout inv;
    inv.name = "bad";
    inv.add(kit::Metal1, {100, 0, 0, 100});
    BOOST_CHECK_THROW(write_gds(inv, s), std::runtime_error);
}

BOOST_AUTO_TEST_CASE(empty_name_and_unwritable_file_throw)
{
    Layout l;
    l.add(kit::Metal1, {0, 0, 10, 10});
    std::ostringstream s;
    BOOST_CHECK_THROW(write_gds(l, s), std::runtime_error);
    l.name = "ok";
    BOOST_CHECK_THROW(write_gds(l, std::string("/nonexistent_dir_usted/x.gds")), std::runtime_error);
}

BOOST_AUTO_TEST_CASE(dump_failure_is_detected)
{
    // the harness itself must not pass when the second reader fails
    TempFile f("usted_test_gds_garbage");
    {
        std::ofstream o(f.path, std::ios::binary);
        o << "this is not a GDS file";
    }
    const std::string script = std::string(USTED_ROOT) + "/tests/python/gds_dump.py";
    RunResult r = run(quote(USTED_PYTHON) + " " + quote(script) + " " + quote(f.path.string()) + " 2>/dev/null");
    BOOST_TEST(r.status != 0);
    RunResult missing = run(quote("/nonexistent/python3") + " " + quote(script) + " x 2>/dev/null");
    BOOST_TEST(missing.status != 0);
}

BOOST_AUTO_TEST_CASE(operators)
{
    Rect a{0, 0, 10, 10}, b{0, 0, 10, 11};
    BOOST_TEST((a == a));
    BOOST_TEST(!(a == b));
    BOOST_TEST((a < b));
    BOOST_TEST(!(b < a));
    BOOST_TEST((kit::Metal1 < kit::Metal1Pin));
    BOOST_TEST((kit::Metal1Pin < kit::Metal2));
    BOOST_TEST((kit::Metal1 == GdsLayer{8, 0}));
    BOOST_TEST(!(kit::Metal1 == kit::Metal1Text));
}
