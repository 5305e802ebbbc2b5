// Geometric self-check of a generated cell against the rule table, with Boost Polygon:
// width, spacing, minimum area and enclosure per layer. Run before any file is written.
#pragma once
#include <string>
#include <vector>

#include "geom/layout.h"
#include "rules/rules.h"

namespace mbg {
struct Violation {
    std::string rule;
    Rect where;  // dbu
    std::string text() const;
};
std::vector<Violation> self_check(const Layout& L, const Tech& tech);
// Template dimensions against the rules that hold only at abutment (lvtn); empty when all hold.
std::vector<std::string> template_check(const Tech& tech);
}  // namespace mbg
