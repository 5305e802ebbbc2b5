// Grid maze router on li1 and met1 tracks. Lee (breadth-first) wave expansion from the part of
// a net already connected to the nearest unconnected terminal; when no free path exists, a
// costed search may pass through other nets' routed wires, which are then ripped up and queued
// again. A node is usable by a net only when its wire keeps the rule spacing from every shape
// of another net, so a route never crosses a blocked track or another net.
#pragma once
#include <string>
#include <vector>

#include "geom/layout.h"

namespace mbg {

enum RLayer { kLi = 0, kM1 = 1 };

struct Node {
    int l, c, r;
    bool operator==(const Node& o) const { return l == o.l && c == o.c && r == o.r; }
};

struct NetRoute {
    std::string net;
    std::vector<std::vector<Node>> paths;  // each path: neighbouring nodes or a via (same c, r)
};

struct RouteResult {
    std::vector<NetRoute> nets;
    int ripups = 0;
};

struct RouteOptions {
    int max_ripups = 600;
    bool trace = false;  // progress of each net on stderr
};

// Routes every net of the layout that has more than one unconnected part. Throws Error naming
// the net and the reason when a net cannot be routed.
RouteResult route(const Layout& fixed, const Grid& grid, const Tech& tech, const RouteOptions& opt = {});

// The shapes a routed path adds (node squares, segments, mcon with its met1 pad).
void route_shapes(const Layout& fixed, const Grid& grid, const Tech& tech, const RouteResult& rr,
                  std::vector<Shape>& out);
}  // namespace mbg
