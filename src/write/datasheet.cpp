#include "write/datasheet.h"

#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "util/error.h"
#include "util/text.h"

namespace mbg {

namespace {
// Rows of a tab-separated data file: comments and the header (first field `header`) dropped.
std::vector<std::vector<std::string>> rows(const std::string& path, const std::string& header, size_t n) {
    std::istringstream in(read_file(path));
    std::vector<std::vector<std::string>> out;
    std::string line;
    for (int k = 1; std::getline(in, line); ++k) {
        auto f = split_ws(strip_comment(line));
        if (f.empty() || f[0] == header) continue;
        if (f.size() != n) throw Error(path + ":" + std::to_string(k) + ": expected " + std::to_string(n) + " fields");
        out.push_back(f);
    }
    return out;
}

std::string f2(double v) {
    char b[32];
    std::snprintf(b, sizeof b, "%.2f", v);
    return b;
}

bool same_cell(const Netlist& a, const Netlist& b) {
    if (a.functions != b.functions || a.pins.size() != b.pins.size() || a.devices.size() != b.devices.size()) return false;
    for (size_t i = 0; i < a.pins.size(); ++i)
        if (a.pins[i].name != b.pins[i].name || a.pins[i].dir != b.pins[i].dir) return false;
    for (size_t i = 0; i < a.devices.size(); ++i) {
        const Device &x = a.devices[i], &y = b.devices[i];
        if (x.name != y.name || x.type != y.type || x.drain != y.drain || x.gate != y.gate || x.source != y.source ||
            x.w != y.w || x.nf != y.nf || x.half != y.half || x.role != y.role)
            return false;
    }
    return true;
}
}  // namespace

DatasheetRefs DatasheetRefs::load(const std::string& techdir, const std::string& srcdir) {
    DatasheetRefs r;
    r.srcdir = srcdir;
    for (auto& f : rows(srcdir + "/timing/kitref.tsv", "kind", 2)) r.kit_pattern[f[0]] = f[1];
    for (auto& f : rows(techdir + "/kit_sites.tsv", "kitcell", 2))
        r.kit_sites[f[0]] = to_int(f[1], techdir + "/kit_sites.tsv");
    std::string paper = srcdir + "/flow/strike/paper_table2.tsv";
    for (auto& f : rows(paper, "", 2)) r.paper_terms[f[0]] = to_int(f[1], paper);
    for (auto& t : load_release(srcdir + "/topologies"))
        for (int d : t.drives) r.released[t.cell_name(d)] = t.expand(d);
    return r;
}

std::string write_datasheet(const Netlist& nl, const std::string& topo, int sites, const Tech& tech,
                            const DatasheetRefs& refs, bool estimated) {
    const double site_w = tech.tmpl.get("site_w"), cell_h = tech.tmpl.get("cell_h");
    const double kit_h = cell_h / 2;  // a kit cell is one row; ours spans two
    std::ostringstream o;
    o << "# " << nl.cell << "\n\nWritten by `mazebufgen gen` from the topology `" << topo << "` ("
      << (nl.style == "any" ? "" : nl.style + " ") << nl.kind << ", drive " << nl.drive << ").\n\n## Function\n\n";
    for (auto& f : nl.functions) o << "    " << f << "\n";

    o << "\n## Pins\n\n| pin | direction | use |\n|---|---|---|\n";
    for (auto& p : nl.pins) o << "| " << p.name << " | " << p.dir << " | signal |\n";
    // as the LEF writer draws them (src/write/physical.cpp)
    const std::map<std::string, std::string> supply = {{"VGND", "ground, met1 rails"},
                                                       {"VNB", "ground, p-well (nfet bulk)"},
                                                       {"VPB", "power, n-well (pfet bulk)"},
                                                       {"VPWR", "power, met1 rail"}};
    for (auto& s : nl.supply_pins()) o << "| " << s << " | inout | " << supply.at(s) << " |\n";

    o << "\n## Size\n\n" << sites << " sites of " << fmt(site_w) << " x " << fmt(cell_h)
      << " um (double height: two kit rows).\n\n";
    o << "| cell | rows | sites | width um | height um | area um^2 |\n|---|---|---|---|---|---|\n";
    o << "| " << nl.cell << " | 2 | " << sites << " | " << f2(sites * site_w) << " | " << f2(cell_h) << " | "
      << f2(sites * site_w * cell_h) << " |\n";
    auto pat = refs.kit_pattern.find(nl.kind);
    std::string note;
    if (pat == refs.kit_pattern.end()) {
        note = "timing/kitref.tsv names no kit cell for kind " + nl.kind + ".";
    } else {
        // the kit cell of our drive, or where the kit has none (inv_3, inv_5 ...) its nearest drive,
        // the larger one on a tie: the rule of the timing benches (timing/kitref.tsv)
        std::string pattern = pat->second, same = pattern;
        auto p = pattern.find("{D}");
        if (p != std::string::npos) same.replace(p, 3, std::to_string(nl.drive));
        std::string kit = same;
        if (!refs.kit_sites.count(same) && p != std::string::npos) {
            int best = 0;
            for (auto& [name, n] : refs.kit_sites) {
                int k = pattern_drive(pattern, name), dist = std::abs(k - nl.drive), bdist = std::abs(best - nl.drive);
                if (k && (!best || dist < bdist || (dist == bdist && k > best))) best = k;
            }
            if (best) kit = pattern.substr(0, p) + std::to_string(best) + pattern.substr(p + 3);
        }
        auto k = refs.kit_sites.find(kit);
        if (k == refs.kit_sites.end()) {
            note = "The kit has no cell of this kind: `" + same + "` is not in the kit (tech/sky130A/kit_sites.tsv "
                   "lists every drive it has).";
        } else {
            double one = k->second * site_w * kit_h;
            o << "| " << kit << " | 1 | " << k->second << " | " << f2(k->second * site_w) << " | " << f2(kit_h) << " | "
              << f2(one) << " |\n";
            o << "| twice " << kit << " | 2 | " << k->second << " | " << f2(k->second * site_w) << " | " << f2(cell_h)
              << " | " << f2(2 * one) << " |\n";
            note = "This cell takes " + f2(sites * site_w * cell_h / (2 * one)) + " times the area of twice `" + kit +
                   (kit == same ? "` (the kit cell of the same drive"
                                : "` (the kit's nearest drive: it has no `" + same + "`; the larger on a tie") +
                   "; widths from tech/sky130A/kit_sites.tsv, the kit's LEF).";
        }
    }
    o << "\n" << note << "\n";

    o << "\n## Devices\n\nOne row per device of the topology; a device of n fingers is n transistors in the "
         "CDL.\n\n| device | type | model | W per finger um | L um | fingers | drain | gate | source | role |\n"
         "|---|---|---|---|---|---|---|---|---|---|\n";
    for (auto& d : nl.devices) {
        const std::string type = d.type == DevType::nfet ? "nfet" : "pfet";
        const DeviceModel& m = tech.device(type);
        o << "| " << d.name << " | " << type << " | " << m.model << " | " << fmt(d.w, 4) << " | " << fmt(m.l, 4) << " | "
          << d.nf << " | " << d.drain << " | " << d.gate << " | " << d.source << " | " << d.role << " |\n";
    }

    // the counts `mazebufgen set` prints (topology side): a device's drain or source on the output
    o << "\n## Terminals on the output\n\nDrain or source terminals on the output pin: once per device, and once per "
         "finger (as the extracted netlist has them); paper Table II counts per device.\n\n"
         "| output | per device | per finger | paper Table II |\n|---|---|---|---|\n";
    auto paper = refs.paper_terms.find(nl.kind + "_" + nl.style);
    for (auto& p : nl.pins) {
        if (p.dir != "output") continue;
        int dev = 0, fin = 0;
        for (auto& d : nl.devices) {
            int n = (d.drain == p.name) + (d.source == p.name);
            dev += n, fin += n * d.nf;
        }
        o << "| " << p.name << " | " << dev << " | " << fin << " | "
          << (paper == refs.paper_terms.end() ? "-" : std::to_string(paper->second)) << " |\n";
    }

    o << "\n## Simulated figures\n\n";
    const std::string sheet = "reports/datasheets/" + nl.cell + ".md";
    auto rel = refs.released.find(nl.cell);
    std::ifstream committed(refs.srcdir + "/" + sheet);
    const std::string how = "Its figures are measured by `make lib CELLS=" + nl.cell +
                            "` (extraction, characterisation at every corner, LEF, Liberty, datasheet and strike bench, "
                            "under build/)." +
                            (estimated ? " Until then the specify delays of " + nl.cell +
                                             ".v are estimates from characterised cells (marked ESTIMATE there)."
                                       : std::string()) +
                            "\n";
    if (rel != refs.released.end() && committed && same_cell(rel->second, nl)) {
        o << "Copied verbatim from `" << sheet << "` (committed in the source tree; its headings one level down): "
          << "measured on the released layout, extracted by Magic, by `make -f flow/timing.mk datasheets` and the strike "
             "bench (`mazebufgen set`, `make set-all set-plots`).\n\n";
        std::string line;
        std::getline(committed, line);  // its title: ours is above
        if (line != "# " + nl.cell) throw Error(refs.srcdir + "/" + sheet + ": first line is not '# " + nl.cell + "'");
        while (std::getline(committed, line) && line.empty()) {
        }
        do {
            o << (line.rfind("#", 0) == 0 ? "#" : "") << line << "\n";
        } while (std::getline(committed, line));
    } else if (rel != refs.released.end() && committed) {
        o << "Not simulated as generated here: the committed `" << sheet
          << "` was measured on the release topology, which differs from this one. " << how;
    } else {
        o << "Not simulated: " << nl.cell << " is not a release cell (topologies/release1.list) with a committed datasheet ("
          << sheet << "). " << how;
    }
    return o.str();
}
}  // namespace mbg
