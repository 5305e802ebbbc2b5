#include "write/physical.h"

#include <boost/polygon/polygon.hpp>
#include <cstdio>
#include <map>
#include <sstream>

#include "write/netlist.h"

namespace mbg {

namespace bp = boost::polygon;
using namespace boost::polygon::operators;
using PSet = bp::polygon_90_set_data<int>;
using BRect = bp::rectangle_data<int>;

namespace {
PSet to_set(const std::vector<Rect>& rs) {
    PSet s;
    for (auto& r : rs) s.insert(BRect(r.x0, r.y0, r.x1, r.y1));
    s.clean();
    return s;
}
std::vector<Rect> rects_of(const PSet& s) {
    std::vector<BRect> v;
    s.get_rectangles(v);
    std::vector<Rect> out;
    for (auto& b : v) out.push_back({bp::xl(b), bp::yl(b), bp::xh(b), bp::yh(b)});
    std::sort(out.begin(), out.end(), [](const Rect& a, const Rect& b) {
        return std::tie(a.y0, a.x0, a.y1, a.x1) < std::tie(b.y0, b.x0, b.y1, b.x1);
    });
    return out;
}
std::string um(int dbu) {
    char b[32];
    std::snprintf(b, sizeof b, "%.3f", dbu * kUnit);
    return b;
}
}  // namespace

// Two shapes of one net closer than the spacing rule but not touching leave a notch that DRC
// flags (it does not know nets): bridge each such gap where the shapes face each other.
void fill_gaps(Layout& L, Lyr layer, int sp, int w) {
    std::vector<Shape> add;
    std::map<int, PSet> net_set;  // what each net already covers on the layer
    for (auto& s : L.shapes)
        if (s.layer == layer && s.net >= 0) net_set[s.net].insert(BRect(s.r.x0, s.r.y0, s.r.x1, s.r.y1));
    for (size_t i = 0; i < L.shapes.size(); ++i)
        for (size_t j = i + 1; j < L.shapes.size(); ++j) {
            const Shape &a = L.shapes[i], &b = L.shapes[j];
            if (a.layer != layer || b.layer != layer || a.net != b.net || a.net < 0 || a.r.touches(b.r)) continue;
            if (dist2(a.r, b.r) >= (long long)sp * sp) continue;
            int oy0 = std::max(a.r.y0, b.r.y0), oy1 = std::min(a.r.y1, b.r.y1);
            int ox0 = std::max(a.r.x0, b.r.x0), ox1 = std::min(a.r.x1, b.r.x1);
            // stretch the smaller shape until it meets the other: the bridge keeps its full width
            Rect gap = oy1 > oy0 ? Rect{std::min(a.r.x1, b.r.x1), oy0, std::max(a.r.x0, b.r.x0), oy1}
                                 : Rect{ox0, std::min(a.r.y1, b.r.y1), ox1, std::max(a.r.y0, b.r.y0)};
            if (oy1 > oy0 || ox1 > ox0) {
                PSet g;
                g.insert(BRect(gap.x0, gap.y0, gap.x1, gap.y1));
                PSet open = g - net_set[a.net];
                if (open.empty()) continue;  // already bridged by another shape of the net
            }
            if (!(oy1 > oy0 || ox1 > ox0)) continue;  // diagonal: left to the self-check
            // candidates: the gap grown to the minimum width (downwards or upwards along the
            // facing edges), or the smaller shape stretched to meet the other one
            bool side = oy1 > oy0;
            std::vector<Rect> cand;
            for (int dir = 0; dir < 2; ++dir) {
                Rect g = gap;
                int& lo = side ? g.y0 : g.x0;
                int& hi = side ? g.y1 : g.x1;
                if (hi - lo < w) (dir == 0 ? lo : hi) = dir == 0 ? hi - w : lo + w;
                cand.push_back(g);
            }
            const Shape& sm = (long long)(a.r.x1 - a.r.x0) * (a.r.y1 - a.r.y0) <= (long long)(b.r.x1 - b.r.x0) * (b.r.y1 - b.r.y0) ? a : b;
            const Shape& big = &sm == &a ? b : a;
            Rect r = sm.r;
            if (side) {
                r.x0 = std::min(r.x0, big.r.x1);
                r.x1 = std::max(r.x1, big.r.x0);
            } else {
                r.y0 = std::min(r.y0, big.r.y1);
                r.y1 = std::max(r.y1, big.r.y0);
            }
            cand.push_back(r);
            for (auto& c : cand) {
                // the bridge must meet each shape along at least the minimum width (no neck)
                auto meet = [&](const Rect& o) {
                    return side ? std::min(c.y1, o.y1) - std::max(c.y0, o.y0) : std::min(c.x1, o.x1) - std::max(c.x0, o.x0);
                };
                if (meet(a.r) < w || meet(b.r) < w) continue;
                bool clear = true;
                for (auto& o : L.shapes)
                    if (o.layer == layer && o.net != a.net && dist2(o.r, c) < (long long)sp * sp) clear = false;
                if (clear) {
                    add.push_back({layer, c, a.net});
                    net_set[a.net].insert(BRect(c.x0, c.y0, c.x1, c.y1));
                    break;
                }
            }
        }
    L.shapes.insert(L.shapes.end(), add.begin(), add.end());
}

Layout full_layout(const BuiltCell& b, const Tech& tech) {
    Layout L = b.fixed;
    L.shapes.clear();
    for (auto& s : b.fixed.shapes)
        if (!s.keepout) L.shapes.push_back(s);
    std::vector<Shape> routed;
    route_shapes(b.fixed, b.grid, tech, b.sym.routes, routed);
    L.shapes.insert(L.shapes.end(), routed.begin(), routed.end());
    fill_gaps(L, Lyr::li, to_dbu(tech.rules.get("li.3")), to_dbu(tech.rules.get("li.1")));
    fill_gaps(L, Lyr::met1, to_dbu(tech.rules.get("met1.2")), to_dbu(tech.rules.get("met1.1")));
    const int h = to_dbu(tech.tmpl.get("label_size")) / 2;
    for (auto& l : b.sym.labels)
        L.labels.push_back({l.net, Lyr::li, {b.grid.x(l.c) - h, b.grid.y(l.r) - h, b.grid.x(l.c) + h, b.grid.y(l.r) + h}});
    return L;
}

std::string write_mag(const Layout& L, const Netlist& nl, const Tech& tech) {
    const auto& T = tech.tmpl;
    const int W = L.width, H = L.height;
    std::map<Lyr, std::vector<Rect>> by;
    for (auto& s : L.shapes) by[s.layer].push_back(s.r);
    PSet ndiff = to_set(by[Lyr::ndiff]), pdiff = to_set(by[Lyr::pdiff]);
    PSet ngate = to_set(by[Lyr::ngate]), pgate = to_set(by[Lyr::pgate]);
    PSet licon = to_set(by[Lyr::licon]);
    PSet ndc = licon & ndiff, pdc = licon & pdiff;
    PSet pc = licon - ndiff - pdiff;
    PSet mcon = to_set(by[Lyr::mcon]);
    // Magic keeps one type per point of a plane: contacts replace diffusion, poly and li1.
    std::vector<std::pair<std::string, PSet>> layers = {
        {"nwell", to_set(by[Lyr::nwell])},
        {"pwell", to_set({{0, 0, W, to_dbu(T.get("pwell_top"))}, {0, H - to_dbu(T.get("pwell_top")), W, H}})},
        {tech.device("nfet").magic_type, ngate},
        {tech.device("pfet").magic_type, pgate},
        {"ndiff", ndiff - ngate - ndc},
        {"pdiff", pdiff - pgate - pdc},
        {"ndiffc", ndc},
        {"pdiffc", pdc},
        {"poly", to_set(by[Lyr::poly]) - ngate - pgate - pc},
        {"polycont", pc},
        {"locali", to_set(by[Lyr::li]) - licon - mcon},
        {"viali", mcon},
        {"metal1", to_set(by[Lyr::met1]) - mcon},
    };
    std::ostringstream o;
    o << "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n";
    for (auto& [name, set] : layers) {
        auto rs = rects_of(set);
        if (rs.empty()) continue;
        o << "<< " << name << " >>\n";
        for (auto& r : rs) o << "rect " << r.x0 << " " << r.y0 << " " << r.x1 << " " << r.y1 << "\n";
    }
    // labels and ports, numbered in the CDL's port order
    auto order = port_order(nl);
    auto port = [&](const std::string& n) {
        for (size_t i = 0; i < order.size(); ++i)
            if (order[i] == n) return (int)i + 1;
        return 0;
    };
    const int lh = to_dbu(T.get("label_size")) / 2;
    const int cx = to_dbu(T.get("site_w")) / 2;
    auto flabel = [&](const char* layer, Rect r, const std::string& n, const char* cls) {
        o << "flabel " << layer << " s " << r.x0 << " " << r.y0 << " " << r.x1 << " " << r.y1
          << " 0 FreeSans 200 0 0 0 " << n << "\nport " << port(n) << " nsew " << cls << "\n";
    };
    o << "<< labels >>\n";
    for (auto& l : L.labels) {
        std::string dir;
        for (auto& p : nl.pins)
            if (p.name == l.net) dir = p.dir;
        flabel("locali", l.r, l.net, dir == "input" ? "signal input" : "signal output");
    }
    flabel("metal1", {cx - lh, -lh, cx + lh, lh}, "VGND", "ground bidirectional");
    flabel("metal1", {cx - lh, H - lh, cx + lh, H + lh}, "VGND", "ground bidirectional");
    flabel("metal1", {cx - lh, H / 2 - lh, cx + lh, H / 2 + lh}, "VPWR", "power bidirectional");
    flabel("nwell", {cx - lh, H / 2 - lh, cx + lh, H / 2 + lh}, "VPB", "power bidirectional");
    flabel("pwell", {cx - lh, 0, cx + lh, 2 * lh}, "VNB", "ground bidirectional");
    flabel("pwell", {cx - lh, H - 2 * lh, cx + lh, H}, "VNB", "ground bidirectional");
    // Implant strips run edge to edge so that abutting cells (and the kit's tap and fill cells)
    // leave no nsdm.1/psdm.1 gaps; the lvtn band (lvtn_band) keeps clear of the VGND edges and of
    // a kit neighbour's hvtp. Magic adds these to what it generates.
    auto d = [&](const char* k) { return to_dbu(T.get(k)); };
    int ie = d("implant_ext");
    o << "<< properties >>\n";
    o << "string LEFclass CORE\n";
    o << "string LEFsite unithddbl\n";
    o << "string LEFsymmetry X Y\n";
    o << "string FIXED_BBOX 0 0 " << W << " " << H << "\n";
    o << "string MASKHINTS_NSDM 0 " << -ie << " " << W << " " << d("nsdm_top") << " 0 " << H - d("nsdm_top") << " "
      << W << " " << H + ie << "\n";
    o << "string MASKHINTS_PSDM 0 " << d("psdm_bot") << " " << W << " " << H - d("psdm_bot") << "\n";
    o << "string MASKHINTS_LVTN";
    for (auto& r : lvtn_band(W, H, tech)) o << " " << r.x0 << " " << r.y0 << " " << r.x1 << " " << r.y1;
    o << "\n";
    o << "<< end >>\n";
    return o.str();
}

std::string write_lef(const Layout& L, const Netlist& nl, const Tech& tech) {
    std::ostringstream o;
    const auto& T = tech.tmpl;
    o << "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n";
    o << "MACRO " << nl.cell << "\n  CLASS CORE ;\n  FOREIGN " << nl.cell << " ;\n  ORIGIN 0 0 ;\n";
    o << "  SIZE " << um(L.width) << " BY " << um(L.height) << " ;\n  SYMMETRY X Y ;\n  SITE unithddbl ;\n";
    auto rects = [&](const std::string& net, Lyr layer) {
        std::vector<Rect> v;
        for (auto& s : L.shapes)
            if (s.layer == layer && s.net >= 0 && L.nets[s.net] == net) v.push_back(s.r);
        return rects_of(to_set(v));
    };
    auto emit = [&](const char* lefname, const std::vector<Rect>& rs, const char* indent) {
        if (rs.empty()) return;
        o << indent << "LAYER " << lefname << " ;\n";
        for (auto& r : rs)
            o << indent << "  RECT " << um(r.x0) << " " << um(r.y0) << " " << um(r.x1) << " " << um(r.y1) << " ;\n";
    };
    for (auto& p : nl.pins) {
        o << "  PIN " << p.name << "\n    DIRECTION " << (p.dir == "input" ? "INPUT" : "OUTPUT")
          << " ;\n    USE SIGNAL ;\n    PORT\n";
        emit("li1", rects(p.name, Lyr::li), "      ");
        emit("mcon", rects(p.name, Lyr::mcon), "      ");  // so a block router keeps ct.2 to them
        emit("met1", rects(p.name, Lyr::met1), "      ");
        o << "    END\n  END " << p.name << "\n";
    }
    const int W = L.width, H = L.height, rail = to_dbu(T.get("rail_w")) / 2;
    auto power = [&](const char* n, const char* use, const char* layer, std::vector<Rect> rs) {
        o << "  PIN " << n << "\n    DIRECTION INOUT ;\n    USE " << use << " ;\n    PORT\n";
        emit(layer, rs, "      ");
        o << "    END\n  END " << n << "\n";
    };
    int nw = to_dbu(T.get("nwell_bot"));
    power("VGND", "GROUND", "met1", {{0, -rail, W, rail}, {0, H - rail, W, H + rail}});
    power("VNB", "GROUND", "pwell", {{0, 0, W, to_dbu(T.get("pwell_top"))}, {0, H - to_dbu(T.get("pwell_top")), W, H}});
    power("VPB", "POWER", "nwell", {{0, nw, W, H - nw}});
    power("VPWR", "POWER", "met1", {{0, H / 2 - rail, W, H / 2 + rail}});
    // everything else on li1 and met1 is an obstruction
    std::vector<Rect> li, m1, mc;
    for (auto& s : L.shapes) {
        if (s.net < 0) continue;
        const std::string& n = L.nets[s.net];
        bool pin = false;
        for (auto& p : nl.pins) pin = pin || p.name == n;
        if (pin) continue;
        if (s.layer == Lyr::li) li.push_back(s.r);
        if (s.layer == Lyr::mcon) mc.push_back(s.r);
        bool rail_shape = s.layer == Lyr::met1 && s.r.x0 == 0 && s.r.x1 == W && (s.r.y1 - s.r.y0) == 2 * rail;
        if (s.layer == Lyr::met1 && !rail_shape) m1.push_back(s.r);
    }
    o << "  OBS\n";
    emit("li1", rects_of(to_set(li)), "    ");
    emit("mcon", rects_of(to_set(mc)), "    ");
    emit("met1", rects_of(to_set(m1)), "    ");
    o << "  END\nEND " << nl.cell << "\n\nEND LIBRARY\n";
    return o.str();
}
}  // namespace mbg
