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
// Refuses a missing file and a delay below 0.0001 ns (it would print as 0.0000).
SpecifyTable read_specify(const std::string& path);
// One arc of the specify block: its delays, from the table's row for the cell (estimate empty) or
// estimated from characterised cells (estimate says from which).
struct SpecifyArc {
    ArcDelay delay;
    std::string estimate;
};
// The cell's timing arcs (input, output) in the order of its functions; none for a constant (tie).
std::vector<std::pair<std::string, std::string>> timing_arcs(const Netlist& nl);
// The specify delays of every arc of nl. A cell without a row in the table gets an estimate from
// the characterised cells of its kind and style (topos: which topology a table row's name stands
// for): linear in the drive between the nearest characterised drives below and above, outside
// them the nearest one's (never extrapolated); with none of its style, the first style of the same
// kind in topos that has some, the same way. Throws Error when nothing of the kind is
// characterised: a zero delay is never written. table_name: how the comments name the table.
std::vector<SpecifyArc> specify_arcs(const Netlist& nl, const SpecifyTable& table, const std::vector<Topology>& topos,
                                     const std::string& table_name);
// arcs: specify_arcs(nl, ...); every arc of the cell must have one.
std::string write_verilog(const Netlist& nl, const std::vector<SpecifyArc>& arcs);
// Terminals (drain or source) of the topology's devices on the output net (paper Table II).
int output_terminals(const Netlist& nl);
}  // namespace mbg
