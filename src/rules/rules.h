// ----------------------------------------------------------------------------
// rules.h    reader for the rule-value file
// ----------------------------------------------------------------------------
#pragma once

#include <istream>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

#include "gds/gds.h"
#include "rules/kit.h"

namespace usted {

struct RulesError : std::runtime_error {
    RulesError(const std::string& file, int line, const std::string& what);
    std::string file;
    int line;
};

class Rules {
public:
    // Every key of the schema must appear exactly once. Where the kit's DRC
    // table (sg13g2_tech_default.json) gives a value for a key, the file's
    // value may not be smaller, nor more than ten times larger. The cell
    // template keys are checked against the kit's stdcell LEF and GDS.
    static Rules load(const std::string& path, const std::string& kit_table = "");
    static Rules load(const std::string& path, const KitFiles& kit);

    // Without a kit table or template, the minimum and template checks are
    // left out, but a condition key (M1.e_w, M1.e_cr) is refused, because it
    // must equal the kit's figure; load() always gives both.
    static Rules parse(std::istream& in, const std::string& name,
                       const std::map<std::string, double>& kit_table = {},
                       const KitTemplate* kit = nullptr);

    static const std::vector<std::string>& schema();
    static std::map<std::string, double> read_kit_table(const std::string& json_path);
    static std::string default_kit_table();  // $PDK_ROOT/ihp-sg13g2/.../sg13g2_tech_default.json

    double um(const std::string& key) const;  // throws std::out_of_range on an unknown key
    Coord nm(const std::string& key) const;   // rounded to 1 nm
    Coord grid() const { return nm("grid"); }
    Coord snap_up(Coord v) const;             // to the manufacturing grid
    Coord snap_down(Coord v) const;

    // the kit template the file was checked against, null after parse() without one
    const KitTemplate* kit() const { return kit_ ? &*kit_ : nullptr; }

    // a copy with one value changed, for placement tests
    Rules with(const std::string& key, double value) const;

private:
    std::map<std::string, double> values_;
    std::optional<KitTemplate> kit_;
};

}  // namespace usted
