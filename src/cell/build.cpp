#include "cell/build.h"

#include <iostream>

#include "util/error.h"
#include "util/text.h"

namespace mbg {

// A pin's access point: an li1 node on the pin's own shapes where a block router can drop an
// mcon with its met1 pad in either orientation (the kit's L1M1_PR and L1M1_PR_R: OpenROAD's pin access
// found none on pst_buf_4's A where only one of them fitted), keeping every rule against the shapes
// of other nets. -1 if none.
static SymCell::PinLabel find_access(const std::string& pin, const Layout& L, const std::vector<Shape>& extra,
                                     const Grid& g, const Tech& tech) {
    const auto& R = tech.rules;
    const int lih = to_dbu(R.get("li.1")) / 2, mch = to_dbu(R.get("ct.1")) / 2;
    const int px = mch + to_dbu(R.get("met1.5")), py = mch + to_dbu(R.get("met1.4"));
    auto sq = [](int v) { return (long long)v * v; };
    const long long li_sp = sq(to_dbu(R.get("li.3"))), m1_sp = sq(to_dbu(R.get("met1.2"))), ct_sp = sq(to_dbu(R.get("ct.2")));
    int net = L.find_net(pin);
    SymCell::PinLabel best{pin, -1, -1};
    long long best_score = -1;
    for (int r = 1; r < g.rows - 1; ++r)
        for (int c = 1; c < g.cols; ++c) {
            Rect li{g.x(c) - lih, g.y(r) - lih, g.x(c) + lih, g.y(r) + lih};
            Rect mc{g.x(c) - mch, g.y(r) - mch, g.x(c) + mch, g.y(r) + mch};
            Rect pad{g.x(c) - px, g.y(r) - py, g.x(c) + px, g.y(r) + py};
            Rect pad_r{g.x(c) - py, g.y(r) - px, g.x(c) + py, g.y(r) + px};  // rotated
            bool covered = false, legal = true;
            auto look = [&](const Shape& s) {
                if (s.net == net && s.layer == Lyr::li && !s.keepout && s.r.x0 <= li.x0 && s.r.y0 <= li.y0 &&
                    s.r.x1 >= li.x1 && s.r.y1 >= li.y1)
                    covered = true;
                // an mcon of the pin's own net exactly there is the via a block router would drop
                bool same_via = s.net == net && s.r.x0 == mc.x0 && s.r.y0 == mc.y0 && s.r.x1 == mc.x1 && s.r.y1 == mc.y1;
                if (s.layer == Lyr::mcon && !(s.keepout && s.net == net) && !same_via && dist2(s.r, mc) < ct_sp) legal = false;
                if (s.net != net && s.layer == Lyr::met1 && (dist2(s.r, pad) < m1_sp || dist2(s.r, pad_r) < m1_sp)) legal = false;
                if (s.net != net && s.layer == Lyr::li && dist2(s.r, li) < li_sp) legal = false;
            };
            for (auto& s : L.shapes) look(s);
            for (auto& s : extra) look(s);
            if (!covered || !legal) continue;
            // A node on a gate column (odd c) needs li1 room in the row above or below it: OpenROAD's pin
            // access took no via on pst_buf_4's A pad, whose gate-column nodes lay between other nets'
            // contact stripes above and below (it took one on a contact column, as on classic_inv_1's).
            if (c % 2 == 1) {
                bool room = false;
                for (int dr : {-1, 1}) {
                    Rect e{g.x(c) - lih, g.y(r + dr) - lih, g.x(c) + lih, g.y(r + dr) + lih};
                    bool ok = true;
                    for (const auto* v : {&L.shapes, &extra})
                        for (auto& s : *v)
                            if (s.net != net && s.layer == Lyr::li && dist2(s.r, e) < li_sp) ok = false;
                    room |= ok;
                }
                if (!room) continue;
            }
            // prefer nodes near the gate-contact rows and the middle of the cell's width
            long long score = 1000 - std::abs(2 * c - g.cols) - 4 * std::min(std::abs(r - 3), std::abs(r - 12));
            if (score > best_score) best_score = score, best.c = c, best.r = r;
        }
    return best;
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
    // Route; if a pin is left without an access point, reserve one on its fixed shapes (keep-outs
    // on met1 and mcon) and route again.
    for (int pass = 0; pass < 2; ++pass) {
        b.sym.routes = route(b.fixed, b.grid, tech, opt);
        std::vector<Shape> routed;
        route_shapes(b.fixed, b.grid, tech, b.sym.routes, routed);
        b.sym.labels.clear();
        bool all = true;
        for (auto& p : nl.pins) {
            auto a = find_access(p.name, b.fixed, routed, b.grid, tech);
            all = all && a.c >= 0;
            b.sym.labels.push_back(a);
        }
        if (all) break;
        if (pass == 1) throw RouteFailure(nl.cell + ": a pin has no li1 node where an mcon can land");
        const auto& R = tech.rules;
        const int mch = to_dbu(R.get("ct.1")) / 2;
        const int px = mch + to_dbu(R.get("met1.5")), py = mch + to_dbu(R.get("met1.4"));
        for (auto& p : nl.pins) {
            auto a = find_access(p.name, b.fixed, {}, b.grid, tech);
            if (a.c < 0) throw RouteFailure(nl.cell + ": pin " + p.name + " has no li1 node where an mcon can land");
            int x = b.grid.x(a.c), y = b.grid.y(a.r), net = b.fixed.find_net(p.name);
            b.fixed.shapes.push_back({Lyr::met1, {x - px, y - py, x + px, y + py}, net, -1, true});
            b.fixed.shapes.push_back({Lyr::met1, {x - py, y - px, x + py, y + px}, net, -1, true});
            b.fixed.shapes.push_back({Lyr::mcon, {x - mch, y - mch, x + mch, y + mch}, net, -1, true});
        }
    }
    return b;
}

BuiltCell build_cell(const Netlist& nl, const Tech& tech, bool trace) {
    // The dense placements (the narrowest few) and the release-1 one; at each width, from the
    // narrowest up, they are routed in that order, the chain placer's before the column search's.
    // A cell that routes at none is widened by a site, up to widen_limit sites past the chain
    // placer's narrowest.
    const int candidates = 64, widen_limit = 4;
    std::vector<Placement> pls = place_candidates(nl, tech, true, candidates);
    pls.push_back(place(nl, tech, false));
    int lo = pls[0].sites, lo_chain = 1 << 20;
    for (auto& p : pls) lo = std::min(lo, p.sites);
    for (auto& p : pls)
        if (!p.searched) lo_chain = std::min(lo_chain, p.sites);
    for (int sites = lo;; ++sites) {
        std::exception_ptr last;  // the last routing failure at this width
        // the chain placer's placements first, then those with a half of the column search
        for (int pass = 0; pass < 2; ++pass)
        for (auto& pl : pls) {
            if (pl.sites > sites || pl.searched != (pass == 1)) continue;
            pad_placement(pl, sites);
            if (sites > tech.tmpl.get("max_sites"))  // GATE: gen_max_sites
                throw Error(nl.cell + ": needs more than " + fmt(tech.tmpl.get("max_sites")) +
                            " sites, the widest cell whose diffusion stays within 15 um of the taps (LU.2, LU.3)");
            try {
                return finish(nl, pl, tech, trace);
            } catch (const RouteFailure& e) {
                last = std::current_exception();
                if (trace) {
                    std::cerr << nl.cell << ": " << e.what() << " at " << sites << " sites\n";
                    SymCell sc;
                    sc.nl = nl, sc.pl = pl;
                    Layout fx = fixed_layout(nl, pl, tech);
                    std::cerr << trace_sym(sc, fx, Grid::make(pl, tech));
                }
            }
        }
        if (last && sites >= lo_chain + widen_limit) std::rethrow_exception(last);
    }
}

BuiltCell reroute(const SymCell& s, const Tech& tech, bool trace) { return finish(s.nl, s.pl, tech, trace, s.blocks); }
}  // namespace mbg
