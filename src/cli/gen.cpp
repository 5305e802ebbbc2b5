// mazebufgen gen: topology -> .sym, .cdl, .v, .mag, .lef and the datasheet .md for the chosen cells.
// Any failure leaves --out as it was: nothing is created before every cell is built.
#include <sys/stat.h>
#include <unistd.h>

#include <chrono>
#include <future>
#include <iostream>
#include <set>

#include "cell/build.h"
#include "cli/commands.h"
#include "topology/topology.h"
#include "util/error.h"
#include "util/text.h"
#include "check/selfcheck.h"
#include "write/datasheet.h"
#include "write/netlist.h"
#include "write/physical.h"

namespace mbg {

std::string default_dir(const std::string& sub) { return std::string(MBG_SOURCE_DIR) + "/" + sub; }

namespace {
std::vector<int> parse_drives(const std::string& s) {
    std::vector<int> out;
    std::set<int> seen;
    for (auto& t : split_on(s, ',')) {
        if (t.empty()) throw Error("malformed drive list '" + s + "'");
        int d = to_int(t, "drive list '" + s + "'");
        if (d <= 0) throw Error("drive " + t + " is not a positive integer");
        if (!seen.insert(d).second) throw Error("drive " + t + " is given twice in '" + s + "'");
        out.push_back(d);
    }
    return out;
}

// The folders of DIR that do not exist yet, outermost first. They are made only once every cell
// is built, so that a failure leaves no folder behind.
std::vector<std::string> missing_dirs(const std::string& d) {
    std::vector<std::string> out;
    std::string cur;
    for (auto& part : split_on(d, '/')) {
        cur += part;
        struct stat st;
        if (!part.empty() && (!out.empty() || stat(cur.c_str(), &st) != 0)) out.push_back(cur);
        else if (!part.empty() && !S_ISDIR(st.st_mode)) throw Error("output folder " + d + ": " + cur + " is not a folder");
        cur += "/";
    }
    return out;
}
}  // namespace

int cmd_gen(const Args& a) {
    std::string style, kind, drives, cell_names, out, topodir = default_dir("topologies"), techdir = default_dir("tech/sky130A");
    std::string specify = default_dir("lib/specify.tsv");
    bool all = false, verbose = false;
    for (size_t i = 0; i < a.size(); ++i) {
        auto val = [&]() -> std::string {
            if (i + 1 >= a.size()) throw Error("option " + a[i] + " needs a value");
            return a[++i];
        };
        if (a[i] == "--style") style = val();
        else if (a[i] == "--kind") kind = val();
        else if (a[i] == "--drives") drives = val();
        else if (a[i] == "--cell") cell_names = val();
        else if (a[i] == "--out") out = val();
        else if (a[i] == "--topologies") topodir = val();
        else if (a[i] == "--tech") techdir = val();
        else if (a[i] == "--specify") specify = val();
        else if (a[i] == "--all") all = true;
        else if (a[i] == "--verbose") verbose = true;
        else throw Error("unknown option " + a[i] + " for gen");
    }
    if (out.empty()) throw Error("gen needs --out DIR");
    if (!all && kind.empty() && cell_names.empty()) throw Error("gen needs --kind (inv, buf, clkbuf, tie), --cell NAME[,NAME] or --all");
    if (!cell_names.empty() && (all || !kind.empty() || !style.empty() || !drives.empty()))
        throw Error("gen --cell names the cells itself: give it without --all, --kind, --style and --drives");

    Tech tech = Tech::load(techdir);
    auto topos = load_release(topodir);
    SpecifyTable delays = read_specify(specify);
    std::set<std::string> kinds, styles;
    for (auto& t : topos) kinds.insert(t.kind), styles.insert(t.style);
    if (!all && cell_names.empty()) {
        if (!kinds.count(kind)) throw Error("unknown kind '" + kind + "'");
        if (!style.empty() && !styles.count(style)) throw Error("unknown style '" + style + "'");
    }
    std::vector<std::pair<const Topology*, int>> jobs;
    std::vector<int> want = drives.empty() ? std::vector<int>{} : parse_drives(drives);
    for (auto& name : cell_names.empty() ? std::vector<std::string>{} : split_on(cell_names, ',')) {
        auto [t, d] = find_cell(topos, name);
        if (!t) throw Error("unknown cell '" + name + "': no topology of " + topodir + "/release1.list is named so");
        jobs.push_back({t, d});
    }
    for (auto& t : topos) {
        if (!cell_names.empty()) break;
        if (!all && (t.kind != kind || (!style.empty() && t.style != style && t.style != "any"))) continue;
        for (int d : want.empty() ? t.drives : want) jobs.push_back({&t, d});
    }
    if (jobs.empty()) throw Error("no " + style + " " + kind + " cell in " + topodir + "/release1.list");
    std::vector<std::string> new_dirs = missing_dirs(out);
    DatasheetRefs refs = DatasheetRefs::load(techdir, MBG_SOURCE_DIR);

    // build everything first; write only when every cell has succeeded
    auto t0 = std::chrono::steady_clock::now();
    std::vector<std::pair<std::string, std::string>> files;
    std::vector<std::pair<const Topology*, Netlist>> cells;
    std::set<std::string> names;
    for (auto& [t, d] : jobs) {
        cells.push_back({t, t->expand(d)});  // refuses drives not offered or above the largest (gate gen_max_drive)
        if (!names.insert(cells.back().second.cell).second) throw Error("cell " + cells.back().second.cell + " is given twice");
    }
    // specify delays before any cell is built: a cell that cannot have any is refused at once
    const std::string src = std::string(MBG_SOURCE_DIR) + "/";
    const std::string table_name = specify.rfind(src, 0) == 0 ? specify.substr(src.size()) : specify;
    std::vector<std::vector<SpecifyArc>> arcs;
    for (auto& c : cells) arcs.push_back(specify_arcs(c.second, delays, topos, table_name));
    // cells are independent: build them on all cores, then report and write in list order
    std::vector<std::future<std::vector<std::pair<std::string, std::string>>>> work;
    for (size_t k = 0; k < cells.size(); ++k) {
        const Topology* tp = cells[k].first;
        const Netlist* np = &cells[k].second;
        const std::vector<SpecifyArc>* ap = &arcs[k];
        work.push_back(std::async(std::launch::async, [&, tp, np, ap] {
            const Netlist& nl = *np;
            BuiltCell b = build_cell(nl, tech, verbose);
            std::string base = out + "/" + nl.cell;
            Layout full = full_layout(b, tech);
            // the self-check's gates (selfcheck_* and template_lvtn of tests/gates, decided in
            // check/selfcheck.cpp) refuse the cell here, before any file is written
            auto bad = self_check(full, tech);
            if (!bad.empty()) {
                std::string msg = nl.cell + ": self-check failed, " + std::to_string(bad.size()) +
                                  " violation(s); first: " + bad[0].text();
                if (verbose) {  // the routed grid helps to see where the violation is
                    std::string t = trace_sym(b.sym, b.fixed, b.grid);
                    for (auto& v : bad) t += "  " + nl.cell + ": " + v.text() + "\n";
                    std::cerr << t;
                }
                throw Error(msg);
            }
            const std::string topo = tp->path.substr(tp->path.rfind('/') + 1);
            bool estimated = false;
            for (auto& a : *ap) estimated |= !a.estimate.empty();
            std::vector<std::pair<std::string, std::string>> f = {
                {base + ".sym", write_sym(b.sym, b.grid)},
                {base + ".cdl", write_cdl(nl, tech, topo)},
                {base + ".v", write_verilog(nl, *ap)},
                {base + ".mag", write_mag(full, nl, tech)},
                {base + ".lef", write_lef(full, nl, tech)},
                {base + ".md", write_datasheet(nl, topo, b.sym.pl.sites, tech, refs, estimated)},
                {"", "gen " + nl.cell + ": " + std::to_string(b.sym.pl.sites) + " sites, " +
                         std::to_string(b.sym.routes.nets.size()) + " nets routed, " +
                         std::to_string(b.sym.routes.ripups) + " rip-ups"}};
            return f;
        }));
    }
    std::exception_ptr first_error;
    for (auto& w : work) {
        try {
            for (auto& f : w.get()) {
                if (f.first.empty())
                    std::cerr << f.second << "\n";
                else
                    files.push_back(f);
            }
        } catch (const Error&) {  // keep the first failure in list order (RouteFailure stays one)
            if (!first_error) first_error = std::current_exception();
        }
    }
    if (first_error) std::rethrow_exception(first_error);
    std::vector<std::string> made;  // folders this run made: removed again if the writing fails
    try {
        for (auto& d : new_dirs) {
            if (mkdir(d.c_str(), 0755) != 0) throw Error("cannot create output folder " + d);
            made.push_back(d);
        }
        write_files_atomically(files);
    } catch (const Error&) {
        for (auto it = made.rbegin(); it != made.rend(); ++it) rmdir(it->c_str());
        throw;
    }
    double s = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    std::cerr << "gen: " << jobs.size() << " cells written to " << out << " in " << s << " s\n";
    return 0;
}
}  // namespace mbg
