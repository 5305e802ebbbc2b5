#include "check/selfcheck.h"

#include <boost/polygon/polygon.hpp>
#include <cstdio>
#include <map>

namespace mbg {

namespace bp = boost::polygon;
using namespace boost::polygon::operators;
using PSet = bp::polygon_90_set_data<int>;
using BRect = bp::rectangle_data<int>;
using Poly = bp::polygon_90_with_holes_data<int>;

std::string Violation::text() const {
    char b[160];
    std::snprintf(b, sizeof b, "%s at (%.3f, %.3f)-(%.3f, %.3f) um", rule.c_str(), where.x0 * kUnit, where.y0 * kUnit,
                  where.x1 * kUnit, where.y1 * kUnit);
    return b;
}

namespace {
// Coordinates are doubled inside the check so that half-unit shrinks are exact.
PSet set2(const std::vector<Rect>& rs) {
    PSet s;
    for (auto& r : rs) s.insert(BRect(2 * r.x0, 2 * r.y0, 2 * r.x1, 2 * r.y1));
    s.clean();
    return s;
}
Rect box2(const PSet& s) {
    BRect b;
    bp::extents(b, s);
    return {bp::xl(b) / 2, bp::yl(b) / 2, bp::xh(b) / 2, bp::yh(b) / 2};
}
std::vector<Rect> pieces(const PSet& s) {
    std::vector<BRect> v;
    s.get_rectangles(v);
    std::vector<Rect> out;
    for (auto& b : v) out.push_back({bp::xl(b), bp::yl(b), bp::xh(b), bp::yh(b)});
    return out;
}

struct Checker {
    std::vector<Violation> out;
    void add(const std::string& rule, const PSet& where) {
        if (where.empty()) return;
        std::vector<Poly> ps;
        where.get(ps);
        for (auto& p : ps) {
            PSet one;
            one.insert(p);
            out.push_back({rule, box2(one)});
        }
    }
    // parts narrower than w (opening by a w x w square removes them)
    void width(const std::string& rule, const PSet& s, int w) {
        PSet open = s;
        open.shrink2(w - 1, w - 1, w - 1, w - 1);
        open.bloat2(w - 1, w - 1, w - 1, w - 1);
        add(rule, s - open);  // GATE: selfcheck_width
    }
    // euclidean gaps below sp between different polygons; notches inside one polygon by closing
    void spacing(const std::string& rule, const PSet& s, int sp) {
        std::vector<Poly> ps;
        s.get(ps);
        std::vector<std::vector<Rect>> rs;
        for (auto& p : ps) {
            PSet one;
            one.insert(p);
            rs.push_back(pieces(one));
        }
        long long lim = 4LL * sp * sp;  // doubled coordinates
        for (size_t i = 0; i < rs.size(); ++i)
            for (size_t j = i + 1; j < rs.size(); ++j)
                for (auto& a : rs[i])
                    for (auto& b : rs[j])
                        if (dist2(a, b) < lim)  // GATE: selfcheck_spacing (and the notch below)
                            out.push_back({rule, {std::min(a.x0, b.x0) / 2, std::min(a.y0, b.y0) / 2,
                                                  std::max(a.x1, b.x1) / 2, std::max(a.y1, b.y1) / 2}});
        for (auto& p : ps) {
            PSet one, closed;
            one.insert(p);
            closed = one;
            closed.bloat2(sp - 1, sp - 1, sp - 1, sp - 1);  // fills gaps below sp only
            closed.shrink2(sp - 1, sp - 1, sp - 1, sp - 1);
            add(rule + " (notch)", closed - one);
        }
    }
    // necks: two reflex corners of one polygon closer than w with the polygon on both sides of
    // the segment between them (two wide shapes meeting along a short edge)
    void necks(const std::string& rule, const PSet& s, int w) {
        std::vector<Poly> ps;
        s.get(ps);
        long long lim = 4LL * w * w;
        auto inside = [&](long long x, long long y) {
            PSet pt;
            pt.insert(BRect((int)x - 1, (int)y - 1, (int)x + 1, (int)y + 1));
            PSet out = pt - s;
            return out.empty();
        };
        for (auto& p : ps) {
            std::vector<std::vector<bp::point_data<int>>> rings;
            rings.emplace_back(p.begin(), p.end());
            for (auto h = p.begin_holes(); h != p.end_holes(); ++h) rings.emplace_back(h->begin(), h->end());
            std::vector<bp::point_data<int>> reflex;
            for (auto& ring : rings) {
                size_t n = ring.size();
                for (size_t i = 0; i < n; ++i) {
                    const auto& b = ring[i];
                    // a corner is reflex when the polygon covers three of the four quadrants around it
                    int cover = 0;
                    for (int dx : {-1, 1})
                        for (int dy : {-1, 1}) cover += inside(b.x() + dx, b.y() + dy);
                    if (cover == 3) reflex.push_back(b);
                }
            }
            for (size_t i = 0; i < reflex.size(); ++i)
                for (size_t j = i + 1; j < reflex.size(); ++j) {
                    long long dx = reflex[i].x() - reflex[j].x(), dy = reflex[i].y() - reflex[j].y();
                    // GATE: selfcheck_neck
                    if (dx * dx + dy * dy >= lim || (dx != 0 && dy != 0)) continue;  // necks are axis-aligned
                    long long mx = (reflex[i].x() + (long long)reflex[j].x()) / 2, my = (reflex[i].y() + (long long)reflex[j].y()) / 2;
                    // both sides of the segment inside: step across it perpendicular to its direction
                    auto sgn = [](long long v) { return (long long)((v > 0) - (v < 0)); };
                    long long px = -2 * sgn(dy), py = 2 * sgn(dx);  // perpendicular to the segment
                    if (inside(mx + px, my + py) && inside(mx - px, my - py))
                        out.push_back({rule + " (neck)", {(int)std::min(reflex[i].x(), reflex[j].x()) / 2,
                                                           (int)std::min(reflex[i].y(), reflex[j].y()) / 2,
                                                           (int)std::max(reflex[i].x(), reflex[j].x()) / 2,
                                                           (int)std::max(reflex[i].y(), reflex[j].y()) / 2}});
                }
        }
    }
    void area(const std::string& rule, const PSet& s, double min_um2) {
        std::vector<Poly> ps;
        s.get(ps);
        for (auto& p : ps) {
            double a = (double)bp::area(p) / 4.0 * kUnit * kUnit;
            if (a + 1e-9 < min_um2) {  // GATE: selfcheck_area
                PSet one;
                one.insert(p);
                out.push_back({rule, box2(one)});
            }
        }
    }
    // every inner rectangle grown by e (per side: left, right, bottom, top) lies inside outer
    void enclosure(const std::string& rule, const std::vector<Rect>& inner, const PSet& outer, int ex, int ey) {
        for (auto& r : inner) {
            PSet g = set2({{r.x0, r.y0, r.x1, r.y1}});
            g.bloat2(2 * ex, 2 * ex, 2 * ey, 2 * ey);
            PSet miss = g - outer;
            if (!miss.empty()) out.push_back({rule, r});  // GATE: selfcheck_enclosure
        }
    }
    // enclosure e on two opposite sides (either pair) and at least 0 on the others
    void enclosure_opposite(const std::string& rule, const std::vector<Rect>& inner, const PSet& outer, int e) {
        for (auto& r : inner) {
            PSet gx = set2({{r.x0 - e, r.y0, r.x1 + e, r.y1}}), gy = set2({{r.x0, r.y0 - e, r.x1, r.y1 + e}});
            PSet mx = gx - outer, my = gy - outer;
            if (!mx.empty() && !my.empty()) out.push_back({rule, r});  // GATE: selfcheck_enclosure (opposite sides)
        }
    }
};
}  // namespace

std::vector<std::string> template_check(const Tech& tech) {
    auto t = [&](const char* k) { return to_dbu(tech.tmpl.get(k)); };
    auto r = [&](const char* k) { return to_dbu(tech.rules.get(k)); };
    std::vector<std::string> bad;
    auto need = [&](bool ok, const std::string& rule, const std::string& why) {
        if (!ok) bad.push_back(rule + " (template: " + why + ")");  // GATE: template_lvtn
    };
    // a neighbour beyond the shared VGND rail (any x) has its band lvtn_bot off the same edge
    need(2 * t("lvtn_bot") >= r("lvtn.2"), "lvtn.2", "2 x lvtn_bot < lvtn.2");
    // the kit's hvtp reaches our left and right edges from kit_hvtp_bot
    need(t("kit_hvtp_bot") - t("lvtn_side_top") >= r("lvtn.9"), "lvtn.9", "kit_hvtp_bot - lvtn_side_top < lvtn.9");
    need(t("lvtn_inset") >= r("lvtn.9"), "lvtn.9", "lvtn_inset < lvtn.9");
    need(t("lvtn_side_top") - t("lvtn_bot") >= r("lvtn.1a"), "lvtn.1a", "lvtn_side_top - lvtn_bot < lvtn.1a");
    // the widest nfet, drawn down from ndiff_top, stays inside the band
    need(t("ndiff_top") - t("nfet_wmax") - r("lvtn.4b") >= t("lvtn_bot"), "lvtn.4b", "ndiff_top - nfet_wmax - lvtn.4b < lvtn_bot");
    need(t("ndiff_top") + r("lvtn.4b") <= t("lvtn_top"), "lvtn.4b", "ndiff_top + lvtn.4b > lvtn_top");
    return bad;
}

std::vector<Violation> self_check(const Layout& L, const Tech& tech) {
    const auto& R = tech.rules;
    auto d = [&](const char* k) { return to_dbu(R.get(k)); };
    std::map<Lyr, std::vector<Rect>> by;
    for (auto& s : L.shapes)
        if (!s.keepout) by[s.layer].push_back(s.r);
    Checker c;
    PSet li = set2(by[Lyr::li]), m1 = set2(by[Lyr::met1]);
    std::vector<Rect> diffs = by[Lyr::ndiff];
    diffs.insert(diffs.end(), by[Lyr::pdiff].begin(), by[Lyr::pdiff].end());
    PSet diff = set2(diffs), poly = set2(by[Lyr::poly]);
    c.width("li.1", li, d("li.1"));
    c.necks("li.1", li, d("li.1"));
    c.spacing("li.3", li, d("li.3"));
    c.area("li.6", li, R.get("li.6"));
    c.width("met1.1", m1, d("met1.1"));
    c.necks("met1.1", m1, d("met1.1"));
    c.spacing("met1.2", m1, d("met1.2"));
    c.area("met1.6", m1, R.get("met1.6"));
    c.width("poly.1a", poly, d("poly.1a"));
    c.spacing("poly.2", poly, d("poly.2"));
    c.spacing("difftap.3", diff, d("difftap.3"));
    c.spacing("licon.2", set2(by[Lyr::licon]), d("licon.2"));
    c.spacing("ct.2", set2(by[Lyr::mcon]), d("ct.2"));
    // contacts: licon on diffusion, licon on poly, mcon
    std::vector<Rect> dl, pl;
    for (auto& r : by[Lyr::licon]) {
        bool on_diff = false;
        for (auto& x : diffs) on_diff = on_diff || x.overlaps(r);
        (on_diff ? dl : pl).push_back(r);
    }
    c.enclosure("licon.5a", dl, diff, d("licon.5a"), d("licon.5a"));
    c.enclosure("licon.8", pl, poly, d("licon.8"), d("licon.8"));
    c.enclosure_opposite("licon.8a", pl, poly, d("licon.8a"));
    c.enclosure_opposite("li.5", by[Lyr::licon], li, d("li.5"));
    c.enclosure("ct.4", by[Lyr::mcon], li, 0, 0);
    c.enclosure("met1.4", by[Lyr::mcon], m1, d("met1.4"), d("met1.4"));
    // lvtn: the band encloses every nfet (lvt) gate and is wide enough; at abutment it keeps
    // lvtn.2 to a neighbour's band beyond the VGND rail and lvtn.9 to a kit neighbour's hvtp
    PSet lvtn = set2(lvtn_band(L.width, L.height, tech));
    c.enclosure("lvtn.4b", by[Lyr::ngate], lvtn, d("lvtn.4b"), d("lvtn.4b"));  // GATE: selfcheck_lvtn4b
    c.width("lvtn.1a", lvtn, d("lvtn.1a"));
    c.necks("lvtn.1a", lvtn, d("lvtn.1a"));
    for (auto& v : template_check(tech)) c.out.push_back({v, {0, 0, L.width, L.height}});
    // gates: poly end cap and source/drain extension around every gate
    for (auto* gl : {&by[Lyr::ngate], &by[Lyr::pgate]}) {
        c.enclosure("poly.8", *gl, poly, 0, d("poly.8"));
        for (auto& g : *gl)  // transistor width runs along y (gates are vertical)
            if (g.y1 - g.y0 < d("difftap.2")) c.out.push_back({"difftap.2", g});  // GATE: selfcheck_gate_width
    }
    return c.out;
}
}  // namespace mbg
