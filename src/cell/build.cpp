#include "cell/build.h"

#include <iostream>

#include "util/error.h"

namespace mbg {

std::vector<SymCell::PinLabel> pick_labels(const Netlist& nl, const Layout& fixed, const Grid& g,
                                           const std::vector<Shape>& routed) {
    std::vector<SymCell::PinLabel> out;
    const int hw = to_dbu(0.17) / 2;
    for (auto& p : nl.pins) {
        int net = fixed.find_net(p.name);
        bool found = false;
        for (int r = 1; r < g.rows - 1 && !found; ++r) {
            for (int c = 1; c < g.cols && !found; ++c) {
                Rect n{g.x(c) - hw, g.y(r) - hw, g.x(c) + hw, g.y(r) + hw};
                auto inside = [&](const Shape& s) {
                    return s.net == net && s.layer == Lyr::li && !s.keepout && s.r.x0 <= n.x0 && s.r.y0 <= n.y0 &&
                           s.r.x1 >= n.x1 && s.r.y1 >= n.y1;
                };
                for (auto& s : fixed.shapes) found = found || inside(s);
                for (auto& s : routed) found = found || inside(s);
                if (found) out.push_back({p.name, c, r});
            }
        }
        if (!found) throw Error(nl.cell + ": pin " + p.name + " has no li1 track node for its label");
    }
    return out;
}

static BuiltCell finish(const Netlist& nl, const Placement& pl, const Tech& tech, bool trace,
                        const std::vector<Node>& blocks = {}) {
    BuiltCell b;
    b.sym.nl = nl;
    b.sym.pl = pl;
    b.sym.blocks = blocks;
    b.fixed = fixed_layout(nl, pl, tech);
    b.grid = Grid::make(pl, tech);
    if (!blocks.empty()) {
        int blocked = b.fixed.net_id("(blocked)");
        for (auto& n : blocks) {
            if (n.c < 1 || n.c >= b.grid.cols || n.r < 0 || n.r >= b.grid.rows)
                throw Error(nl.cell + ": block outside the grid");
            int h = to_dbu(tech.rules.get(n.l == kLi ? "li.1" : "met1.1")) / 2;
            Rect r{b.grid.x(n.c) - h, b.grid.y(n.r) - h, b.grid.x(n.c) + h, b.grid.y(n.r) + h};
            b.fixed.shapes.push_back({n.l == kLi ? Lyr::li : Lyr::met1, r, blocked, -1, true});
        }
    }
    RouteOptions opt;
    opt.trace = trace;
    b.sym.routes = route(b.fixed, b.grid, tech, opt);
    std::vector<Shape> routed;
    route_shapes(b.fixed, b.grid, tech, b.sym.routes, routed);
    b.sym.labels = pick_labels(nl, b.fixed, b.grid, routed);
    return b;
}

BuiltCell build_cell(const Netlist& nl, const Tech& tech, bool trace) {
    Placement pl = place(nl, tech);
    const int widen_limit = 4;
    for (int extra = 0;; ++extra) {
        try {
            return finish(nl, pl, tech, trace);
        } catch (const RouteFailure& e) {
            if (extra == widen_limit) throw;
            if (trace) std::cerr << nl.cell << ": " << e.what() << "; widening to " << pl.sites + 1 << " sites\n";
            pad_placement(pl, pl.sites + 1);
        }
    }
}

BuiltCell reroute(const SymCell& s, const Tech& tech, bool trace) { return finish(s.nl, s.pl, tech, trace, s.blocks); }
}  // namespace mbg
