// The cell flow as ordered steps: place -> fixed shapes -> pin access points -> route.
// When routing fails the cell is widened by a site and routed again (up to a limit).
#pragma once
#include "geom/layout.h"
#include "sym/sym.h"

namespace mbg {

struct BuiltCell {
    SymCell sym;
    Layout fixed;  // fixed shapes (and the extra blockages of a test case)
    Grid grid;
};

BuiltCell build_cell(const Netlist& nl, const Tech& tech, bool trace = false);
// Re-derives the fixed shapes of a .sym and routes it afresh.
BuiltCell reroute(const SymCell& s, const Tech& tech, bool trace = false);
}  // namespace mbg
