// mazebufgen unit tests: a plain runner that ends with "N passed, N failed".
// Router tests run on hand-made grids (tests/cases/router/*.grid); cell tests run the whole
// symbolic flow on every release-1 cell and check its result independently of the router.
#include <dirent.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>

#include "bench/deck.h"
#include "bench/netlist.h"
#include "cell/build.h"
#include "check/selfcheck.h"
#include "write/physical.h"
#include "place/placer.h"
#include "topology/topology.h"
#include "util/error.h"
#include "util/text.h"
#include "write/netlist.h"

using namespace mbg;

static int passed = 0, failed = 0;
#define CHECK(cond, what)                                                        \
    do {                                                                         \
        if (cond) {                                                              \
            ++passed;                                                            \
        } else {                                                                 \
            ++failed;                                                            \
            std::cout << "FAIL " << __LINE__ << ": " << (what) << "\n";          \
        }                                                                        \
    } while (0)

static std::string root() { return MBG_SOURCE_DIR; }

static std::vector<std::string> list_dir(const std::string& d, const std::string& ext) {
    std::vector<std::string> out;
    if (DIR* dir = opendir(d.c_str())) {
        while (auto* e = readdir(dir)) {
            std::string n = e->d_name;
            if (n.size() > ext.size() && n.compare(n.size() - ext.size(), ext.size(), ext) == 0) out.push_back(d + "/" + n);
        }
        closedir(dir);
    }
    std::sort(out.begin(), out.end());
    return out;
}

// ---- independent checks of a routed cell -------------------------------------------------
// Every net's conducting shapes form one connected piece (rails of a net count as one, as
// the block's power grid joins them).
static int components(const Layout& L, const std::vector<Shape>& routed, int net) {
    std::vector<const Shape*> s;
    for (auto& x : L.shapes)
        if (x.net == net && !x.keepout && (x.layer == Lyr::li || x.layer == Lyr::met1 || x.layer == Lyr::mcon)) s.push_back(&x);
    for (auto& x : routed)
        if (x.net == net) s.push_back(&x);
    std::vector<int> up(s.size());
    for (size_t i = 0; i < up.size(); ++i) up[i] = (int)i;
    std::function<int(int)> find = [&](int x) { return up[x] == x ? x : up[x] = find(up[x]); };
    auto conn = [](Lyr a, Lyr b) {
        return a == b || (a == Lyr::mcon && b != Lyr::mcon) || (b == Lyr::mcon && a != Lyr::mcon);
    };
    for (size_t i = 0; i < s.size(); ++i)
        for (size_t j = i + 1; j < s.size(); ++j) {
            bool same_group = s[i]->group >= 0 && s[i]->group == s[j]->group;
            bool touch = conn(s[i]->layer, s[j]->layer) && s[i]->r.touches(s[j]->r) &&
                         (s[i]->layer == s[j]->layer || s[i]->r.overlaps(s[j]->r));
            if (same_group || touch) up[find((int)i)] = find((int)j);
        }
    int n = 0;
    for (size_t i = 0; i < s.size(); ++i) n += find((int)i) == (int)i;
    return n;
}

// Spacing between shapes of different nets on li1 and met1, and between any two mcons.
static int spacing_violations(const Layout& L, const std::vector<Shape>& routed, const Tech& t, std::string* first) {
    std::vector<Shape> all(L.shapes.begin(), L.shapes.end());
    all.insert(all.end(), routed.begin(), routed.end());
    auto sp = [&](const std::string& r) { long long v = to_dbu(t.rules.get(r)); return v * v; };
    long long li = sp("li.3"), m1 = sp("met1.2"), ct = sp("ct.2");
    int n = 0;
    for (size_t i = 0; i < all.size(); ++i)
        for (size_t j = i + 1; j < all.size(); ++j) {
            auto &a = all[i], &b = all[j];
            if (a.layer != b.layer || (a.keepout && b.keepout)) continue;
            long long d = dist2(a.r, b.r);
            bool bad = false;
            if (a.layer == Lyr::mcon) bad = !a.r.overlaps(b.r) && d < ct && !(a.r.x0 == b.r.x0 && a.r.y0 == b.r.y0);
            else if (a.layer == Lyr::li) bad = a.net != b.net && d < li;
            else if (a.layer == Lyr::met1) bad = a.net != b.net && d < m1;
            if (bad) {
                ++n;
                if (first && first->empty())
                    *first = std::string(lyr_name(a.layer)) + " " + L.nets[a.net] + " vs " + L.nets[b.net];
            }
        }
    return n;
}

// ---- router on hand-made grids --------------------------------------------------------------
static void router_case(const std::string& path, const Tech& tech) {
    Layout L;
    L.cell = path.substr(path.rfind('/') + 1);
    Grid g;
    g.pitch_x = to_dbu(tech.tmpl.get("col_pitch"));
    g.pitch_y = to_dbu(tech.tmpl.get("row_pitch"));
    g.row0 = to_dbu(tech.tmpl.get("row0_y"));
    bool has_m1 = false;
    int met1only = -1;
    std::vector<std::vector<std::string>> expects;
    auto square = [&](int l, int c, int r) {
        int h = to_dbu(tech.rules.get(l == kLi ? "li.1" : "met1.1")) / 2;
        return Rect{g.x(c) - h, g.y(r) - h, g.x(c) + h, g.y(r) + h};
    };
    std::ifstream in(path);
    std::string line;
    while (std::getline(in, line)) {
        auto f = split_ws(strip_comment(line));
        if (f.empty()) continue;
        if (f[0] == "size") g.cols = std::stoi(f[1]), g.rows = std::stoi(f[2]);
        else if (f[0] == "layers") has_m1 = std::find(f.begin(), f.end(), "met1") != f.end();
        else if (f[0] == "met1only") met1only = std::stoi(f[1]);
        else if (f[0] == "term") L.shapes.push_back({Lyr::li, square(kLi, std::stoi(f[3]), std::stoi(f[4])), L.net_id(f[1])});
        else if (f[0] == "block") {
            int l = f[1] == "li1" ? kLi : kM1;
            L.shapes.push_back({l == kLi ? Lyr::li : Lyr::met1, square(l, std::stoi(f[2]), std::stoi(f[3])), L.net_id("(blocked)"), -1, true});
        } else if (f[0] == "expect") expects.push_back(f);
    }
    int blocked = L.net_id("(blocked)");
    for (int c = 1; c < g.cols; ++c)
        for (int r = 0; r < g.rows; ++r)
            if (!has_m1 || (met1only >= 0 && std::abs(c - met1only) >= 2))
                L.shapes.push_back({Lyr::met1, square(kM1, c, r), blocked, -1, true});
    std::string err;
    RouteResult rr;
    try {
        rr = route(L, g, tech);
    } catch (const Error& e) {
        err = e.what();
    }
    for (auto& e : expects) {
        if (e[1] == "fail") {
            CHECK(!err.empty() && err.find("net " + e[2]) != std::string::npos, L.cell + ": expected failure naming net " + e[2] + ", got '" + err + "'");
        } else if (e[1] == "routed") {
            CHECK(err.empty(), L.cell + ": expected to route, got '" + err + "'");
            if (!err.empty()) continue;
            std::vector<Shape> routed;
            route_shapes(L, g, tech, rr, routed);
            for (size_t n = 0; n < L.nets.size(); ++n)
                if (L.nets[n] != "(blocked)") CHECK(components(L, routed, (int)n) == 1, L.cell + ": net " + L.nets[n] + " not connected");
            std::string first;
            CHECK(spacing_violations(L, routed, tech, &first) == 0, L.cell + ": spacing " + first);
        } else if (e[1] == "ripups") {
            CHECK(rr.ripups >= std::stoi(e[2]), L.cell + ": expected rip-ups, got " + std::to_string(rr.ripups));
        } else if (e[1] == "length") {
            size_t len = 0;
            for (auto& n : rr.nets)
                if (n.net == e[2])
                    for (auto& p : n.paths) len += p.size();
            CHECK(len == (size_t)std::stoi(e[3]), L.cell + ": path length " + std::to_string(len));
        }
    }
}

// ---- every release-1 cell -------------------------------------------------------------------
static int cdl_output_terminals(const std::string& cdl, const std::string& out) {
    std::map<std::string, bool> dev;  // logical device (instance name before '_') -> S/D on out
    std::istringstream in(cdl);
    std::string line;
    while (std::getline(in, line)) {
        if (line.empty() || line[0] != 'X') continue;
        auto f = split_ws(line);
        std::string name = f[0].substr(1, f[0].rfind('_') - 1);
        dev[name] = dev[name] || f[1] == out || f[3] == out;
    }
    int n = 0;
    for (auto& [k, v] : dev) n += v;
    return n;
}

static void cell_tests(const Tech& tech) {
    auto topos = load_release(root() + "/cells");
    int cells = 0;
    for (auto& t : topos)
        for (int d : t.drives) {
            Netlist nl = t.expand(d);
            ++cells;
            BuiltCell b;
            try {
                b = build_cell(nl, tech);
            } catch (const Error& e) {
                CHECK(false, nl.cell + ": " + e.what());
                continue;
            }
            std::vector<Shape> routed;
            route_shapes(b.fixed, b.grid, tech, b.sym.routes, routed);
            for (size_t n = 0; n < b.fixed.nets.size(); ++n)
                CHECK(components(b.fixed, routed, (int)n) == 1, nl.cell + ": net " + b.fixed.nets[n] + " is not fully routed");
            std::string first;
            CHECK(spacing_violations(b.fixed, routed, tech, &first) == 0, nl.cell + ": routed spacing violation " + first);
            // the drawn cell passes the geometric self-check against the rule table
            auto bad = self_check(full_layout(b, tech), tech);
            CHECK(bad.empty(), nl.cell + ": self-check " + (bad.empty() ? std::string() : bad[0].text()));
            // every path stays on the grid and on li1/met1 tracks
            bool on_grid = true;
            for (auto& nr : b.sym.routes.nets)
                for (auto& p : nr.paths)
                    for (auto& n : p) on_grid = on_grid && n.c >= 1 && n.c < b.grid.cols && n.r >= 0 && n.r < b.grid.rows;
            CHECK(on_grid, nl.cell + ": path off the grid");
            // .sym round trip keeps placement and routes
            std::string sym = write_sym(b.sym, b.grid);
            std::string tmp = "/tmp/mbg_test_" + nl.cell + ".sym";
            { std::ofstream(tmp) << sym; }
            SymCell back = read_sym(tmp);
            std::remove(tmp.c_str());
            CHECK(write_sym(back, b.grid) == sym, nl.cell + ": .sym does not read back identically");
            // CDL against the topology
            std::string cdl = write_cdl(nl, tech, "test");
            int want = 0;
            for (auto& dv : nl.devices) want += dv.nf;
            CHECK(std::count(cdl.begin(), cdl.end(), '\n') - 3 == want, nl.cell + ": CDL device count");
            CHECK(cdl.find("sky130_fd_pr__nfet_01v8_lvt") != std::string::npos && cdl.find("sky130_fd_pr__pfet_01v8 ") != std::string::npos,
                  nl.cell + ": CDL models");
            if (nl.kind == "inv") {
                int table2 = nl.style == "classic" ? 2 : 4;  // paper Table II, inverter column
                CHECK(cdl_output_terminals(cdl, "Y") == table2, nl.cell + ": terminals on Y = " + std::to_string(cdl_output_terminals(cdl, "Y")));
                CHECK(output_terminals(nl) == table2, nl.cell + ": topology terminals on Y");
            }
            if (nl.style == "pst" || nl.style == "st") {
                // the error devices' gates: PST on the rails, ST on the output
                for (auto& dv : nl.devices) {
                    if (dv.role == "error_l") CHECK(dv.gate == (nl.style == "pst" ? "VPWR" : dv.drain), nl.cell + ": L-level error gate");
                    if (dv.role == "error_h") CHECK(dv.gate == (nl.style == "pst" ? "VGND" : dv.drain), nl.cell + ": H-level error gate");
                }
            }
            std::string v = write_verilog(nl);
            CHECK(v.find("module " + nl.cell + " (") != std::string::npos, nl.cell + ": verilog module");
            if (nl.kind != "tie") CHECK(v.find("specify") != std::string::npos, nl.cell + ": verilog specify");
            CHECK(b.sym.pl.sites >= 3, nl.cell + ": width");
        }
    CHECK(cells == 24, "release 1 has 24 cells, found " + std::to_string(cells));
}

// The self-check must find what it claims to check: one hand-made violation per rule.
static void selfcheck_tests(const Tech& tech) {
    auto run = [&](std::vector<Shape> shapes) {
        Layout L;
        L.cell = "case";
        L.net_id("a");
        L.net_id("b");
        L.shapes = shapes;
        std::vector<std::string> rules;
        for (auto& v : self_check(L, tech)) rules.push_back(v.rule);
        return rules;
    };
    auto has = [](const std::vector<std::string>& v, const std::string& r) {
        return std::find(v.begin(), v.end(), r) != v.end();
    };
    auto um = [](double a) { return to_dbu(a); };
    auto R = [&](double x0, double y0, double x1, double y1) { return Rect{um(x0), um(y0), um(x1), um(y1)}; };
    // clean: two li1 bars 0.17 apart
    CHECK(run({{Lyr::li, R(0, 0, 0.17, 1), 0}, {Lyr::li, R(0.34, 0, 0.51, 1), 1}}).empty(), "self-check: clean li pair");
    CHECK(has(run({{Lyr::li, R(0, 0, 0.17, 1), 0}, {Lyr::li, R(0.335, 0, 0.505, 1), 1}}), "li.3"), "self-check: li.3 at 0.165");
    CHECK(has(run({{Lyr::li, R(0, 0, 0.165, 1), 0}}), "li.1"), "self-check: li.1 at 0.165");
    CHECK(has(run({{Lyr::li, R(0, 0, 0.17, 0.3), 0}}), "li.6"), "self-check: li.6 area 0.051");
    // a U-shaped polygon with a 0.1 um notch
    CHECK(has(run({{Lyr::met1, R(0, 0, 0.5, 0.2), 0}, {Lyr::met1, R(0, 0, 0.2, 1), 0}, {Lyr::met1, R(0.3, 0, 0.5, 1), 0}}),
              "met1.2 (notch)"), "self-check: met1 notch");
    // two wide li1 shapes meeting along a 0.02 um edge
    CHECK(has(run({{Lyr::li, R(0, 0.5, 0.17, 1.5), 0}, {Lyr::li, R(0.17, 0, 0.5, 0.52), 0}}), "li.1 (neck)"), "self-check: li neck");
    // mcon pair 0.18 apart, mcon without met1 enclosure
    CHECK(has(run({{Lyr::mcon, R(0, 0, 0.17, 0.17), 0}, {Lyr::mcon, R(0.35, 0, 0.52, 0.17), 0},
                   {Lyr::li, R(-0.1, -0.1, 0.7, 0.3), 0}, {Lyr::met1, R(-0.1, -0.1, 0.7, 0.3), 0}}), "ct.2"), "self-check: ct.2");
    CHECK(has(run({{Lyr::mcon, R(0, 0, 0.17, 0.17), 0}, {Lyr::li, R(-0.1, -0.1, 0.3, 0.3), 0}, {Lyr::met1, R(0, -0.1, 0.17, 0.3), 0}}), "met1.4"),
          "self-check: met1.4");
    // licon on diffusion without li1 enclosure on two opposite sides
    CHECK(has(run({{Lyr::ndiff, R(-0.1, -0.1, 0.3, 0.3)}, {Lyr::licon, R(0, 0, 0.17, 0.17), 0}, {Lyr::li, R(0, 0, 0.17, 0.2), 0}}), "li.5"),
          "self-check: li.5");
    // a gate narrower than the nfetlvt minimum width
    CHECK(has(run({{Lyr::ngate, R(0, 0, 0.15, 0.36), 0}, {Lyr::poly, R(0, -0.13, 0.15, 0.49), 0}}), "difftap.2"), "self-check: difftap.2");
    // lvtn band (issue 22): an nfet gate of the widest finger in a 3-site cell just inside the band,
    // then 0.005 um past it at the bottom (towards the VGND edge) and at the side
    auto gate_case = [&](double x0, double y0) {
        Layout L;
        L.cell = "case";
        L.width = um(1.38), L.height = um(5.44);
        L.net_id("a");
        L.shapes = {{Lyr::ngate, R(x0, y0, x0 + 0.15, y0 + 0.52), 0}, {Lyr::poly, R(x0, y0 - 0.13, x0 + 0.15, y0 + 0.65), 0}};
        std::vector<std::string> rules;
        for (auto& v : self_check(L, tech)) rules.push_back(v.rule);
        return rules;
    };
    CHECK(gate_case(0.615, 0.37).empty(), "self-check: lvtn.4b just inside (gate 0.37 above the VGND edge)");
    CHECK(has(gate_case(0.615, 0.365), "lvtn.4b"), "self-check: lvtn.4b, gate 0.005 nearer the VGND edge");
    CHECK(has(gate_case(0.555, 0.37), "lvtn.4b"), "self-check: lvtn.4b, gate 0.005 nearer the cell edge than lvtn_inset + lvtn.4b");
    // the template's lvtn band against the rules that hold only at abutment: each value just past
    CHECK(template_check(tech).empty(), "template: lvtn band clean");
    struct Past { const char* key; double v; const char* rule; };
    for (Past p : {Past{"lvtn_bot", 0.185, "lvtn.2"}, Past{"lvtn_side_top", 0.875, "lvtn.9"}, Past{"lvtn_inset", 0.375, "lvtn.9"},
                   Past{"nfet_wmax", 0.525, "lvtn.4b"}, Past{"lvtn_top", 1.065, "lvtn.4b"}, Past{"lvtn_side_top", 0.565, "lvtn.1a"}}) {
        Tech t = tech;
        t.tmpl.set(p.key, p.v);
        auto v = template_check(t);
        CHECK(!v.empty() && v[0].rfind(p.rule, 0) == 0, std::string("template: ") + p.key + " " + std::to_string(p.v) + " breaks " + p.rule);
    }
}

static void topology_tests() {
    CHECK(eval_fingers("D", 4) == 4, "D");
    CHECK(eval_fingers("D/2", 1) == 1, "D/2 at 1");
    CHECK(eval_fingers("D/4", 8) == 2, "D/4 at 8");
    CHECK(eval_fingers("2*D", 3) == 6, "2*D");
    bool threw = false;
    try {
        eval_fingers("D/x", 2);
    } catch (const Error&) {
        threw = true;
    }
    CHECK(threw, "bad finger expression throws");
    auto t = Topology::parse(root() + "/cells/inv_pst.topo");
    // any drive of a scaling topology (D = 3: ceil(3/2) = 2 replica fingers); none above 32, none of the tie's
    Netlist n3 = t.expand(3);
    CHECK(n3.cell == "pst_inv_3" && n3.devices[0].nf == 3 && n3.devices[2].nf == 2, "pst_inv_3 expands: " + n3.cell);
    threw = false;
    try {
        t.expand(33);
    } catch (const Error& e) {
        threw = std::string(e.what()).find("above the largest") != std::string::npos;
    }
    CHECK(threw, "drive 33 is refused");
    threw = false;
    try {
        Topology::parse(root() + "/cells/tie.topo").expand(2);
    } catch (const Error& e) {
        threw = std::string(e.what()).find("not offered") != std::string::npos;
    }
    CHECK(threw, "tie drive 2 is refused");
}

// Output terminals counted from an extracted netlist, one per finger (a drain shared by two fingers counts twice).
static void netlist_tests() {
    SpiceCell c = read_subckt(root() + "/tests/cases/set/pst_x2_fingers_rc.spice");
    CHECK(c.devices.size() == 8, "netlist: 8 devices read");
    CHECK(terminals_on(c, "Y") == 6, "netlist: terminals on Y, one per finger = " + std::to_string(terminals_on(c, "Y")));
    CHECK(error_devices(c, "Y").size() == 2, "netlist: two error devices");
}

// The project's corner table: a corner is found by its short name or its Liberty name.
static void corner_tests() {
    const std::string f = root() + "/tech/sky130A/corners.tsv";
    Corner ss = find_corner(f, "ss_100C_1v60");
    CHECK(ss.name == "ss" && ss.section == "ss" && ss.vdd == 1.6 && ss.temp == 100, "corner by Liberty name");
    Corner ff = find_corner(f, "ff");
    CHECK(ff.section == "ff" && ff.vdd == 1.95 && ff.temp == -40, "corner by short name");
    bool threw = false;
    try {
        find_corner(f, "tt_100C_1v80");
    } catch (const Error& e) {
        threw = std::string(e.what()).find("unknown corner 'tt_100C_1v80'") != std::string::npos;
    }
    CHECK(threw, "an unknown corner throws and names it");
}

// write_files_atomically: two files with one path are refused before anything is written; a
// failure half-way (a folder where a file should go) puts back what it replaced and removes the rest.
static void write_tests() {
    namespace fs = std::filesystem;
    fs::path d = fs::temp_directory_path() / ("mbg_write_test_" + std::to_string(::getpid()));
    fs::remove_all(d);
    fs::create_directories(d / "c");
    const std::string a = (d / "a").string(), b = (d / "b").string(), c = (d / "c").string();
    { std::ofstream(a) << "old"; }
    auto listing = [&] {
        std::vector<std::string> v;
        for (auto& e : fs::directory_iterator(d)) v.push_back(e.path().filename().string());
        std::sort(v.begin(), v.end());
        return v;
    };
    auto threw = [](const std::vector<std::pair<std::string, std::string>>& files, const std::string& msg) {
        try {
            write_files_atomically(files);
        } catch (const Error& e) {
            return std::string(e.what()).find(msg) != std::string::npos;
        }
        return false;
    };
    const std::vector<std::string> before = {"a", "c"};
    CHECK(threw({{a, "new"}, {b, "1"}, {b, "2"}}, "is written twice"), "write: a path given twice is refused");
    CHECK(read_file(a) == "old" && listing() == before, "write: nothing written for a path given twice");
    CHECK(threw({{a, "new"}, {b, "1"}, {c, "2"}}, "cannot write " + c), "write: a folder in the way fails");
    CHECK(read_file(a) == "old" && listing() == before, "write: a failure half-way leaves the folder as it was");
    write_files_atomically({{a, "new"}, {b, "1"}});
    CHECK(read_file(a) == "new" && read_file(b) == "1" && listing() == std::vector<std::string>({"a", "b", "c"}),
          "write: files replaced, no temporary or backup left");
    fs::remove_all(d);
}

// Pad columns of a half (placer's assign_pads): rows given as gate lists, contacts as lists.
static Half half_of(std::vector<std::string> ng, std::vector<std::string> pg, std::vector<std::string> nc,
                    std::vector<std::string> pc) {
    Half h;
    h.n.gate = ng, h.p.gate = pg, h.n.contact = nc, h.p.contact = pc;
    return h;
}
static void pad_tests() {
    // different nets side by side: one pad moves beside its gate, the two stay 3 columns apart
    Half a = half_of({"A", "B"}, {"A", ""}, {"VGND", "Y", "Z"}, {"VPWR", "Y", ""});
    CHECK(assign_pads(a), "pads: A beside B fits");
    CHECK(a.pad.size() == 2 && a.pad[1] - a.pad[0] >= 3, "pads: A and B 3 columns apart");
    // Y (n and p contact of slot 1) wants to pass the gate-contact row: neither pad may shut column 4
    Half y = half_of({"A", "A"}, {"A", "A"}, {"VGND", "Y", "VGND"}, {"VPWR", "Y", "VPWR"});
    CHECK(assign_pads(y) && y.pad[0] != 3 && y.pad[0] != 4 && y.pad[1] != 4 && y.pad[1] != 5,
          "pads: column 4 of Y left open, pads " + std::to_string(y.pad[0]) + "," + std::to_string(y.pad[1]));
    // three different nets in a row fit (the outer pads beside their gates), four do not
    Half c = half_of({"A", "B", "C"}, {"", "", ""}, {"VGND", "x", "y", "Z"}, {"", "", "", ""});
    CHECK(assign_pads(c) && c.pad == std::vector<int>({2, 5, 8}), "pads: A B C at 2, 5, 8");
    Half c4 = half_of({"A", "B", "C", "D"}, {"", "", "", ""}, {"VGND", "x", "y", "z", "Z"}, {"", "", "", "", ""});
    CHECK(!assign_pads(c4), "pads: A B C D side by side do not fit");
    // a slot that needs no pad (bridged to the other half) frees its neighbours
    std::vector<char> nopad = {0, 1, 0};
    Half d = half_of({"A", "B", "C"}, {"", "", ""}, {"VGND", "x", "y", "Z"}, {"", "", "", ""});
    CHECK(assign_pads(d, &nopad) && d.pad[1] == -1 && d.pad[2] - d.pad[0] >= 3, "pads: B needs none, A and C fit");
}

int main(int argc, char** argv) {
    std::string only = argc > 1 ? argv[1] : "";
    Tech tech = Tech::load(root() + "/tech/sky130A");
    if (only.empty() || only == "topology") topology_tests();
    if (only.empty() || only == "selfcheck") selfcheck_tests(tech);
    if (only.empty() || only == "router")
        for (auto& c : list_dir(root() + "/tests/cases/router", ".grid")) router_case(c, tech);
    if (only.empty() || only == "netlist") netlist_tests();
    if (only.empty() || only == "corners") corner_tests();
    if (only.empty() || only == "write") write_tests();
    if (only.empty() || only == "pads") pad_tests();
    if (only.empty() || only == "cells") cell_tests(tech);
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed ? 1 : 0;
}
