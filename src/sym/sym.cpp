#include "sym/sym.h"

#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

#include "util/error.h"
#include "util/text.h"

namespace mbg {

namespace {
std::string join(const std::vector<std::string>& v) {
    std::string s;
    for (size_t i = 0; i < v.size(); ++i) s += (i ? "," : "") + (v[i].empty() ? std::string("-") : v[i]);
    return v.empty() ? "none" : s;
}
template <class T>
std::string join_num(const std::vector<T>& v) {
    std::string s;
    for (size_t i = 0; i < v.size(); ++i) s += (i ? "," : "") + std::to_string((int)v[i]);
    return v.empty() ? "none" : s;
}
std::vector<std::string> unjoin(const std::string& s) {
    if (s == "none") return {};
    auto v = split_on(s, ',');
    for (auto& x : v)
        if (x == "-") x.clear();
    return v;
}
const char* lname(int l) { return l == kLi ? "li1" : "met1"; }
}  // namespace

std::string write_sym(const SymCell& s, const Grid& g) {
    std::ostringstream o;
    const auto& nl = s.nl;
    o << "# mazebufgen symbolic layout; format in README.md\n";
    o << "sym 1\n";
    o << "cell " << nl.cell << " kind " << nl.kind << " style " << nl.style << " drive " << nl.drive << "\n";
    o << "sites " << s.pl.sites << "\n";
    o << "grid cols " << g.cols << " rows " << g.rows << "\n";
    for (auto& p : nl.pins) o << "pin " << p.name << " " << p.dir << "\n";
    for (auto& f : nl.functions) o << "function " << f << "\n";
    for (auto& d : nl.devices)
        o << "device " << d.name << " " << (d.type == DevType::nfet ? "nfet" : "pfet") << " " << d.drain << " "
          << d.gate << " " << d.source << " " << d.w << " " << d.nf << " " << d.half << " " << d.role << "\n";
    for (int h = 0; h < 2; ++h)
        for (int isp = 0; isp < 2; ++isp) {
            const Row& r = isp ? s.pl.half[h].p : s.pl.half[h].n;
            o << "row " << (h ? "top" : "bot") << " " << (isp ? "p" : "n") << " w " << r.w << " contacts "
              << join(r.contact) << " gates " << join(r.gate) << " fingers " << join_num(r.finger) << " links "
              << join_num(r.link) << " islands " << join_num(r.island) << "\n";
        }
    for (int h = 0; h < 2; ++h) {
        std::vector<int> pad = s.pl.half[h].pad;
        pad.resize(std::max(s.pl.sites - 2, 0), -1);
        o << "pads " << (h ? "top" : "bot") << " " << (pad.empty() ? "none" : join_num(pad)) << "\n";
    }
    for (auto& nr : s.routes.nets)
        for (auto& p : nr.paths) {
            o << "path " << nr.net;
            for (auto& n : p) o << " " << lname(n.l) << ":" << n.c << "," << n.r;
            o << "\n";
        }
    for (auto& b : s.blocks) o << "block " << lname(b.l) << " " << b.c << " " << b.r << "\n";
    for (auto& l : s.labels) o << "label " << l.net << " li1 " << l.c << " " << l.r << "\n";
    o << "end\n";
    return o.str();
}

SymCell read_sym(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error("cannot read " + path);
    SymCell s;
    std::string line;
    int n = 0;
    bool ended = false, header = false;
    while (std::getline(in, line)) {
        ++n;
        std::string where = path + ":" + std::to_string(n);
        if (line.rfind("function ", 0) == 0) {
            s.nl.functions.push_back(line.substr(9));
            continue;
        }
        auto f = split_ws(strip_comment(line));
        if (f.empty()) continue;
        try {
            if (f[0] == "sym") {
                if (f.size() != 2 || f[1] != "1") throw Error("unsupported .sym version");
                header = true;
            } else if (!header) {
                throw Error("not a .sym file (no 'sym 1' header)");
            } else if (f[0] == "cell" && f.size() == 8) {
                s.nl.cell = f[1];
                s.nl.kind = f[3];
                s.nl.style = f[5];
                s.nl.drive = to_int(f[7], "drive");
            } else if (f[0] == "sites" && f.size() == 2) {
                s.pl.sites = to_int(f[1], "sites");
                if (s.pl.sites < 1 || s.pl.sites > 500) throw Error("sites out of range");
            } else if (f[0] == "grid") {
            } else if (f[0] == "pin" && f.size() == 3) {
                s.nl.pins.push_back({f[1], f[2]});
            } else if (f[0] == "device" && f.size() == 10) {
                Device d;
                d.name = f[1];
                if (f[2] != "nfet" && f[2] != "pfet") throw Error("bad device type " + f[2]);
                d.type = f[2] == "nfet" ? DevType::nfet : DevType::pfet;
                d.drain = f[3], d.gate = f[4], d.source = f[5];
                d.w = to_double(f[6], "w");
                d.nf = to_int(f[7], "nf");
                d.half = f[8], d.role = f[9];
                for (int i = 0; i < d.nf; ++i) s.pl.fingers.push_back({(int)s.nl.devices.size(), i});
                s.nl.devices.push_back(d);
            } else if (f[0] == "row" && f.size() == 15) {
                int h = f[1] == "top" ? 1 : f[1] == "bot" ? 0 : -1;
                if (h < 0 || (f[2] != "n" && f[2] != "p")) throw Error("bad row name");
                Row& r = f[2] == "p" ? s.pl.half[h].p : s.pl.half[h].n;
                r.w = to_double(f[4], "w");
                r.contact = unjoin(f[6]);
                r.gate = unjoin(f[8]);
                for (auto& x : unjoin(f[10])) r.finger.push_back(x.empty() ? -1 : to_int(x, "finger"));
                for (auto& x : unjoin(f[12])) r.link.push_back((char)to_int(x, "link"));
                for (auto& x : unjoin(f[14])) r.island.push_back(to_int(x, "island"));
                if (r.gate.size() + 1 != r.contact.size() || r.finger.size() != r.gate.size() ||
                    r.link.size() != r.gate.size() || r.island.size() != r.contact.size() ||
                    (int)r.contact.size() != s.pl.sites - 1)
                    throw Error("row lists do not agree in length with the cell width");
            } else if (f[0] == "pads" && f.size() == 3) {
                int h = f[1] == "top" ? 1 : f[1] == "bot" ? 0 : -1;
                if (h < 0) throw Error("bad pads half");
                auto& pad = s.pl.half[h].pad;
                pad.clear();
                for (auto& x : unjoin(f[2])) pad.push_back(x.empty() ? -1 : to_int(x, "pad"));
                if ((int)pad.size() != std::max(s.pl.sites - 2, 0)) throw Error("pads list does not agree with the cell width");
            } else if (f[0] == "path" && f.size() >= 3) {
                NetRoute* nr = nullptr;
                for (auto& x : s.routes.nets)
                    if (x.net == f[1]) nr = &x;
                if (!nr) {
                    s.routes.nets.push_back({f[1], {}});
                    nr = &s.routes.nets.back();
                }
                std::vector<Node> p;
                for (size_t i = 2; i < f.size(); ++i) {
                    auto colon = f[i].find(':');
                    auto comma = f[i].find(',');
                    if (colon == std::string::npos || comma == std::string::npos) throw Error("bad node " + f[i]);
                    std::string l = f[i].substr(0, colon);
                    if (l != "li1" && l != "met1") throw Error("bad layer " + l);
                    p.push_back({l == "li1" ? kLi : kM1, to_int(f[i].substr(colon + 1, comma - colon - 1), "column"),
                                 to_int(f[i].substr(comma + 1), "row")});
                }
                for (size_t i = 1; i < p.size(); ++i) {
                    int d = std::abs(p[i].c - p[i - 1].c) + std::abs(p[i].r - p[i - 1].r) + std::abs(p[i].l - p[i - 1].l);
                    if (d != 1) throw Error("path nodes " + f[i + 1] + " and " + f[i + 2] + " are not neighbours");
                }
                nr->paths.push_back(p);
            } else if (f[0] == "label" && f.size() == 5) {
                s.labels.push_back({f[1], to_int(f[3], "column"), to_int(f[4], "row")});
            } else if (f[0] == "block" && f.size() == 4) {
                if (f[1] != "li1" && f[1] != "met1") throw Error("bad layer " + f[1]);
                s.blocks.push_back({f[1] == "li1" ? kLi : kM1, to_int(f[2], "column"), to_int(f[3], "row")});
            } else if (f[0] == "end") {
                ended = true;
            } else {
                throw Error("cannot read '" + line + "'");
            }
        } catch (const Error& e) {
            throw Error(where + ": " + e.what());
        }
    }
    if (!header) throw Error(path + ": not a .sym file (no 'sym 1' header)");
    if (!ended) throw Error(path + ": truncated (no 'end' line)");
    if (s.nl.cell.empty() || s.pl.sites == 0 || s.nl.devices.empty())
        throw Error(path + ": missing cell, sites or device records");
    for (int h = 0; h < 2; ++h)
        if (s.pl.half[h].n.contact.empty() || s.pl.half[h].p.contact.empty())
            throw Error(path + ": missing row records");
    return s;
}

std::string trace_sym(const SymCell& s, const Layout& fixed, const Grid& g) {
    // one letter per net: its first letter, upper case; clashes get digits
    std::map<std::string, char> code;
    std::string taken;
    for (auto& n : fixed.nets) {
        char c = (char)std::toupper(n[0]);
        if (taken.find(c) != std::string::npos)
            for (c = '0'; taken.find(c) != std::string::npos; ++c) {
            }
        code[n] = c;
        taken += c;
    }
    std::ostringstream o;
    o << s.nl.cell << ": " << s.pl.sites << " sites, grid " << g.cols - 1 << " x " << g.rows << "\n";
    o << "nets:";
    for (auto& n : fixed.nets) o << " " << code[n] << "=" << n;
    o << "\n(lower case: fixed stripe or pad; upper case: routed; * : via; . : free)\n";
    for (int l = 0; l < 2; ++l) {
        std::vector<std::string> pic(g.rows, std::string(g.cols + 1, ' '));
        for (int r = 0; r < g.rows; ++r)
            for (int c = 1; c < g.cols; ++c) pic[r][c] = '.';
        Lyr ly = l == kLi ? Lyr::li : Lyr::met1;
        int hw = l == kLi ? 17 : 14;
        for (auto& sh : fixed.shapes) {
            if (sh.layer != ly || sh.net < 0 || sh.keepout) continue;
            for (int r = 0; r < g.rows; ++r)
                for (int c = 1; c < g.cols; ++c) {
                    Rect n{g.x(c) - hw, g.y(r) - hw, g.x(c) + hw, g.y(r) + hw};
                    if (n.overlaps(sh.r)) pic[r][c] = (char)std::tolower(code[fixed.nets[sh.net]]);
                }
        }
        for (auto& nr : s.routes.nets)
            for (auto& p : nr.paths)
                for (size_t i = 0; i < p.size(); ++i) {
                    bool via = (i + 1 < p.size() && p[i + 1].l != p[i].l) || (i > 0 && p[i - 1].l != p[i].l);
                    if (p[i].l == l) pic[p[i].r][p[i].c] = via ? '*' : code[nr.net];
                }
        o << "\n" << lname(l) << " (row 15 at top, column 1 at left)\n";
        for (int r = g.rows - 1; r >= 0; --r) {
            char buf[16];
            std::snprintf(buf, sizeof buf, "%2d ", r);
            o << buf << pic[r].substr(1, g.cols - 1) << "\n";
        }
    }
    o << "\npaths\n";
    for (auto& nr : s.routes.nets) {
        for (auto& p : nr.paths) {
            o << "  " << nr.net << ":";
            for (auto& n : p) o << " " << lname(n.l) << "(" << n.c << "," << n.r << ")";
            o << "\n";
        }
    }
    for (auto& l : s.labels) o << "  pin " << l.net << " at li1(" << l.c << "," << l.r << ")\n";
    return o.str();
}
}  // namespace mbg
