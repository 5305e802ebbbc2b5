#include "topology/topology.h"

#include <algorithm>
#include <fstream>
#include <set>

#include "util/error.h"
#include "util/text.h"

namespace mbg {

bool is_supply(const std::string& net) { return net == "VGND" || net == "VPWR"; }

int eval_fingers(const std::string& expr, int drive) {
    std::string e = expr;
    int num = 1, den = 1;
    auto slash = e.find('/');
    if (slash != std::string::npos) {
        den = to_int(e.substr(slash + 1), "finger expression " + expr);
        e = e.substr(0, slash);
    }
    auto star = e.find('*');
    if (star != std::string::npos) {
        num = to_int(e.substr(0, star), "finger expression " + expr);
        e = e.substr(star + 1);
    }
    int base;
    if (e == "D")
        base = drive;
    else
        base = to_int(e, "finger expression " + expr);
    if (den <= 0 || num <= 0) throw Error("finger expression " + expr + ": bad factor");
    int v = (num * base + den - 1) / den;
    return std::max(v, 1);
}

Topology Topology::parse(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error("cannot read topology " + path);
    Topology t;
    t.path = path;
    std::string raw;
    int n = 0;
    while (std::getline(in, raw)) {
        ++n;
        std::string where = path + ":" + std::to_string(n);
        if (raw.rfind("function", 0) == 0) {
            t.functions.push_back(raw.substr(9));
            continue;
        }
        auto f = split_ws(strip_comment(raw));
        if (f.empty()) continue;
        const std::string& k = f[0];
        if (k == "kind" && f.size() == 2) {
            t.kind = f[1];
        } else if (k == "style" && f.size() == 2) {
            t.style = f[1];
        } else if (k == "name" && f.size() == 2) {
            t.name_pattern = f[1];
        } else if (k == "drives" && f.size() >= 2) {
            for (size_t i = 1; i < f.size(); ++i) t.drives.push_back(to_int(f[i], where));
        } else if (k == "pin" && f.size() == 3) {
            if (f[2] != "input" && f[2] != "output") throw Error(where + ": pin direction must be input or output");
            t.pins.push_back({f[1], f[2]});
        } else if (k == "param" && f.size() == 3) {
            t.params[f[1]] = to_double(f[2], where);
        } else if (k == "dev" && f.size() == 10) {
            DevLine d{f[1], f[2], f[3], f[4], f[5], f[6], f[7], f[8], f[9], n};
            if (d.type != "nfet" && d.type != "pfet") throw Error(where + ": device type must be nfet or pfet");
            if (d.half != "bot" && d.half != "top" && d.half != "split" && d.half != "any")
                throw Error(where + ": half must be bot, top, split or any");
            t.devs.push_back(d);
        } else {
            throw Error(where + ": cannot read '" + raw + "'");
        }
    }
    if (t.kind.empty() || t.style.empty() || t.name_pattern.empty() || t.drives.empty() || t.devs.empty())
        throw Error(path + ": needs kind, style, name, drives and at least one dev line");
    return t;
}

std::string Topology::cell_name(int drive) const {
    std::string s = name_pattern;
    auto p = s.find("{D}");
    if (p != std::string::npos) s.replace(p, 3, std::to_string(drive));
    return s;
}

Netlist Topology::expand(int drive) const {
    // Any drive of a topology whose finger counts scale with D (the listed drives are the released
    // ones); a topology of fixed finger counts (the tie) offers only its listed drives.
    bool scales = false;
    for (auto& d : devs) scales |= d.nf.find('D') != std::string::npos;
    // limit: spec/releases.tsv gen.max_drive
    const int max_drive = 32;  // the placer's search is sized for rows of up to about 2 x 32 fingers
    if (std::find(drives.begin(), drives.end(), drive) == drives.end()) {
        std::string offered;
        for (int d : drives) offered += (offered.empty() ? "" : ",") + std::to_string(d);
        if (!scales)
            throw Error("drive " + std::to_string(drive) + " is not offered for " + style + " " + kind + " (offered: " +
                        offered + "; its finger counts do not scale with the drive)");
        if (drive > max_drive)  // GATE: gen_max_drive
            throw Error("drive " + std::to_string(drive) + " is above the largest the generator places (" +
                        std::to_string(max_drive) + ")");
    }
    Netlist nl;
    nl.cell = cell_name(drive);
    nl.kind = kind;
    nl.style = style;
    nl.drive = drive;
    nl.pins = pins;
    nl.functions = functions;
    for (auto& d : devs) {
        Device dev;
        dev.name = d.name;
        dev.type = d.type == "nfet" ? DevType::nfet : DevType::pfet;
        dev.drain = d.d;
        dev.gate = d.g;
        dev.source = d.s;
        auto it = params.find(d.w);
        dev.w = it != params.end() ? it->second : to_double(d.w, path + ":" + std::to_string(d.line));
        dev.nf = eval_fingers(d.nf, drive);
        dev.half = d.half;
        dev.role = d.role;
        nl.devices.push_back(dev);
    }
    return nl;
}

std::vector<Topology> load_release(const std::string& celldir) {
    std::string list = celldir + "/release1.list";
    std::ifstream in(list);
    if (!in) throw Error("cannot read " + list);
    std::vector<Topology> out;
    std::string line;
    while (std::getline(in, line)) {
        auto f = split_ws(strip_comment(line));
        if (f.empty()) continue;
        out.push_back(Topology::parse(celldir + "/" + f[0]));
    }
    return out;
}

int pattern_drive(const std::string& pattern, const std::string& name) {
    auto p = pattern.find("{D}");
    if (p == std::string::npos) return 0;
    std::string pre = pattern.substr(0, p), post = pattern.substr(p + 3);
    if (name.size() <= pre.size() + post.size() || name.compare(0, pre.size(), pre) != 0 ||
        name.compare(name.size() - post.size(), post.size(), post) != 0)
        return 0;
    std::string d = name.substr(pre.size(), name.size() - pre.size() - post.size());
    if (d.size() > 3 || d[0] == '0' || d.find_first_not_of("0123456789") != std::string::npos) return 0;
    return std::stoi(d);
}

std::pair<const Topology*, int> find_cell(const std::vector<Topology>& topos, const std::string& name) {
    for (auto& t : topos) {
        if (t.name_pattern.find("{D}") == std::string::npos) {  // a fixed name (the tie): its listed drive
            if (name == t.name_pattern && !t.drives.empty()) return {&t, t.drives.front()};
        } else if (int d = pattern_drive(t.name_pattern, name)) {
            return {&t, d};
        }
    }
    return {nullptr, 0};
}
}  // namespace mbg
