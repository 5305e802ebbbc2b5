// Writers of views derived from the topology alone: the CDL netlist (never from geometry)
// and the Verilog functional model with a specify block.
#pragma once
#include <string>

#include "rules/rules.h"
#include "topology/topology.h"

namespace mbg {
std::vector<std::string> port_order(const Netlist& nl);  // inputs, supplies, outputs (kit order)
std::string write_cdl(const Netlist& nl, const Tech& tech, const std::string& source);
std::string write_verilog(const Netlist& nl);
// Terminals (drain or source) of the topology's devices on the output net (paper Table II).
int output_terminals(const Netlist& nl);
}  // namespace mbg
