// Writers of the physical views from the symbolic layout: Magic .mag and LEF.
#pragma once
#include <string>

#include "cell/build.h"

namespace mbg {

// All drawn shapes of a built cell (fixed + routed, no keep-outs) and its labels.
void fill_gaps(Layout& L, Lyr layer, int spacing, int min_width);
Layout full_layout(const BuiltCell& b, const Tech& tech);
std::string write_mag(const Layout& L, const Netlist& nl, const Tech& tech);
std::string write_lef(const Layout& L, const Netlist& nl, const Tech& tech);
}  // namespace mbg
