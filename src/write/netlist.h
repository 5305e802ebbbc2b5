// Writers of views derived from the topology alone: the CDL netlist (never from geometry)
// and the Verilog functional model with a specify block.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "rules/rules.h"
#include "topology/topology.h"

namespace mbg {
std::vector<std::string> port_order(const Netlist& nl);  // inputs, supplies, outputs (kit order)
std::string write_cdl(const Netlist& nl, const Tech& tech, const std::string& source);
// Characterised delays for the specify block (lib/specify.tsv): cell -> arcs.
struct ArcDelay {
    std::string input, output, condition;
    double rise_ns = 0, fall_ns = 0;
};
using SpecifyTable = std::map<std::string, std::vector<ArcDelay>>;
SpecifyTable read_specify(const std::string& path);  // empty table when the file does not exist
std::string write_verilog(const Netlist& nl, const SpecifyTable& delays = {});
// Terminals (drain or source) of the topology's devices on the output net (paper Table II).
int output_terminals(const Netlist& nl);
}  // namespace mbg
