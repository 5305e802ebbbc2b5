#include "write/netlist.h"

#include <algorithm>
#include <cstdio>
#include <fstream>
#include <iterator>
#include <sstream>

#include "util/error.h"
#include "util/text.h"

namespace mbg {

// limit: spec/checks.tsv gen.specify_min_ns
static const double kMinDelayNs = 0.0001;  // the specify block's resolution (4 decimals)

std::vector<std::string> port_order(const Netlist& nl) {
    std::vector<std::string> out;
    for (auto& p : nl.pins)
        if (p.dir == "input") out.push_back(p.name);
    for (auto& s : nl.supply_pins()) out.push_back(s);
    for (auto& p : nl.pins)
        if (p.dir == "output") out.push_back(p.name);
    return out;
}

std::string write_cdl(const Netlist& nl, const Tech& tech, const std::string& source) {
    std::ostringstream o;
    o << "* mazebufgen CDL of " << nl.cell << ", written from the topology " << source << " (drive " << nl.drive
      << ")\n";
    o << ".SUBCKT " << nl.cell;
    for (auto& p : port_order(nl)) o << " " << p;
    o << "\n";
    for (auto& d : nl.devices) {
        const auto& m = tech.device(d.type == DevType::nfet ? "nfet" : "pfet");
        const char* bulk = d.type == DevType::nfet ? "VNB" : "VPB";
        for (int i = 0; i < d.nf; ++i)
            o << "X" << d.name << "_" << i << " " << d.drain << " " << d.gate << " " << d.source << " " << bulk << " "
              << m.model << " w=" << d.w << " l=" << m.l << "\n";
    }
    o << ".ENDS " << nl.cell << "\n";
    return o.str();
}

int output_terminals(const Netlist& nl) {
    int n = 0;
    for (auto& p : nl.pins) {
        if (p.dir != "output") continue;
        for (auto& d : nl.devices) n += (d.drain == p.name) + (d.source == p.name);
    }
    return n;
}

SpecifyTable read_specify(const std::string& path) {
    SpecifyTable t;
    std::ifstream in(path);
    if (!in) throw Error("cannot read the specify table " + path);
    std::string line;
    int n = 0;
    while (std::getline(in, line)) {
        ++n;
        if (line.empty() || line[0] == '#') continue;
        auto f = split_on(line, '\t');
        const std::string where = path + ":" + std::to_string(n);
        if (f.size() < 5) throw Error(where + ": expected cell, input, output, rise_ns, fall_ns");
        ArcDelay a{f[1], f[2], f.size() > 5 ? f[5] : "", to_double(f[3], where), to_double(f[4], where)};
        // GATE: gen_specify_nonzero: the specify block writes 4 decimals, so a delay below 0.0001 ns
        // would be written as a zero (and estimates from it could be too)
        if (!(a.rise_ns >= kMinDelayNs && a.fall_ns >= kMinDelayNs))
            throw Error(where + ": " + f[0] + " " + f[1] + " => " + f[2] + ": rise and fall must be at least 0.0001 ns (got " +
                        f[3] + ", " + f[4] + ")");
        t[f[0]].push_back(a);
    }
    return t;
}

std::vector<std::pair<std::string, std::string>> timing_arcs(const Netlist& nl) {
    std::vector<std::pair<std::string, std::string>> arcs;
    for (auto& fn : nl.functions) {
        auto f = split_ws(fn);
        if (f.size() != 3 || f[1] != "=") throw Error(nl.cell + ": cannot read function '" + fn + "'");
        if (f[2] == "1" || f[2] == "0") continue;
        arcs.push_back({f[2][0] == '!' ? f[2].substr(1) : f[2], f[0]});
    }
    return arcs;
}

namespace {
const ArcDelay* find_arc(const SpecifyTable& t, const std::string& cell, const std::string& in, const std::string& out) {
    auto it = t.find(cell);
    const ArcDelay* d = nullptr;
    if (it != t.end())
        for (auto& a : it->second)
            if (a.input == in && a.output == out) d = &a;  // the last row of the arc, as before
    return d;
}

// The estimate of one arc from the characterised drives of one style (drive -> name, row); false
// when that style has none.
bool estimate_from(const std::map<int, std::pair<std::string, const ArcDelay*>>& by_drive, int drive,
                   const std::string& table_name, SpecifyArc& est) {
    if (by_drive.empty()) return false;
    auto hi = by_drive.lower_bound(drive);  // the first at or above the drive
    if (hi != by_drive.end() && hi->first == drive) {  // another style's cell of the same drive (a fallback)
        est.delay = *hi->second.second;
        est.estimate = "as " + hi->second.first + " of " + table_name;
        return true;
    }
    auto lo = hi == by_drive.begin() ? by_drive.end() : std::prev(hi);
    if (lo != by_drive.end() && hi != by_drive.end()) {  // linear in the drive between the two
        const ArcDelay &a = *lo->second.second, &b = *hi->second.second;
        double w = double(drive - lo->first) / (hi->first - lo->first);
        est.delay = a;
        est.delay.rise_ns = a.rise_ns + w * (b.rise_ns - a.rise_ns);
        est.delay.fall_ns = a.fall_ns + w * (b.fall_ns - a.fall_ns);
        if (b.condition != a.condition) est.delay.condition = a.condition + " / " + b.condition;
        est.estimate = "interpolated between " + lo->second.first + " and " + hi->second.first + " of " + table_name;
    } else {  // below the smallest or above the largest characterised drive: its values, not extrapolated
        auto& near = lo != by_drive.end() ? lo->second : hi->second;
        est.delay = *near.second;
        est.estimate = "as " + near.first + " of " + table_name + ", the nearest characterised drive (not extrapolated)";
    }
    return true;
}
}  // namespace

std::vector<SpecifyArc> specify_arcs(const Netlist& nl, const SpecifyTable& table, const std::vector<Topology>& topos,
                                     const std::string& table_name) {
    std::vector<SpecifyArc> out;
    std::vector<std::string> styles = {nl.style};  // its own first, then the kind's others in list order
    for (auto& t : topos)
        if (t.kind == nl.kind && std::find(styles.begin(), styles.end(), t.style) == styles.end()) styles.push_back(t.style);
    for (auto& [in, o] : timing_arcs(nl)) {
        if (const ArcDelay* row = find_arc(table, nl.cell, in, o)) {
            out.push_back({*row, ""});
            continue;
        }
        SpecifyArc est;
        bool found = false;
        for (auto& style : styles) {
            std::map<int, std::pair<std::string, const ArcDelay*>> by_drive;  // the characterised cells of the style
            for (auto& row : table) {
                auto [t, d] = find_cell(topos, row.first);
                if (!t || t->kind != nl.kind || t->style != style) continue;
                if (const ArcDelay* a = find_arc(table, row.first, in, o)) by_drive[d] = {row.first, a};
            }
            // GATE: gen_specify_estimate: at least one characterised cell of the kind (this arc) to estimate from
            if (estimate_from(by_drive, nl.drive, table_name, est)) {
                if (style != nl.style)
                    est.estimate += " (style " + style + ": no " + nl.style + " " + nl.kind + " is characterised)";
                found = true;
                break;
            }
        }
        if (!found)
            throw Error(nl.cell + ": no " + nl.kind + " cell with the arc " + in + " => " + o + " is characterised in " +
                        table_name + ", so its specify delays cannot be estimated (a zero delay is never written)");
        est.estimate += ", not characterised (make lib CELLS=" + nl.cell + " characterises it)";
        out.push_back(est);
    }
    return out;
}

std::string write_verilog(const Netlist& nl, const std::vector<SpecifyArc>& arcs) {
    std::ostringstream o;
    o << "// mazebufgen functional model of " << nl.cell << " (" << nl.style << " " << nl.kind << ", drive "
      << nl.drive << ")\n";
    o << "`timescale 1ns / 1ps\n`celldefine\nmodule " << nl.cell << " (\n`ifdef USE_POWER_PINS\n  VPWR, VGND, VPB, VNB,\n`endif\n  ";
    bool first = true;
    for (auto& p : nl.pins) o << (first ? "" : ", ") << p.name, first = false;
    o << ");\n";
    for (auto& p : nl.pins) o << "  " << p.dir << " " << p.name << ";\n";
    o << "`ifdef USE_POWER_PINS\n  inout VPWR, VGND, VPB, VNB;\n`else\n  supply1 VPWR, VPB;\n  supply0 VGND, VNB;\n`endif\n";
    bool any_arc = false;
    for (auto& fn : nl.functions) {
        auto f = split_ws(fn);
        if (f.size() != 3 || f[1] != "=") throw Error(nl.cell + ": cannot read function '" + fn + "'");
        const std::string& out = f[0];
        std::string rhs = f[2];
        if (rhs == "1" || rhs == "0") {
            o << "  assign " << out << " = 1'b" << rhs << ";\n";
        } else if (rhs[0] == '!') {
            o << "  not (" << out << ", " << rhs.substr(1) << ");\n";
            any_arc = true;
        } else {
            o << "  buf (" << out << ", " << rhs << ");\n";
            any_arc = true;
        }
    }
    if (any_arc) {
        o << "  specify\n";
        for (auto& [i, out] : timing_arcs(nl)) {
            const SpecifyArc* d = nullptr;
            for (auto& a : arcs)
                if (a.delay.input == i && a.delay.output == out) d = &a;
            if (!d) throw Error(nl.cell + ": no specify delay for the arc " + i + " => " + out);
            char buf[64];
            std::snprintf(buf, sizeof buf, "(%.4f, %.4f);", d->delay.rise_ns, d->delay.fall_ns);
            o << "    (" << i << " => " << out << ") = " << buf << "  // "
              << (d->estimate.empty() ? "" : "ESTIMATE: " + d->estimate + "; ") << "rise, fall ns: " << d->delay.condition
              << "\n";
        }
        o << "  endspecify\n";
    }
    o << "endmodule\n`endcelldefine\n";
    return o.str();
}
}  // namespace mbg
