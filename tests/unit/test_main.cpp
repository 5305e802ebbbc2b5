// mazebufgen unit tests: a plain runner that ends with "N passed, N failed".
// Router tests run on the grids (tests/cases/router/*.grid); cell tests run the whole
// symbolic flow on every release-1 cell and check its result independently of the router.
#include <dirent.h>
#include <unistd.h>

#include <algorithm>
#include <cstdlib>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <tuple>
#include <sstream>

#include "strike/deck.h"
#include "strike/netlist.h"
#include "cell/build.h"
#include "check/selfcheck.h"
#include "write/physical.h"
#include "place/placer.h"
#include "topology/topology.h"
#include "util/error.h"
#include "util/text.h"
#include "write/netlist.h"
#include "../cases/order_strike/strike_orders.h"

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

// ---- gate cases (tests/gates/README.md) -----------------------------------------------------
// Each case of tests/gates/cases.tsv with runner "unit" goes through the real
// decision and is recorded as tests/gates/record.py does: build/gates/results/unit.tsv, one line
// "gate<TAB>case<TAB>expect<TAB>got", started by record.py itself (its first line names the run,
// build/gates/results/RUN). GATES_NORECORD (set by tests/nokit_test.sh, which runs this binary a
// second time) leaves the file alone.
static std::string results_file() { return root() + "/build/gates/results/unit.tsv"; }
static bool recording() { return std::getenv("GATES_NORECORD") == nullptr; }
static void gate_start() {
    if (!recording()) return;
    const std::string cmd = "python3 '" + root() + "/tests/gates/record.py' unit --start";
    if (std::system(cmd.c_str()) != 0) {
        std::cerr << "unit tests: " << cmd << " failed: the results cannot be recorded\n";
        std::exit(1);
    }
}
// got: what the gate decided ("fail" when it refused the case)
static void gate_case(const std::string& gate, const std::string& name, const std::string& expect, bool refused) {
    const std::string got = refused ? "fail" : "pass";
    if (recording()) std::ofstream(results_file(), std::ios::app) << gate << "\t" << name << "\t" << expect << "\t" << got << "\n";
    std::cout << "case " << gate << " " << name << ": expect " << expect << ", got " << got << "\n";
    CHECK(got == expect, "gate " + gate + " case " + name + ": expected " + expect + ", the gate decided " + got);
}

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
// the block's power grid joins them). Shapes of one layer join along an edge of some length
// (two boxes meeting at a corner only are not joined: Magic and KLayout keep them apart); an
// mcon joins what it overlaps.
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
    auto edge = [](const Rect& a, const Rect& b) {  // touching or overlapping along a segment, not a point
        return (a.x0 < b.x1 && b.x0 < a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1) ||
               (a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 < b.y1 && b.y0 < a.y1);
    };
    for (size_t i = 0; i < s.size(); ++i)
        for (size_t j = i + 1; j < s.size(); ++j) {
            bool same_group = s[i]->group >= 0 && s[i]->group == s[j]->group;
            bool touch = conn(s[i]->layer, s[j]->layer) &&
                         (s[i]->layer == s[j]->layer ? edge(s[i]->r, s[j]->r) : s[i]->r.overlaps(s[j]->r));
            if (same_group || touch) up[find((int)i)] = find((int)j);
        }
    int n = 0;
    for (size_t i = 0; i < s.size(); ++i) n += find((int)i) == (int)i;
    return n;  // GATE: unit_connected (one piece per net; the callers require 1)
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
            // GATE: unit_spacing (li.3, met1.2 between nets, ct.2 between any two mcons)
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

// ---- router on the grids of tests/cases/router --------------------------------------------------------------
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
// Terminals on the output as paper Table II counts them: per logical device (instance name
// before '_'), its drain and source on `out` (2 when both are); its fingers share them.
static int cdl_output_terminals(const std::string& cdl, const std::string& out) {
    std::map<std::string, int> dev;  // logical device -> terminals on out (the most of any finger)
    std::istringstream in(cdl);
    std::string line;
    while (std::getline(in, line)) {
        if (line.empty() || line[0] != 'X') continue;
        auto f = split_ws(line);
        if (f.size() < 4) continue;
        std::string name = f[0].substr(1, f[0].rfind('_') - 1);
        dev[name] = std::max(dev[name], (f[1] == out) + (f[3] == out));
    }
    int n = 0;
    for (auto& [k, v] : dev) n += v;
    return n;
}

static std::vector<std::string> lines_of(const std::string& s) {
    std::vector<std::string> v;
    std::istringstream in(s);
    for (std::string l; std::getline(in, l);) v.push_back(l);
    return v;
}
static std::string join_lines(const std::vector<std::string>& v) {
    std::string s;
    for (auto& l : v) s += l + "\n";
    return s;
}
// the text with field k (0-based, blank-separated) of the line starting with `start` replaced
static std::string with_field(const std::string& text, const std::string& start, size_t k, const std::string& value) {
    auto v = lines_of(text);
    for (auto& l : v)
        if (l.rfind(start, 0) == 0) {
            auto f = split_ws(l);
            if (k < f.size()) f[k] = value;
            l.clear();
            for (auto& x : f) l += (l.empty() ? "" : " ") + x;
            break;
        }
    return join_lines(v);
}

// The CDL against the topology, line by line: the ports (signal pins and supplies), and per
// device and finger one line with its nets, bulk, model, W and L; nothing more. Returns the first
// difference, empty when the CDL is the topology's.
static std::string cdl_mismatch(const std::string& cdl, const Netlist& nl, const Tech& tech) {
    std::map<std::string, std::vector<std::string>> want;  // instance -> fields
    for (auto& dv : nl.devices) {
        const bool n = dv.type == DevType::nfet;
        const auto& m = tech.device(n ? "nfet" : "pfet");
        for (int i = 0; i < dv.nf; ++i)
            want["X" + dv.name + "_" + std::to_string(i)] = {dv.drain, dv.gate, dv.source, n ? "VNB" : "VPB", m.model,
                                                             std::to_string(dv.w), std::to_string(m.l)};
    }
    std::vector<std::string> ports;
    for (auto& p : nl.pins) ports.push_back(p.name);
    for (auto& p : nl.supply_pins()) ports.push_back(p);
    std::sort(ports.begin(), ports.end());
    std::istringstream in(cdl);
    std::string line;
    bool subckt = false, ends = false;
    while (std::getline(in, line)) {
        auto f = split_ws(line);
        if (f.empty() || f[0][0] == '*') continue;
        if (f[0] == ".SUBCKT") {
            std::vector<std::string> got(f.begin() + std::min<size_t>(2, f.size()), f.end());
            std::sort(got.begin(), got.end());
            if (subckt || f.size() < 2 || f[1] != nl.cell || got != ports) return "ports: " + line;
            subckt = true;
        } else if (f[0] == ".ENDS") {
            if (f.size() != 2 || f[1] != nl.cell) return "end: " + line;
            ends = true;
        } else {
            auto it = want.find(f[0]);
            if (it == want.end() || f.size() != 8) return "not in the topology: " + line;
            auto val = [&](const std::string& kv, const char* k) {  // "w=0.52" -> the number as the topology prints it
                if (kv.rfind(std::string(k) + "=", 0) != 0) return std::string("?");
                try {
                    return std::to_string(std::stod(kv.substr(2)));
                } catch (...) {
                    return std::string("?");
                }
            };
            std::vector<std::string> got = {f[1], f[2], f[3], f[4], f[5], val(f[6], "w"), val(f[7], "l")};
            if (got != it->second) return "differs: " + line;
            want.erase(it);
        }
    }
    if (!subckt || !ends) return "no .SUBCKT or .ENDS";
    if (!want.empty()) return "missing " + want.begin()->first;
    return "";
}

// paper Table II (flow/strike/paper_table2.tsv): terminals on the output of an inverter, by style
static int paper_table2(const std::string& kind, const std::string& style) {
    std::ifstream in(root() + "/flow/strike/paper_table2.tsv");
    std::string line;
    while (std::getline(in, line)) {
        auto f = split_ws(strip_comment(line));
        if (f.size() == 2 && f[0] == kind + "_" + style) return std::stoi(f[1]);
    }
    return -1;
}

// the terminals on Y of an inverter, in its CDL and in its topology, are paper Table II's
static bool table2_holds(const std::string& cdl, const Netlist& nl) {
    int table2 = paper_table2(nl.kind, nl.style);
    return table2 > 0 && cdl_output_terminals(cdl, "Y") == table2 && output_terminals(nl) == table2;  // GATE: unit_table2
}

// a .sym text read back and written again is `orig` (the reader keeps every value)
// The grid is derived from what was read (read_sym skips the grid record), and the file read must
// come back byte for byte, so that a grid record at odds with the cell's width is caught too.
static bool sym_roundtrip_holds(const std::string& text, const std::string& orig, const Tech& tech) {
    std::string tmp = (std::filesystem::temp_directory_path() / ("mbg_test_" + std::to_string(::getpid()) + ".sym")).string();
    { std::ofstream(tmp) << text; }
    bool same = false;
    try {
        SymCell back = read_sym(tmp);
        std::string again = write_sym(back, Grid::make(back.pl, tech));
        same = again == text && again == orig;  // GATE: unit_sym_roundtrip
    } catch (const Error&) {
    }
    std::remove(tmp.c_str());
    return same;
}

// every path node on the grid: columns 1..cols-1 (column 0 is the left edge), rows 0..rows-1
static bool on_grid(const RouteResult& rr, const Grid& g) {
    bool ok = true;
    for (auto& nr : rr.nets)
        for (auto& p : nr.paths)
            for (auto& n : p) ok = ok && n.c >= 1 && n.c < g.cols && n.r >= 0 && n.r < g.rows;  // GATE: unit_on_grid
    return ok;
}
// the error devices' gates: PST on the rails (L-level VPWR, H-level VGND), ST on the output
static bool error_gates_hold(const Netlist& nl) {
    bool ok = true;
    for (auto& dv : nl.devices) {  // GATE: unit_error_gates
        if (dv.role == "error_l") ok = ok && dv.gate == (nl.style == "pst" ? "VPWR" : dv.drain);
        if (dv.role == "error_h") ok = ok && dv.gate == (nl.style == "pst" ? "VGND" : dv.drain);
    }
    return ok;
}
// the Verilog model is the cell's module, with a specify block (its opening and closing lines)
// unless it is the tie
static bool verilog_holds(const std::string& v, const Netlist& nl) {
    bool open = false, close = false;
    for (auto& l : lines_of(v)) {
        auto f = split_ws(l);
        open = open || (f.size() == 1 && f[0] == "specify");
        close = close || (f.size() == 1 && f[0] == "endspecify");
    }
    return v.find("module " + nl.cell + " (") != std::string::npos && (nl.kind == "tie" || (open && close));  // GATE: unit_verilog
}
// the cells of the release (topologies/release1.list and the drives of its topologies): 24
static int release_cells(const std::string& celldir) {
    int n = 0;
    for (auto& t : load_release(celldir)) n += (int)t.drives.size();
    return n;
}
// limits: spec/releases.tsv release1.cells, spec/area.tsv cell.min_sites
static const int kReleaseCells = 24, kMinSites = 3;

static void cell_tests(const Tech& tech) {
    auto topos = load_release(root() + "/topologies");
    const SpecifyTable committed = read_specify(root() + "/lib/specify.tsv");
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
            CHECK(on_grid(b.sym.routes, b.grid), nl.cell + ": path off the grid");
            // .sym round trip keeps placement and routes
            std::string sym = write_sym(b.sym, b.grid);
            CHECK(sym_roundtrip_holds(sym, sym, tech), nl.cell + ": .sym does not read back identically");
            // CDL against the topology
            std::string cdl = write_cdl(nl, tech, "test");
            std::string why = cdl_mismatch(cdl, nl, tech);
            CHECK(why.empty(), nl.cell + ": CDL against the topology: " + why);  // GATE: unit_cdl
            CHECK(cdl.find("sky130_fd_pr__nfet_01v8_lvt") != std::string::npos && cdl.find("sky130_fd_pr__pfet_01v8 ") != std::string::npos,
                  nl.cell + ": CDL models");
            if (nl.kind == "inv")
                CHECK(table2_holds(cdl, nl), nl.cell + ": terminals on Y = " + std::to_string(cdl_output_terminals(cdl, "Y")) +
                                                 " (CDL), " + std::to_string(output_terminals(nl)) + " (topology), Table II " +
                                                 std::to_string(paper_table2(nl.kind, nl.style)));
            if (nl.style == "pst" || nl.style == "st") CHECK(error_gates_hold(nl), nl.cell + ": error devices' gates");
            CHECK(verilog_holds(write_verilog(nl, specify_arcs(nl, committed, topos, "lib/specify.tsv")), nl),
                  nl.cell + ": verilog module or specify");
            CHECK(b.sym.pl.sites >= kMinSites, nl.cell + ": width");  // GATE: unit_min_sites
        }
    CHECK(cells == kReleaseCells && release_cells(root() + "/topologies") == kReleaseCells,
          "release 1 has 24 cells, found " + std::to_string(cells));  // GATE: unit_release_cells
}

// The self-check must find what it claims to check: for every rule, shapes written at the rule's
// value pass and one grid step (0.005 um) past it fail (gates selfcheck_*, template_lvtn).
static void selfcheck_tests(const Tech& tech) {
    auto um = [](double a) { return to_dbu(a); };
    auto R = [&](double x0, double y0, double x1, double y1) { return Rect{um(x0), um(y0), um(x1), um(y1)}; };
    // the gate decided "fail" when the self-check names the rule (other rules may fire on the bare shapes)
    auto fires = [&](const std::vector<Shape>& shapes, const std::string& rule, int w = 0, int h = 0) {
        Layout L;
        L.cell = "case";
        L.width = w, L.height = h;
        L.net_id("a");
        L.net_id("b");
        L.shapes = shapes;
        for (auto& v : self_check(L, tech))
            if (v.rule == rule) return true;
        return false;
    };
    auto c = [&](const std::string& gate, const std::string& name, const std::string& expect, bool refused) {
        gate_case(gate, name, expect, refused);
    };
    const double e = 0.005;  // one grid step
    auto rule = [&](const char* r) { return tech.rules.get(r); };
    // spacing between two shapes of different nets, per layer: at the rule, and one step closer
    struct Sp { const char* rule; Lyr layer; double w; };
    for (Sp p : {Sp{"li.3", Lyr::li, 0.17}, Sp{"met1.2", Lyr::met1, 0.14}, Sp{"poly.2", Lyr::poly, 0.15},
                 Sp{"difftap.3", Lyr::ndiff, 0.42}, Sp{"licon.2", Lyr::licon, 0.17}, Sp{"ct.2", Lyr::mcon, 0.17}}) {
        for (double gap : {rule(p.rule), rule(p.rule) - e}) {
            bool past = gap < rule(p.rule);
            c("selfcheck_spacing", std::string(p.rule) + (past ? "_past" : "_at"), past ? "fail" : "pass",
              fires({{p.layer, R(0, 0, p.w, p.w), 0}, {p.layer, R(p.w + gap, 0, 2 * p.w + gap, p.w), 1}}, p.rule));
        }
    }
    // euclidean at corners: li1 squares offset diagonally by 0.125 (0.177 > li.3) and 0.12 (0.170 - 0.0003)
    c("selfcheck_spacing", "li.3_corner_at", "pass", fires({{Lyr::li, R(0, 0, 0.17, 0.17), 0}, {Lyr::li, R(0.295, 0.295, 0.465, 0.465), 1}}, "li.3"));
    c("selfcheck_spacing", "li.3_corner_past", "fail", fires({{Lyr::li, R(0, 0, 0.17, 0.17), 0}, {Lyr::li, R(0.29, 0.29, 0.46, 0.46), 1}}, "li.3"));
    // a notch inside one polygon (a U): its gap at the rule and one step narrower
    for (auto [layer, r, w] : {std::tuple<Lyr, const char*, double>{Lyr::met1, "met1.2", 0.14}, {Lyr::li, "li.3", 0.17}})
        for (double gap : {rule(r), rule(r) - e}) {
            bool past = gap < rule(r);
            c("selfcheck_spacing", std::string(r) + (past ? "_notch_past" : "_notch_at"), past ? "fail" : "pass",
              fires({{layer, R(0, 0, 2 * w + gap, w), 0}, {layer, R(0, 0, w, 1), 0}, {layer, R(w + gap, 0, 2 * w + gap, 1), 0}},
                    std::string(r) + " (notch)"));
        }
    // width per layer: a bar at the rule, one step narrower
    struct Wd { const char* rule; Lyr layer; };
    for (Wd p : {Wd{"li.1", Lyr::li}, Wd{"met1.1", Lyr::met1}, Wd{"poly.1a", Lyr::poly}})
        for (double w : {rule(p.rule), rule(p.rule) - e}) {
            bool past = w < rule(p.rule);
            c("selfcheck_width", std::string(p.rule) + (past ? "_past" : "_at"), past ? "fail" : "pass",
              fires({{p.layer, R(0, 0, w, 1), 0}}, p.rule));
        }
    // necks: two wide shapes (0.3 x 1) meeting along an edge at the width rule and one step shorter
    for (auto [layer, r] : {std::pair<Lyr, const char*>{Lyr::li, "li.1"}, {Lyr::met1, "met1.1"}})
        for (double n : {rule(r), rule(r) - e}) {
            bool past = n < rule(r);
            c("selfcheck_neck", std::string(r) + (past ? "_past" : "_at"), past ? "fail" : "pass",
              fires({{layer, R(0, 0.5, 0.3, 1.5), 0}, {layer, R(0.3, -0.5, 0.6, 0.5 + n), 0}}, std::string(r) + " (neck)"));
        }
    // minimum area: li1 0.17 x 0.33 = li.6 (0.0561), 0.005 shorter; met1 0.2 x 0.415 = met1.6 (0.083), 0.005 shorter
    c("selfcheck_area", "li.6_at", "pass", fires({{Lyr::li, R(0, 0, 0.17, 0.33), 0}}, "li.6"));
    c("selfcheck_area", "li.6_past", "fail", fires({{Lyr::li, R(0, 0, 0.17, 0.325), 0}}, "li.6"));
    c("selfcheck_area", "met1.6_at", "pass", fires({{Lyr::met1, R(0, 0, 0.2, 0.415), 0}}, "met1.6"));
    c("selfcheck_area", "met1.6_past", "fail", fires({{Lyr::met1, R(0, 0, 0.2, 0.41), 0}}, "met1.6"));
    // enclosures of a 0.17 contact at (0,0): the outer shape at the rule on every side, then one side one step short
    auto enc = [&](const char* gate_rule, Lyr in, Lyr out, double ex, double ey, std::vector<Shape> extra, const std::string& fire_rule) {
        for (double cut : {0.0, e}) {
            std::vector<Shape> s = extra;
            s.push_back({in, R(0, 0, 0.17, 0.17), 0});
            s.push_back({out, R(-ex + cut, -ey, 0.17 + ex, 0.17 + ey), 0});
            c("selfcheck_enclosure", std::string(gate_rule) + (cut > 0 ? "_past" : "_at"), cut > 0 ? "fail" : "pass", fires(s, fire_rule));
        }
    };
    enc("licon.5a", Lyr::licon, Lyr::ndiff, rule("licon.5a"), rule("licon.5a"), {}, "licon.5a");
    enc("licon.8", Lyr::licon, Lyr::poly, rule("licon.8"), rule("licon.8a"), {}, "licon.8");  // y at 0.08: licon.8a holds
    enc("licon.8a", Lyr::licon, Lyr::poly, rule("licon.8a"), rule("licon.8"), {}, "licon.8a");
    enc("li.5", Lyr::licon, Lyr::li, rule("li.5"), 0, {}, "li.5");
    enc("ct.4", Lyr::mcon, Lyr::li, 0, 0, {}, "ct.4");
    enc("met1.4", Lyr::mcon, Lyr::met1, rule("met1.4"), rule("met1.4"), {}, "met1.4");
    // poly end cap: poly past both ends of a 0.42 um gate by poly.8, then one step short at the bottom
    for (double cut : {0.0, e})
        c("selfcheck_enclosure", std::string("poly.8") + (cut > 0 ? "_past" : "_at"), cut > 0 ? "fail" : "pass",
          fires({{Lyr::ngate, R(0, 0, 0.15, 0.42), 0}, {Lyr::poly, R(0, -rule("poly.8") + cut, 0.15, 0.42 + rule("poly.8")), 0}}, "poly.8"));
    // transistor width (difftap.2): a gate at the rule, one step narrower; nfet and pfet
    for (Lyr g : {Lyr::ngate, Lyr::pgate})
        for (double w : {rule("difftap.2"), rule("difftap.2") - e}) {
            bool past = w < rule("difftap.2");
            c("selfcheck_gate_width", std::string(g == Lyr::ngate ? "nfet" : "pfet") + (past ? "_past" : "_at"), past ? "fail" : "pass",
              fires({{g, R(0, 0, 0.15, w), 0}, {Lyr::poly, R(0, -0.13, 0.15, w + 0.13), 0}}, "difftap.2"));
        }
    // lvtn band (tech/sky130A/template.tsv), 3-site cell: an nfet gate with its bottom at lvtn_bot + lvtn.4b (0.37), its
    // top at lvtn_top - lvtn.4b (0.89), its left side at lvtn_inset + lvtn.4b (0.56); each one step past
    auto gate_at = [&](double x0, double y0, double y1) {
        return fires({{Lyr::ngate, R(x0, y0, x0 + 0.15, y1), 0}, {Lyr::poly, R(x0, y0 - 0.13, x0 + 0.15, y1 + 0.13), 0}}, "lvtn.4b",
                     um(1.38), um(5.44));
    };
    c("selfcheck_lvtn4b", "bottom_at", "pass", gate_at(0.615, 0.37, 0.79));
    c("selfcheck_lvtn4b", "bottom_past", "fail", gate_at(0.615, 0.365, 0.785));
    c("selfcheck_lvtn4b", "side_at", "pass", gate_at(0.56, 0.37, 0.79));  // top + lvtn.4b above lvtn_side_top: band from lvtn_inset
    c("selfcheck_lvtn4b", "side_past", "fail", gate_at(0.555, 0.37, 0.79));
    c("selfcheck_lvtn4b", "top_at", "pass", gate_at(0.615, 0.47, 0.89));
    c("selfcheck_lvtn4b", "top_past", "fail", gate_at(0.615, 0.475, 0.895));
    c("selfcheck_lvtn4b", "widest_at", "pass", gate_at(0.615, 0.37, 0.89));  // the widest finger (nfet_wmax) fills the band
    // the template's lvtn band against the rules that hold only at abutment: each value at its limit
    // (the committed template, and lvtn_side_top 0.57 for lvtn.1a) passes, one step past fails
    c("template_lvtn", "committed", "pass", !template_check(tech).empty());
    struct Past { const char* key; double v; const char* rule; };
    for (Past p : {Past{"lvtn_bot", 0.185, "lvtn.2"}, Past{"lvtn_side_top", 0.875, "lvtn.9"}, Past{"lvtn_inset", 0.375, "lvtn.9"},
                   Past{"nfet_wmax", 0.525, "lvtn.4b"}, Past{"lvtn_top", 1.065, "lvtn.4b"}, Past{"lvtn_side_top", 0.565, "lvtn.1a"},
                   Past{"lvtn_side_top", 0.57, ""}}) {
        Tech t = tech;
        t.tmpl.set(p.key, p.v);
        auto v = template_check(t);
        char name[64];
        std::snprintf(name, sizeof name, "%s_%.3f", p.key, p.v);
        if (*p.rule) CHECK(v.empty() || v[0].rfind(p.rule, 0) == 0, std::string("template: ") + name + " names " + p.rule);
        c("template_lvtn", name, *p.rule ? "fail" : "pass", !v.empty());
    }
}

// ---- gate cases of make test beyond the self-check (tests/gates/cases.tsv) ----
static void gate_tests(const Tech& tech) {
    auto um = [](double a) { return to_dbu(a); };
    auto R = [&](double x0, double y0, double x1, double y1) { return Rect{um(x0), um(y0), um(x1), um(y1)}; };
    const double e = 0.005;
    // unit_connected: one net, an li1 terminal and a routed shape beside it
    auto pieces = [&](std::vector<Shape> shapes) {
        Layout L;
        L.cell = "case";
        L.net_id("a");
        L.shapes = shapes;
        return components(L, {}, 0);
    };
    const Shape term{Lyr::li, R(0, 0, 0.17, 0.17), 0};
    gate_case("unit_connected", "li_edge_at", "pass", pieces({term, {Lyr::li, R(0.17, 0, 0.5, 0.17), 0}}) != 1);
    gate_case("unit_connected", "li_gap_past", "fail", pieces({term, {Lyr::li, R(0.17 + e, 0, 0.5, 0.17), 0}}) != 1);
    gate_case("unit_connected", "li_corner_past", "fail", pieces({term, {Lyr::li, R(0.17, 0.17, 0.5, 0.34), 0}}) != 1);
    const Shape m1{Lyr::met1, R(0, 0, 0.6, 0.17), 0};
    gate_case("unit_connected", "mcon_overlap_at", "pass", pieces({term, m1, {Lyr::mcon, R(0.17 - e, 0, 0.34 - e, 0.17), 0}}) != 1);
    gate_case("unit_connected", "mcon_touch_past", "fail", pieces({term, m1, {Lyr::mcon, R(0.17, 0, 0.34, 0.17), 0}}) != 1);
    // unit_spacing: two shapes of different nets (any two mcons) at the rule and one step closer
    auto spaced = [&](Lyr l, double w, double gap) {
        Layout L;
        L.cell = "case";
        L.net_id("a");
        L.net_id("b");
        L.shapes = {{l, R(0, 0, w, w), 0}, {l, R(w + gap, 0, 2 * w + gap, w), 1}};
        return spacing_violations(L, {}, tech, nullptr);
    };
    for (auto [rule, l, w] : {std::tuple<const char*, Lyr, double>{"li.3", Lyr::li, 0.17}, {"met1.2", Lyr::met1, 0.14}, {"ct.2", Lyr::mcon, 0.17}}) {
        double sp = tech.rules.get(rule);
        gate_case("unit_spacing", std::string(rule) + "_at", "pass", spaced(l, w, sp) != 0);
        gate_case("unit_spacing", std::string(rule) + "_past", "fail", spaced(l, w, sp - e) != 0);
    }

    // pst_inv_1 and classic_inv_1 built as gen builds them
    Topology pst = Topology::parse(root() + "/topologies/inv_pst.topo"), classic = Topology::parse(root() + "/topologies/inv_classic.topo");
    Netlist p1 = pst.expand(1), c1 = classic.expand(1);
    // unit_cdl: the CDL with one value changed
    const std::string cdl = write_cdl(p1, tech, "test");
    auto cdl_case = [&](const std::string& name, const std::string& text, const std::string& expect) {
        if (expect == "fail") CHECK(text != cdl, "unit_cdl " + name + ": the damage changed nothing");
        gate_case("unit_cdl", name, expect, !cdl_mismatch(text, p1, tech).empty());
    };
    cdl_case("unchanged", cdl, "pass");
    cdl_case("w", with_field(cdl, "XMN_0 ", 6, "w=0.525"), "fail");
    cdl_case("l", with_field(cdl, "XMP_0 ", 7, "l=0.155"), "fail");
    cdl_case("drain", with_field(cdl, "XMN_0 ", 1, "nL"), "fail");
    cdl_case("gate", with_field(cdl, "XMNE_0 ", 2, "VGND"), "fail");
    cdl_case("source", with_field(cdl, "XMPE_0 ", 3, "nL"), "fail");
    cdl_case("bulk", with_field(cdl, "XMN_0 ", 4, "VGND"), "fail");
    cdl_case("model", with_field(cdl, "XMP_0 ", 5, "sky130_fd_pr__pfet_01v8_hvt"), "fail");
    cdl_case("name", with_field(cdl, "XMN_0 ", 0, "XMN_1"), "fail");
    {
        auto v = lines_of(cdl);
        auto drop = v, extra = v;
        drop.erase(drop.begin() + 2);                           // the first device line
        extra.insert(extra.begin() + 3, split_ws(v[2])[0] == "XMN_0" ? std::string("XMN_1") + v[2].substr(5) : v[2]);
        cdl_case("finger_missing", join_lines(drop), "fail");
        cdl_case("finger_extra", join_lines(extra), "fail");
        auto port = v;
        port[1] = port[1].substr(0, port[1].rfind(' '));  // the last port dropped
        cdl_case("port", join_lines(port), "fail");
    }
    // unit_table2: terminals on Y one more and one fewer than Table II (one finger's drain moved)
    gate_case("unit_table2", "classic_unchanged", "pass", !table2_holds(write_cdl(c1, tech, "test"), c1));
    gate_case("unit_table2", "pst_unchanged", "pass", !table2_holds(cdl, p1));
    gate_case("unit_table2", "one_more", "fail", !table2_holds(with_field(cdl, "XMNR_0 ", 1, "Y"), p1));
    gate_case("unit_table2", "one_fewer", "fail", !table2_holds(with_field(cdl, "XMNE_0 ", 1, "nL"), p1));
    gate_case("unit_table2", "classic_one_more", "fail", !table2_holds(with_field(write_cdl(c1, tech, "test"), "XMN_0 ", 3, "Y"), c1));

    // unit_sym_roundtrip: pst_inv_1's .sym with one value changed in one record of each kind reads
    // back to a .sym that is not the original (the reader keeps every value)
    BuiltCell b = build_cell(p1, tech);
    const std::string sym = write_sym(b.sym, b.grid);
    gate_case("unit_sym_roundtrip", "unchanged", "pass", !sym_roundtrip_holds(sym, sym, tech));
    for (std::string rec : {"cell", "sites", "grid", "pin", "function", "device", "row", "pads", "path"}) {
        auto v = lines_of(sym);
        bool changed = false;
        for (auto& l : v) {
            if (l.rfind(rec + " ", 0) != 0) continue;
            // the last digit one up (9 -> 8), else the last letter one up: one value, one byte
            size_t k = l.find_last_of("0123456789");
            if (k != std::string::npos) l[k] = l[k] == '9' ? '8' : l[k] + 1;
            else if ((k = l.find_last_of("ABCDEFGHIJKLMNOPQRSTUVWXYZabcdefghijklmnopqrstuvwxy")) != std::string::npos) l[k] += 1;
            changed = k != std::string::npos;
            break;
        }
        CHECK(changed, "unit_sym_roundtrip: no '" + rec + "' record to change");
        gate_case("unit_sym_roundtrip", rec, "fail", !sym_roundtrip_holds(join_lines(v), sym, tech));
    }

    // unit_on_grid: the first node of pst_inv_1's first path at each edge of the grid, and one step past it
    auto off_grid = [&](int c, int r) {
        RouteResult rr = b.sym.routes;
        rr.nets[0].paths[0][0].c = c, rr.nets[0].paths[0][0].r = r;
        return !on_grid(rr, b.grid);
    };
    const int c0 = b.sym.routes.nets[0].paths[0][0].c, r0 = b.sym.routes.nets[0].paths[0][0].r;
    gate_case("unit_on_grid", "unchanged", "pass", !on_grid(b.sym.routes, b.grid));
    gate_case("unit_on_grid", "column_1", "pass", off_grid(1, r0));
    gate_case("unit_on_grid", "column_0", "fail", off_grid(0, r0));
    gate_case("unit_on_grid", "column_last", "pass", off_grid(b.grid.cols - 1, r0));
    gate_case("unit_on_grid", "column_cols", "fail", off_grid(b.grid.cols, r0));
    gate_case("unit_on_grid", "row_0", "pass", off_grid(c0, 0));
    gate_case("unit_on_grid", "row_minus_1", "fail", off_grid(c0, -1));
    gate_case("unit_on_grid", "row_last", "pass", off_grid(c0, b.grid.rows - 1));
    gate_case("unit_on_grid", "row_rows", "fail", off_grid(c0, b.grid.rows));
    // unit_error_gates: one error device's gate moved to another net
    auto regate = [&](const Netlist& nl, const std::string& role, const std::string& gate) {
        Netlist x = nl;
        for (auto& dv : x.devices)
            if (dv.role == role) {
                dv.gate = gate;
                break;
            }
        return !error_gates_hold(x);
    };
    Netlist s1 = Topology::parse(root() + "/topologies/inv_st.topo").expand(1);
    gate_case("unit_error_gates", "pst_unchanged", "pass", !error_gates_hold(p1));
    gate_case("unit_error_gates", "st_unchanged", "pass", !error_gates_hold(s1));
    gate_case("unit_error_gates", "pst_error_l_on_A", "fail", regate(p1, "error_l", "A"));
    gate_case("unit_error_gates", "pst_error_h_on_VPWR", "fail", regate(p1, "error_h", "VPWR"));
    gate_case("unit_error_gates", "st_error_l_on_A", "fail", regate(s1, "error_l", "A"));
    // unit_verilog: the module's name one byte off, the specify block dropped
    const std::string v =
        write_verilog(p1, specify_arcs(p1, read_specify(root() + "/lib/specify.tsv"), load_release(root() + "/topologies"), "t"));
    std::string vname = v, vspec = v;
    vname.replace(vname.find("module pst_inv_1 (") + 15, 1, "2");
    vspec.replace(vspec.find("  specify\n"), 9, "  spec_fy");
    gate_case("unit_verilog", "unchanged", "pass", !verilog_holds(v, p1));
    gate_case("unit_verilog", "module_name", "fail", !verilog_holds(vname, p1));
    gate_case("unit_verilog", "no_specify", "fail", !verilog_holds(vspec, p1));
    std::string vend = v;
    vend.replace(vend.find("endspecify"), 10, "endspec_fy");
    gate_case("unit_verilog", "no_endspecify", "fail", !verilog_holds(vend, p1));
    // unit_min_sites: a narrowest release cell's width (classic_inv_1, 3 sites), and one site less
    int narrowest = build_cell(c1, tech).sym.pl.sites;
    CHECK(narrowest == kMinSites, "unit_min_sites: classic_inv_1 is " + std::to_string(narrowest) + " sites");
    gate_case("unit_min_sites", "at", "pass", !(narrowest >= kMinSites));
    gate_case("unit_min_sites", "one_less", "fail", !(narrowest - 1 >= kMinSites));
    // unit_release_cells: topologies/ as committed, and with one released drive more and one less
    namespace fs = std::filesystem;
    fs::path rd = fs::temp_directory_path() / ("mbg_release_" + std::to_string(::getpid()));
    auto release_with = [&](const std::string& drives) {
        fs::remove_all(rd);
        fs::create_directories(rd);
        for (auto& f : fs::directory_iterator(root() + "/topologies")) fs::copy(f.path(), rd / f.path().filename());
        std::string topo = read_file((rd / "inv_pst.topo").string());
        const std::string was = "\ndrives 1 2 4 8\n";
        size_t at = topo.find(was);
        CHECK(at != std::string::npos, "unit_release_cells: inv_pst.topo has no 'drives 1 2 4 8'");
        if (at != std::string::npos) topo.replace(at, was.size(), "\ndrives " + drives + "\n");
        { std::ofstream((rd / "inv_pst.topo").string()) << topo; }
        return release_cells(rd.string()) != kReleaseCells;
    };
    gate_case("unit_release_cells", "committed", "pass", release_cells(root() + "/topologies") != kReleaseCells);
    gate_case("unit_release_cells", "one_more", "fail", release_with("1 2 3 4 8"));
    gate_case("unit_release_cells", "one_less", "fail", release_with("1 2 4"));
    gate_case("unit_release_cells", "one_less_one_more", "pass", release_with("1 2 3 8"));  // 24 again: the count decides
    fs::remove_all(rd);

    // gen_max_drive: the largest drive of a scaling topology (32) expands, one more is refused
    auto refused = [](const std::function<void()>& f, const std::string& msg) {
        try {
            f();
        } catch (const Error& e) {
            if (std::string(e.what()).find(msg) != std::string::npos) return true;
            CHECK(false, std::string("unexpected error: ") + e.what());
        }
        return false;
    };
    gate_case("gen_max_drive", "drive_32", "pass", refused([&] { pst.expand(32); }, "above the largest"));
    gate_case("gen_max_drive", "drive_33", "fail", refused([&] { pst.expand(33); }, "above the largest"));
    // gen_max_sites (template max_sites 32): the classic inverter with twice its fingers places in
    // 32 sites at drive 30 (60 fingers a type) and in 33 at drive 31, which is refused
    auto doubled = [&](int d) {
        Netlist nl = classic.expand(d);
        for (auto& dv : nl.devices) dv.nf *= 2;
        return nl;
    };
    int sites32 = 0, sites33 = 0;
    gate_case("gen_max_sites", "sites_32", "pass", refused([&] { sites32 = build_cell(doubled(30), tech).sym.pl.sites; }, "needs more than"));
    gate_case("gen_max_sites", "sites_33", "fail", refused([&] { build_cell(doubled(31), tech); }, "needs more than"));
    Tech wide = tech;
    wide.tmpl.set("max_sites", tech.tmpl.get("max_sites") + 8);
    sites33 = build_cell(doubled(31), wide).sym.pl.sites;
    CHECK(sites32 == (int)tech.tmpl.get("max_sites") && sites33 == sites32 + 1,
          "gen_max_sites cases are not at the limit: " + std::to_string(sites32) + " and " + std::to_string(sites33) + " sites");
    // gen_finger_width: every finger of a type at the template's widest (nfet_wmax, pfet_wmax) and
    // at difftap.2, and one step past each
    auto widths = [&](DevType t, double w) {
        Netlist nl = p1;
        for (auto& dv : nl.devices)
            if (dv.type == t) dv.w = w;
        return refused([&] { build_cell(nl, tech); }, "outside the template's range");
    };
    const double nmax = tech.tmpl.get("nfet_wmax"), pmax = tech.tmpl.get("pfet_wmax"), wmin = tech.rules.get("difftap.2");
    gate_case("gen_finger_width", "nfet_max_at", "pass", widths(DevType::nfet, nmax));
    gate_case("gen_finger_width", "nfet_max_past", "fail", widths(DevType::nfet, nmax + e));
    gate_case("gen_finger_width", "nfet_min_at", "pass", widths(DevType::nfet, wmin));
    gate_case("gen_finger_width", "nfet_min_past", "fail", widths(DevType::nfet, wmin - e));
    gate_case("gen_finger_width", "pfet_max_at", "pass", widths(DevType::pfet, pmax));
    gate_case("gen_finger_width", "pfet_max_past", "fail", widths(DevType::pfet, pmax + e));
    gate_case("gen_finger_width", "pfet_min_at", "pass", widths(DevType::pfet, wmin));
    gate_case("gen_finger_width", "pfet_min_past", "fail", widths(DevType::pfet, wmin - e));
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
    auto t = Topology::parse(root() + "/topologies/inv_pst.topo");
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
        Topology::parse(root() + "/topologies/tie.topo").expand(2);
    } catch (const Error& e) {
        threw = std::string(e.what()).find("not offered") != std::string::npos;
    }
    CHECK(threw, "tie drive 2 is refused");
}

// Specify delays (write/netlist.h specify_arcs): a characterised cell gets its row; any other an
// estimate linear in the drive between its style's nearest characterised drives, outside them the
// nearest one's; with none of its style another style's of the kind; with none of its kind a refusal
// (gate gen_specify_estimate). The table refuses a delay that would print as zero (gen_specify_nonzero).
static void specify_tests() {
    auto topos = load_release(root() + "/topologies");
    auto find = [&](const std::string& name) {
        auto [t, d] = find_cell(topos, name);
        return t->expand(d);
    };
    auto row = [](double r, double f) { return std::vector<ArcDelay>{{"A", "Y", "cond", r, f}}; };
    auto near = [](double a, double b) { return std::fabs(a - b) < 1e-12; };
    SpecifyTable t;
    t["pst_inv_2"] = row(0.10, 0.20);
    t["pst_inv_4"] = row(0.30, 0.60);
    t["pst_inv_8"] = row(0.50, 0.70);
    t["classic_inv_2"] = row(1.0, 2.0);
    t["classic_inv_8"] = row(4.0, 8.0);
    auto one = [&](const std::string& cell, const SpecifyTable& tab) { return specify_arcs(find(cell), tab, topos, "T.tsv"); };
    // characterised: the row itself, no estimate
    auto a = one("pst_inv_4", t);
    CHECK(a.size() == 1 && a[0].estimate.empty() && near(a[0].delay.rise_ns, 0.30) && near(a[0].delay.fall_ns, 0.60),
          "specify: a characterised cell gets its row");
    // interpolation: 3 between 2 and 4 (half way), 6 between 4 and 8 (half way), 7 at three quarters
    a = one("pst_inv_3", t);
    CHECK(a.size() == 1 && near(a[0].delay.rise_ns, 0.20) && near(a[0].delay.fall_ns, 0.40) &&
              a[0].estimate.find("interpolated between pst_inv_2 and pst_inv_4 of T.tsv") == 0 &&
              a[0].estimate.find("make lib CELLS=pst_inv_3") != std::string::npos,
          "specify: pst_inv_3 half way between pst_inv_2 and pst_inv_4: " + (a.empty() ? "" : a[0].estimate));
    a = one("pst_inv_7", t);
    CHECK(a.size() == 1 && near(a[0].delay.rise_ns, 0.45) && near(a[0].delay.fall_ns, 0.675) &&
              a[0].estimate.find("between pst_inv_4 and pst_inv_8") != std::string::npos,
          "specify: pst_inv_7 three quarters from pst_inv_4 to pst_inv_8");
    // the edges: below the smallest and above the largest characterised drive, that drive's values
    a = one("pst_inv_1", t);
    CHECK(a.size() == 1 && near(a[0].delay.rise_ns, 0.10) && near(a[0].delay.fall_ns, 0.20) &&
              a[0].estimate.find("as pst_inv_2 of T.tsv, the nearest characterised drive (not extrapolated)") == 0,
          "specify: pst_inv_1 takes pst_inv_2's values: " + (a.empty() ? "" : a[0].estimate));
    a = one("pst_inv_16", t);
    CHECK(a.size() == 1 && near(a[0].delay.rise_ns, 0.50) && near(a[0].delay.fall_ns, 0.70) &&
              a[0].estimate.find("as pst_inv_8 of T.tsv") == 0,
          "specify: pst_inv_16 takes pst_inv_8's values");
    // another style only when the cell's own has none: st has none, so the first inv style with some (classic)
    a = one("st_inv_5", t);
    CHECK(a.size() == 1 && near(a[0].delay.rise_ns, 2.5) && near(a[0].delay.fall_ns, 5.0) &&
              a[0].estimate.find("between classic_inv_2 and classic_inv_8") != std::string::npos &&
              a[0].estimate.find("(style classic: no st inv is characterised)") != std::string::npos,
          "specify: st_inv_5 from classic: " + (a.empty() ? "" : a[0].estimate));
    a = one("st_inv_8", t);
    CHECK(a.size() == 1 && near(a[0].delay.rise_ns, 4.0) && a[0].estimate.find("as classic_inv_8 of T.tsv (style classic") == 0,
          "specify: st_inv_8 as classic_inv_8");
    // a row of another arc is not the cell's: the buffer's arc is A => X
    SpecifyTable wrong;
    wrong["pst_buf_4"] = row(0.1, 0.1);
    bool refused = false;
    try {
        one("pst_buf_6", wrong);
    } catch (const Error& e) {
        refused = std::string(e.what()).find("no buf cell with the arc A => X is characterised in T.tsv") != std::string::npos;
    }
    CHECK(refused, "specify: a row of another arc does not count");
    // the tie has no arc: nothing to estimate, even from an empty table
    CHECK(one("tie_1", SpecifyTable{}).empty(), "specify: the tie has no arc");
    // gen_specify_estimate: pst_buf_6 with no buffer characterised (only inverters) is refused; with
    // one buffer (pst_buf_16) it takes that one's values
    auto refuses = [&](const SpecifyTable& tab) {
        try {
            auto arcs = one("pst_buf_6", tab);
            return arcs.size() != 1 || !(arcs[0].delay.rise_ns > 0);
        } catch (const Error&) {
            return true;
        }
    };
    SpecifyTable one_buf = t;
    one_buf["pst_buf_16"] = {{"A", "X", "cond", 0.17, 0.18}};
    gate_case("gen_specify_estimate", "none_of_kind", "fail", refuses(t));
    gate_case("gen_specify_estimate", "one_of_kind", "pass", refuses(one_buf));
    // the Verilog: an estimate is marked, a characterised row is written as before
    Netlist p3 = find("pst_inv_3");
    std::string v = write_verilog(p3, one("pst_inv_3", t));
    CHECK(v.find("    (A => Y) = (0.2000, 0.4000);  // ESTIMATE: interpolated between pst_inv_2 and pst_inv_4 of T.tsv, "
                 "not characterised (make lib CELLS=pst_inv_3 characterises it); rise, fall ns: cond\n") != std::string::npos,
          "specify: the estimate in pst_inv_3.v:\n" + v);
    v = write_verilog(find("pst_inv_4"), one("pst_inv_4", t));
    CHECK(v.find("    (A => Y) = (0.3000, 0.6000);  // rise, fall ns: cond\n") != std::string::npos, "specify: pst_inv_4.v:\n" + v);
    refused = false;
    try {
        write_verilog(p3, {});
    } catch (const Error& e) {
        refused = std::string(e.what()).find("no specify delay for the arc A => Y") != std::string::npos;
    }
    CHECK(refused, "specify: the Verilog writer refuses an arc without a delay");
    // gen_specify_nonzero: a table row at 0.0001 ns (the resolution) is read, 0.00009 refused
    namespace fs = std::filesystem;
    const std::string f = (fs::temp_directory_path() / ("mbg_specify_" + std::to_string(::getpid()) + ".tsv")).string();
    auto table_refused = [&](const std::string& rise, const std::string& fall) {
        std::ofstream(f) << "# cell\tinput\toutput\trise_ns\tfall_ns\tcondition\npst_inv_2\tA\tY\t" << rise << "\t" << fall
                         << "\ttt\n";
        try {
            auto tab = read_specify(f);
            auto arcs = specify_arcs(find("pst_inv_2"), tab, topos, "T.tsv");
            return !(arcs.size() == 1 && arcs[0].delay.rise_ns >= 0.0001 && arcs[0].delay.fall_ns >= 0.0001);
        } catch (const Error&) {
            return true;
        }
    };
    gate_case("gen_specify_nonzero", "rise_at", "pass", table_refused("0.0001", "0.0500"));
    gate_case("gen_specify_nonzero", "rise_past", "fail", table_refused("0.00009", "0.0500"));
    gate_case("gen_specify_nonzero", "fall_at", "pass", table_refused("0.0500", "0.0001"));
    gate_case("gen_specify_nonzero", "fall_past", "fail", table_refused("0.0500", "0.00009"));
    fs::remove(f);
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

// Joined gates (halves of the column search): a same-net gate may go without a pad when its bar
// opens a contact column that must pass the gate-contact row; never the first gate of a run, never
// across nets; without join the rules are those above.
static void join_tests() {
    // three A gates over Y, VGND, Y contacts in both rows: Y's columns 4 and 8 want to pass
    Half y = half_of({"A", "A", "A"}, {"A", "A", "A"}, {"VGND", "Y", "VGND", "Y"}, {"VPWR", "Y", "VPWR", "Y"});
    y.join = true;
    CHECK(assign_pads(y) && y.pad[0] >= 0, "join: the first gate of a run keeps its pad");
    CHECK(y.pad.size() == 3 && y.pad[1] == kJoined, "join: the second A joins the first and opens column 4");
    Half y0 = half_of({"A", "A", "A"}, {"A", "A", "A"}, {"VGND", "Y", "VGND", "Y"}, {"VPWR", "Y", "VPWR", "Y"});
    CHECK(assign_pads(y0) && std::count(y0.pad.begin(), y0.pad.end(), kJoined) == 0, "join: none without join");
    // nothing wanted: every gate keeps its pad (short poly)
    Half n = half_of({"A", "A"}, {"A", "A"}, {"VGND", "Y", "VGND"}, {"VPWR", "Z", "VPWR"});
    n.join = true;
    CHECK(assign_pads(n) && n.pad[0] >= 0 && n.pad[1] >= 0, "join: no wanted column, no join");
    // the rule itself: joined needs a gate of its net just before it
    CHECK(pad_rule(4, 1, 3, true, true, true, false), "join: after a gate of its net");
    CHECK(!pad_rule(4, 1, 3, true, true, false, false), "join: not after another net");
    CHECK(!pad_rule(4, 3, 3, true, false, false, false), "join: not after a free slot");
    CHECK(!pad_rule(4, 3, 3, false, true, true, false), "join: not without a gate");
}

// The column search against a known half: the top half of pst_buf_2 (stage 1 and one finger of each
// stage-2 main device). Its least width is 7 contact slots: five gate columns at least (two of A,
// one of n1, the nfet on VPWR, the pfet on VGND), and four gate nets in a row need a free column
// between them (at most two changes of net between free columns, pad_tests). Every result carries
// legal pads, and each comes with its mirror image.
static void search_tests() {
    auto f = [](const char* g, const char* a, const char* b, int id, int dev) { return SlotFinger{g, a, b, id, dev}; };
    std::vector<SlotFinger> n = {f("A", "VGND", "n1", 0, 0), f("A", "VGND", "nL1", 2, 2), f("VPWR", "nL1", "n1", 3, 3),
                                 f("n1", "VGND", "X", 7, 6)};
    std::vector<SlotFinger> p = {f("A", "VPWR", "n1", 1, 1), f("A", "VPWR", "nH1", 4, 4), f("VGND", "nH1", "n1", 5, 5),
                                 f("n1", "VPWR", "X", 9, 7)};
    auto out = search_half(n, p, 20, 4);
    CHECK(!out.empty(), "search: pst_buf_2's top half is placed");
    for (auto& h : out) {
        int w = std::max(h.n.used(), h.p.used());
        CHECK(w == 7, "search: pst_buf_2's top half in 7 contact slots, got " + std::to_string(w));
        Half again = h;
        CHECK(assign_pads(again), "search: the result's pads are legal");
        int fingers = 0;
        for (auto* r : {&h.n, &h.p})
            for (int x : r->finger) fingers += x >= 0;
        CHECK(fingers == 8, "search: every finger placed once");
    }
    CHECK(out.size() % 2 == 0, "search: each result and its mirror");
    // a bound below the least width finds nothing
    CHECK(search_half(n, p, 5, 4).empty(), "search: nothing within 5 gate slots");
}

// The strike bench's greatest values (src/strike/result.cpp: timepoints_max, timepoint_share_max, the
// longest switching time per rise constant and of the run) from unequal inputs in both orders
// (tests/cases/order_strike/strike_orders.h): each result must be the greatest input.
static void order_strike_tests() {
    for (const auto& c : strike_orders::all()) {
        gate_case(c.gate, c.name, "pass", !c.holds);
        if (!c.holds) std::cout << "  got " << c.got << ", the greatest input is " << c.greatest << "\n";
    }
}

int main(int argc, char** argv) {
    std::string only = argc > 1 ? argv[1] : "";
    Tech tech = Tech::load(root() + "/tech/sky130A");
    gate_start();
    if (only.empty() || only == "topology") topology_tests();
    if (only.empty() || only == "gates") gate_tests(tech);
    if (only.empty() || only == "selfcheck") selfcheck_tests(tech);
    if (only.empty() || only == "router")
        for (auto& c : list_dir(root() + "/tests/cases/router", ".grid")) router_case(c, tech);
    if (only.empty() || only == "netlist") netlist_tests();
    if (only.empty() || only == "specify") specify_tests();
    if (only.empty() || only == "corners") corner_tests();
    if (only.empty() || only == "write") write_tests();
    if (only.empty() || only == "pads") pad_tests(), join_tests(), search_tests();
    if (only.empty() || only == "order_strike") order_strike_tests();
    if (only.empty() || only == "cells") cell_tests(tech);
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed ? 1 : 0;
}
