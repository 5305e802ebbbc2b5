#include "place/placer.h"

#include <algorithm>
#include <cmath>
#include <functional>
#include <map>

#include "rules/rules.h"
#include "util/error.h"
#include "util/text.h"

namespace mbg {

int Row::used() const {
    for (int k = (int)contact.size() - 1; k >= 0; --k)
        if (!contact[k].empty()) return k + 1;
    return 0;
}

namespace {

// A chain: nets and gates alternate, net[0] gate[0] net[1] gate[1] ... net[n].
struct Chain {
    std::vector<std::string> net;
    std::vector<std::string> gate;
    std::vector<int> finger;
    void reverse() {
        std::reverse(net.begin(), net.end());
        std::reverse(gate.begin(), gate.end());
        std::reverse(finger.begin(), finger.end());
    }
};

struct FingerInfo {
    std::string gate, a, b;  // a = source, b = drain
    int id;
    int device;
};

// Greedy chaining: extend the right end with a finger that shares its net, preferring the
// same gate net (no stretch needed), then the same device.
std::vector<Chain> build_chains(std::vector<FingerInfo> fs) {
    std::vector<Chain> chains;
    std::vector<char> used(fs.size(), 0);
    size_t left = fs.size();
    while (left) {
        int first = -1;
        // start from a finger touching a supply net so that chains begin at a rail contact
        for (size_t i = 0; i < fs.size() && first < 0; ++i)
            if (!used[i] && (is_supply(fs[i].a) || is_supply(fs[i].b))) first = (int)i;
        for (size_t i = 0; i < fs.size() && first < 0; ++i)
            if (!used[i]) first = (int)i;
        Chain c;
        auto& f0 = fs[first];
        bool flip = !is_supply(f0.a) && is_supply(f0.b);
        c.net = {flip ? f0.b : f0.a, flip ? f0.a : f0.b};
        c.gate = {f0.gate};
        c.finger = {f0.id};
        used[first] = 1;
        --left;
        while (left) {
            const std::string end = c.net.back();
            int best = -1, score = -1;
            for (size_t i = 0; i < fs.size(); ++i) {
                if (used[i] || (fs[i].a != end && fs[i].b != end)) continue;
                int s = 1 + (fs[i].gate == c.gate.back() ? 4 : 0) + (fs[i].device == fs[first].device ? 2 : 0);
                if (s > score) score = s, best = (int)i;
            }
            if (best < 0) break;
            auto& f = fs[best];
            c.net.push_back(f.a == end ? f.b : f.a);
            c.gate.push_back(f.gate);
            c.finger.push_back(f.id);
            used[best] = 1;
            --left;
        }
        chains.push_back(c);
    }
    return chains;
}

// Slot form of a chain: contact nets and gate slots with stretches inserted where two
// neighbouring gates differ (their contacts cannot sit one gate pitch apart).
struct Slots {
    std::vector<std::string> contact, gate;
    std::vector<int> finger;
};
Slots to_slots(const Chain& c) {
    Slots s;
    s.contact.push_back(c.net[0]);
    for (size_t i = 0; i < c.gate.size(); ++i) {
        if (i > 0 && c.gate[i] != c.gate[i - 1]) {
            s.gate.push_back("");
            s.finger.push_back(-1);
            s.contact.push_back(c.net[i]);
        }
        s.gate.push_back(c.gate[i]);
        s.finger.push_back(c.finger[i]);
        s.contact.push_back(c.net[i + 1]);
    }
    return s;
}

// Places chains on a row in order; each starts at the first contact slot >= its minimum where
// the gate row stays legal against `other` (the facing row of the same half).
struct Builder {
    Row row;
    int island = 0;
    void ensure(int k) {
        if ((int)row.contact.size() < k + 1) {
            row.contact.resize(k + 1);
            row.island.resize(k + 1, -1);
            row.gate.resize(k);
            row.finger.resize(k, -1);
            row.link.resize(k, 0);
        }
    }
};

std::string at(const std::vector<std::string>& v, int i) { return i >= 0 && i < (int)v.size() ? v[i] : ""; }

bool gate_ok(const Row& mine, const Row& other, const Slots& s, int start) {
    for (size_t j = 0; j < s.gate.size(); ++j) {
        const std::string& g = s.gate[j];
        if (g.empty()) continue;
        int pos = start + (int)j;
        for (int d = -1; d <= 1; ++d) {
            std::string o = at(other.gate, pos + d), m = at(mine.gate, pos + d);
            if (!o.empty() && o != g) return false;
            if (d != 0 && !m.empty() && m != g) return false;
        }
    }
    return true;
}

void put(Builder& b, const Slots& s, int start) {
    b.ensure(start + (int)s.contact.size() - 1);
    int isl = (!b.row.contact[start].empty()) ? b.row.island[start] : b.island++;
    for (size_t k = 0; k < s.contact.size(); ++k) {
        b.row.contact[start + k] = s.contact[k];
        b.row.island[start + k] = isl;
    }
    for (size_t j = 0; j < s.gate.size(); ++j) {
        b.row.gate[start + j] = s.gate[j];
        b.row.finger[start + j] = s.finger[j];
        b.row.link[start + j] = 1;
    }
}

// First legal start for chain s after the row's current end: abut when the end nets match
// (shared diffusion), otherwise leave one empty contact slot (difftap.3).
int place_chain(Builder& b, const Row& other, const Slots& s, int lo) {
    int end = b.row.used();
    if (end > 0 && end - 1 >= lo && b.row.contact[end - 1] == s.contact[0] && gate_ok(b.row, other, s, end - 1))
        return end - 1;
    for (int start = end == 0 ? lo : std::max(lo, end + 1); start < 1000; ++start)
        if (gate_ok(b.row, other, s, start)) return start;
    throw Error("placer: cannot align gates");
}

struct HalfResult {
    Half h;
    int width = 1 << 30;
};

int width_of(const Half& h) { return std::max(h.n.used(), h.p.used()); }

// Places the nfet and pfet chains of one half; tries chain orders and orientations of the
// second row and which row goes first, keeps the narrowest.
HalfResult place_half(const std::vector<Chain>& nch, const std::vector<Chain>& pch) {
    HalfResult best;
    for (int first_is_n = 0; first_is_n < 2; ++first_is_n) {
        const auto& A = first_is_n ? nch : pch;
        const auto& B = first_is_n ? pch : nch;
        // orders of the first row's chains too (a bounded number), with a small lead-in shift
        std::vector<int> aorder(A.size());
        for (size_t i = 0; i < aorder.size(); ++i) aorder[i] = (int)i;
        int aperms = 0;
        do
        for (int shiftA = 0; shiftA < 3; ++shiftA) {
            Builder ba;
            Row empty;
            int lo = shiftA;
            for (int ai : aorder) {
                Slots s = to_slots(A[ai]);
                put(ba, s, place_chain(ba, empty, s, lo));
            }
            std::vector<int> order(B.size());
            for (size_t i = 0; i < order.size(); ++i) order[i] = (int)i;
            int perms = 0;
            do {
                int nori = B.size() <= 4 ? 1 << B.size() : 1;
                for (int ori = 0; ori < nori; ++ori) {
                    Builder bb;
                    for (size_t i = 0; i < order.size(); ++i) {
                        Chain c = B[order[i]];
                        if (ori >> i & 1) c.reverse();
                        Slots s = to_slots(c);
                        put(bb, s, place_chain(bb, ba.row, s, 0));
                    }
                    Half h;
                    (first_is_n ? h.n : h.p) = ba.row;
                    (first_is_n ? h.p : h.n) = bb.row;
                    int w = width_of(h);
                    if (w < best.width) best.width = w, best.h = h;
                }
            } while (++perms < 24 && std::next_permutation(order.begin(), order.end()));
        }
        while (++aperms < 6 && std::next_permutation(aorder.begin(), aorder.end()));
    }
    return best;
}

void pad_row(Row& r, int k) {
    r.contact.resize(k);
    r.island.resize(k, -1);
    r.gate.resize(std::max(k - 1, 0));
    r.finger.resize(std::max(k - 1, 0), -1);
    r.link.resize(std::max(k - 1, 0), 0);
}
}  // namespace

void pad_placement(Placement& pl, int sites) {
    pl.sites = sites;
    for (auto& h : pl.half) {
        pad_row(h.n, sites - 1);
        pad_row(h.p, sites - 1);
    }
}

Placement place(const Netlist& nl, const Tech& tech) {
    const double nmax = tech.tmpl.get("nfet_wmax"), pmax = tech.tmpl.get("pfet_wmax");
    const double wmin = tech.rules.get("difftap.2");
    Placement pl;
    std::vector<int> anyd;
    for (size_t d = 0; d < nl.devices.size(); ++d) {
        const auto& dev = nl.devices[d];
        double mx = dev.type == DevType::nfet ? nmax : pmax;
        if (dev.w > mx + 1e-9 || dev.w < wmin - 1e-9)
            throw Error(nl.cell + ": device " + dev.name + " finger width " + std::to_string(dev.w) +
                        " outside the template's range");
        // a device row is drawn with one diffusion width, and any device may land in any row of its
        // type: until per-device widths are drawn, one width per type (else layout and CDL differ)
        for (size_t e = 0; e < d; ++e) {
            const auto& o = nl.devices[e];
            if (o.type == dev.type && std::abs(o.w - dev.w) > 1e-9)
                throw Error(nl.cell + ": " + (dev.type == DevType::nfet ? "nfet" : "pfet") + " finger widths differ (" +
                            o.name + " " + fmt(o.w) + ", " + dev.name + " " + fmt(dev.w) +
                            "): the template draws one width per device type");
        }
        for (int i = 0; i < dev.nf; ++i) pl.fingers.push_back({(int)d, i});
        if (dev.half == "any") anyd.push_back((int)d);
    }
    // With few such devices every split is tried. Otherwise devices that share a net used by no
    // other device (a replica and its error device in series) stay in one half, and each such
    // group is one choice for the search below.
    std::vector<int> gid(anyd.size());
    for (size_t i = 0; i < anyd.size(); ++i) gid[i] = (int)i;
    auto uses = [&](int d, const std::string& n) {
        const auto& x = nl.devices[d];
        return x.drain == n || x.source == n || x.gate == n;
    };
    for (size_t i = 0; i < anyd.size() && anyd.size() > 6; ++i)
        for (size_t j = i + 1; j < anyd.size(); ++j)
            for (auto& n : {nl.devices[anyd[i]].drain, nl.devices[anyd[i]].source}) {
                if (is_supply(n) || !uses(anyd[j], n)) continue;
                bool private_net = true;
                for (size_t d = 0; d < nl.devices.size(); ++d)
                    if (d != (size_t)anyd[i] && d != (size_t)anyd[j] && uses((int)d, n)) private_net = false;
                if (private_net) {
                    int from = gid[j], to = gid[i];
                    for (auto& g : gid)
                        if (g == from) g = to;
                }
            }
    std::vector<int> groups;
    for (int g : gid)
        if (std::find(groups.begin(), groups.end(), g) == groups.end()) groups.push_back(g);
    if (groups.size() > 8) throw Error(nl.cell + ": too many device groups with half=any");

    std::vector<std::string> nets;
    for (auto& dev : nl.devices)
        for (auto& n : {dev.drain, dev.gate, dev.source})
            if (!is_supply(n) && std::find(nets.begin(), nets.end(), n) == nets.end()) nets.push_back(n);
    Placement best;
    best.sites = 1 << 30;
    int best_cross = 1 << 30;
    for (int mask = 0; mask < (1 << groups.size()); ++mask) {
        std::vector<FingerInfo> rows[2][2];  // [half][0=n,1=p]
        std::map<int, int> dev_half;
        for (size_t i = 0; i < anyd.size(); ++i) {
            size_t g = std::find(groups.begin(), groups.end(), gid[i]) - groups.begin();
            dev_half[anyd[i]] = mask >> g & 1;
        }
        std::map<int, int> seen;
        for (size_t f = 0; f < pl.fingers.size(); ++f) {
            int d = pl.fingers[f].device;
            const auto& dev = nl.devices[d];
            int h;
            if (dev.half == "bot")
                h = 0;
            else if (dev.half == "top")
                h = 1;
            else if (dev.half == "any")
                h = dev_half[d];
            else
                h = seen[d]++ < (dev.nf + 1) / 2 ? 0 : 1;
            rows[h][dev.type == DevType::pfet].push_back({dev.gate, dev.source, dev.drain, (int)f, d});
        }
        Placement cand = pl;
        int sites = 0;
        for (int h = 0; h < 2; ++h) {
            auto r = place_half(build_chains(rows[h][0]), build_chains(rows[h][1]));
            cand.half[h] = r.h;
            sites = std::max(sites, r.width + 1);
        }
        // nets that must cross the middle rail cost routing; fewer is better at equal width
        int cross = 0;
        for (auto& net : nets) {
            bool in[2] = {false, false};
            for (int h = 0; h < 2; ++h)
                for (auto* r : {&cand.half[h].n, &cand.half[h].p}) {
                    for (auto& c : r->contact) in[h] |= c == net;
                    for (auto& g : r->gate) in[h] |= g == net;
                }
            cross += in[0] && in[1];
        }
        if (sites < best.sites || (sites == best.sites && cross < best_cross)) {
            best = cand;
            best.sites = sites;
            best_cross = cross;
        }
    }
    pad_placement(best, std::max(best.sites, 3));
    for (int h = 0; h < 2; ++h) {
        for (auto* r : {&best.half[h].n, &best.half[h].p}) {
            bool is_n = r == &best.half[h].n;
            r->w = 0;
            for (int f : r->finger)
                if (f >= 0) r->w = std::max(r->w, nl.devices[best.fingers[f].device].w);
            if (r->w == 0) r->w = is_n ? nmax : pmax;
        }
    }
    return best;
}
}  // namespace mbg
