// The cell flow as ordered steps: place -> fixed shapes -> route -> pin labels.
// When routing fails the cell is widened by a site and routed again (up to a limit).
#pragma once
#include "geom/layout.h"
#include "sym/sym.h"

namespace mbg {

struct BuiltCell {
    SymCell sym;
    Layout fixed;  // fixed shapes (and the extra blockages of a hand-made case)
    Grid grid;
};

BuiltCell build_cell(const Netlist& nl, const Tech& tech, bool trace = false);
// Re-derives the fixed shapes of a .sym and routes it afresh.
BuiltCell reroute(const SymCell& s, const Tech& tech, bool trace = false);
// Picks, for each signal pin, an li1 node fully covered by the net's li1 shapes.
std::vector<SymCell::PinLabel> pick_labels(const Netlist& nl, const Layout& fixed, const Grid& g,
                                           const std::vector<Shape>& routed);
}  // namespace mbg
