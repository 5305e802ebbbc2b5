#include "write/netlist.h"

#include <cstdio>
#include <fstream>
#include <sstream>

#include "util/error.h"
#include "util/text.h"

namespace mbg {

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
    if (!in) return t;
    std::string line;
    int n = 0;
    while (std::getline(in, line)) {
        ++n;
        if (line.empty() || line[0] == '#') continue;
        auto f = split_on(line, '\t');
        if (f.size() < 5) throw Error(path + ":" + std::to_string(n) + ": expected cell, input, output, rise_ns, fall_ns");
        ArcDelay a{f[1], f[2], f.size() > 5 ? f[5] : "", to_double(f[3], path), to_double(f[4], path)};
        t[f[0]].push_back(a);
    }
    return t;
}

std::string write_verilog(const Netlist& nl, const SpecifyTable& delays) {
    std::ostringstream o;
    o << "// mazebufgen functional model of " << nl.cell << " (" << nl.style << " " << nl.kind << ", drive "
      << nl.drive << ")\n";
    o << "`timescale 1ns / 1ps\n`celldefine\nmodule " << nl.cell << " (\n`ifdef USE_POWER_PINS\n  VPWR, VGND, VPB, VNB,\n`endif\n  ";
    bool first = true;
    for (auto& p : nl.pins) o << (first ? "" : ", ") << p.name, first = false;
    o << ");\n";
    for (auto& p : nl.pins) o << "  " << p.dir << " " << p.name << ";\n";
    o << "`ifdef USE_POWER_PINS\n  inout VPWR, VGND, VPB, VNB;\n`else\n  supply1 VPWR, VPB;\n  supply0 VGND, VNB;\n`endif\n";
    std::vector<std::pair<std::string, std::string>> arcs;  // input, output with sense
    for (auto& fn : nl.functions) {
        auto f = split_ws(fn);
        if (f.size() != 3 || f[1] != "=") throw Error(nl.cell + ": cannot read function '" + fn + "'");
        const std::string& out = f[0];
        std::string rhs = f[2];
        if (rhs == "1" || rhs == "0") {
            o << "  assign " << out << " = 1'b" << rhs << ";\n";
        } else if (rhs[0] == '!') {
            o << "  not (" << out << ", " << rhs.substr(1) << ");\n";
            arcs.push_back({rhs.substr(1), out});
        } else {
            o << "  buf (" << out << ", " << rhs << ");\n";
            arcs.push_back({rhs, out});
        }
    }
    if (!arcs.empty()) {
        o << "  specify\n";
        auto it = delays.find(nl.cell);
        for (auto& [i, out] : arcs) {
            const ArcDelay* d = nullptr;
            if (it != delays.end())
                for (auto& a : it->second)
                    if (a.input == i && a.output == out) d = &a;
            char buf[128];
            if (d) {
                std::snprintf(buf, sizeof buf, "    (%s => %s) = (%.4f, %.4f);  // rise, fall ns: %s\n", i.c_str(),
                              out.c_str(), d->rise_ns, d->fall_ns, d->condition.c_str());
            } else {
                std::snprintf(buf, sizeof buf,
                              "    (%s => %s) = (0.000, 0.000);  // PLACEHOLDER: not characterised yet (lib/specify.tsv)\n",
                              i.c_str(), out.c_str());
            }
            o << buf;
        }
        o << "  endspecify\n";
    }
    o << "endmodule\n`endcelldefine\n";
    return o.str();
}
}  // namespace mbg
