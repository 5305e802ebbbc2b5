// The .sym symbolic layout: a cell's devices, its placement on device rows, the routing grid
// and every routed path. Plain text, one record per line (format in README.md).
#pragma once
#include <string>

#include "place/placer.h"
#include "route/router.h"
#include "topology/topology.h"

namespace mbg {

struct SymCell {
    Netlist nl;
    Placement pl;
    RouteResult routes;
    struct PinLabel {
        std::string net;
        int c = 0, r = 0;  // li1 node
    };
    std::vector<PinLabel> labels;
    std::vector<Node> blocks;  // obstructions written into test cases: no net may use these nodes
};

std::string write_sym(const SymCell& s, const Grid& g);
SymCell read_sym(const std::string& path);  // throws Error naming the file and line
// ASCII picture of both routing layers and the node list of every path.
std::string trace_sym(const SymCell& s, const Layout& fixed, const Grid& g);
}  // namespace mbg
