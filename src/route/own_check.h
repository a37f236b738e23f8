// ----------------------------------------------------------------------------
// own_check.h    width and space of a net against itself
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "rules/rules.h"
#include "stick/place.h"

namespace usted {

// One straight piece of a merged outline. The material lies on the upper
// side (x > at for an upright side, y > at for a flat one) or below it.
struct Side {
    bool upright = false;
    Coord at = 0, from = 0, to = 0;
    bool material_above = false;
    int part = 0;  // merged polygon the side belongs to
};

// Two facing sides closer than the rule: through the material (width) or
// through the gap (space or notch). near spans the nearest parts of the two
// sides and may be a line or a point.
struct SidePair {
    bool width = false;
    Side first, second;
    Rect near;
};

// Width and space of the merged rectangles as the kit's deck measures them:
// facing sides only, Euclidean, corner to corner across a diagonal, notches
// within one polygon counted as space and width taken within one polygon.
// Corners that touch count under both rules.
std::vector<SidePair> side_pairs(const std::vector<Rect>& rects, Coord width, Coord space);

// the outline of the merged rectangles
std::vector<Side> outline(const std::vector<Rect>& rects);

struct OwnViolation {
    std::string net;
    std::string layer;  // GatPoly, Metal1 or Metal2
    std::string rule;   // Gat.a, Gat.b, M1.a, M1.b, M2.a or M2.b
    bool width = false;
    Rect near;
};

// Every net's poly, Metal1 and Metal2 against itself, reserved shapes left
// out. Nets are taken in name order, layers from poly up.
std::vector<OwnViolation> own_violations(const std::vector<Shape>& shapes, const Rules& rules);

// "Metal1 width under M1.a at (7.970, 1.682) um"
std::string describe(const OwnViolation& violation);

}  // namespace usted
