// The datasheet gen writes beside the views (NAME.md): function, pins, size beside the kit,
// devices, terminals on the output and, for a released cell, its committed simulated figures.
#pragma once
#include <map>
#include <string>

#include "rules/rules.h"
#include "topology/topology.h"

namespace mbg {

// Everything the datasheet reads besides the cell, loaded once per run from data files.
struct DatasheetRefs {
    std::map<std::string, std::string> kit_pattern;  // kind -> kit cell, {D} = drive (timing/kitref.tsv)
    std::map<std::string, int> kit_sites;            // kit cell -> width in sites (TECH/kit_sites.tsv)
    std::map<std::string, int> paper_terms;          // kind_style -> paper Table II (flow/strike/paper_table2.tsv)
    std::map<std::string, Netlist> released;         // the source tree's release cells (topologies/release1.list)
    std::string srcdir;                              // where reports/datasheets/NAME.md are committed
    static DatasheetRefs load(const std::string& techdir, const std::string& srcdir);
};

// topo: the topology file's name, as the CDL names it; sites: the built cell's width; estimated:
// its Verilog's specify delays are estimates (write/netlist.h specify_arcs).
std::string write_datasheet(const Netlist& nl, const std::string& topo, int sites, const Tech& tech,
                            const DatasheetRefs& refs, bool estimated = false);
}  // namespace mbg
