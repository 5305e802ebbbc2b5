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

bool own_pads(Half& h);  // every pad on its gate's column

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

using FingerInfo = SlotFinger;  // a = source, b = drain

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
        c.finger.push_back(f0.id);  // (not = {id}: a false -Warray-bounds in g++ 12)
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
Slots to_slots(const Chain& c, bool stretch) {
    Slots s;
    s.contact.push_back(c.net[0]);
    for (size_t i = 0; i < c.gate.size(); ++i) {
        if (stretch && i > 0 && c.gate[i] != c.gate[i - 1]) {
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

// strict: no gate of another net in the neighbouring slots of either row (pads on the gate
// columns); otherwise only the facing row's gate in the same slot must match (shared poly) and
// assign_pads decides whether the pads fit.
bool gate_ok(const Row& mine, const Row& other, const Slots& s, int start, bool strict) {
    for (size_t j = 0; j < s.gate.size(); ++j) {
        const std::string& g = s.gate[j];
        if (g.empty()) continue;
        int pos = start + (int)j;
        if (!strict) {
            std::string o = at(other.gate, pos);
            if (!o.empty() && o != g) return false;
            continue;
        }
        for (int d = -1; d <= 1; ++d) {
            std::string o = at(other.gate, pos + d), m = at(mine.gate, pos + d);
            if (!o.empty() && o != g) return false;
            if (d != 0 && !m.empty() && m != g) return false;
        }
    }
    return true;
}

// start < 0: the chain goes at -start - 1, after a stretch from the row's last contact (same net)
void put(Builder& b, const Slots& s, int start) {
    bool stretch = start < 0;
    if (stretch) start = -start - 1;
    b.ensure(start + (int)s.contact.size() - 1);
    int isl = stretch ? b.row.island[start - 1] : (!b.row.contact[start].empty()) ? b.row.island[start] : b.island++;
    if (stretch) b.row.link[start - 1] = 1;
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
// (shared diffusion), else (dense) a stretch after the shared net, otherwise leave one empty
// contact slot (difftap.3).
int place_chain(Builder& b, const Row& other, const Slots& s, int lo, bool strict) {
    int end = b.row.used();
    if (end > 0 && end - 1 >= lo && b.row.contact[end - 1] == s.contact[0] && gate_ok(b.row, other, s, end - 1, strict))
        return end - 1;
    // one stretch keeps the shared diffusion where abutting clashes with the facing row
    if (!strict && end > 0 && end >= lo && b.row.contact[end - 1] == s.contact[0] && gate_ok(b.row, other, s, end, strict))
        return -end - 1;
    for (int start = end == 0 ? lo : std::max(lo, end + 1); start < 1000; ++start)
        if (gate_ok(b.row, other, s, start, strict)) return start;
    throw Error("placer: cannot align gates");
}

struct HalfResult {
    std::vector<Half> all;  // different placements of the least width, the first found first
    int width = 1 << 30;
};

int width_of(const Half& h) { return std::max(h.n.used(), h.p.used()); }

// Places the nfet and pfet chains of one half; tries chain orders and orientations of the
// second row and which row goes first, keeps the narrowest.
// dense: also without stretches, pads chosen by assign_pads; else pads on the gate columns.
HalfResult place_half(const std::vector<Chain>& nch, const std::vector<Chain>& pch, bool dense) {
    HalfResult best;
    for (int strict = 1; strict >= (dense ? 0 : 1); --strict)
    for (int first_is_n = 0; first_is_n < 2; ++first_is_n) {
        const auto& A = first_is_n ? nch : pch;
        const auto& B = first_is_n ? pch : nch;
        // orders of the first row's chains too (a bounded number), with a small lead-in shift
        std::vector<int> aorder(A.size());
        for (size_t i = 0; i < aorder.size(); ++i) aorder[i] = (int)i;
        int aperms = 0;
        int noriA = A.size() <= 2 ? 1 << A.size() : 1;  // and, when few, their orientations
        do
        for (int oriA = 0; oriA < noriA; ++oriA)
        for (int shiftA = 0; shiftA < 3; ++shiftA) {
            Builder ba;
            Row empty;
            int lo = shiftA;
            for (size_t i = 0; i < aorder.size(); ++i) {
                Chain c = A[aorder[i]];
                if (oriA >> i & 1) c.reverse();
                Slots s = to_slots(c, strict);
                put(ba, s, place_chain(ba, empty, s, lo, strict));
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
                        Slots s = to_slots(c, strict);
                        put(bb, s, place_chain(bb, ba.row, s, 0, strict));
                    }
                    Half h;
                    (first_is_n ? h.n : h.p) = ba.row;
                    (first_is_n ? h.p : h.n) = bb.row;
                    int w = width_of(h);
                    if (w > best.width || !(dense ? assign_pads(h) : own_pads(h))) continue;
                    if (w < best.width) best.width = w, best.all.clear();
                    bool seen = false;  // keep a few different halves of the least width
                    for (auto& o : best.all)
                        seen |= o.n.contact == h.n.contact && o.p.contact == h.p.contact && o.n.gate == h.n.gate && o.p.gate == h.p.gate;
                    if (!seen && best.all.size() < 4) best.all.push_back(h);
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

// Moves a half d contact slots to the right (empty slots on the left) and assigns its pads again.
bool shift_half(Half& h, int d) {
    for (Row* r : {&h.n, &h.p}) {
        if (r->contact.empty()) continue;
        r->contact.insert(r->contact.begin(), d, "");
        r->island.insert(r->island.begin(), d, -1);
        r->gate.insert(r->gate.begin(), d, "");
        r->finger.insert(r->finger.begin(), d, -1);
        r->link.insert(r->link.begin(), d, 0);
    }
    return assign_pads(h);
}

bool own_pads(Half& h) {
    h.pad.assign(std::max(h.n.gate.size(), h.p.gate.size()), -1);
    for (size_t j = 0; j < h.pad.size(); ++j)
        if (!at(h.n.gate, j).empty() || !at(h.p.gate, j).empty()) h.pad[j] = 2 * (int)j + 3;
    return true;
}

bool pad_rule(int c, int a, int b, bool gate, bool gate1, bool same1, bool same2) {
    if ((c == 3) != !gate) return false;
    if (c == 4) return gate1 && same1;  // joined: the bar lies between two gates of one net
    if (c == 3) return true;
    if (c == 0 && gate1 && !same1) return false;  // a pad on the left needs the slot before free or alike
    if (a <= 2 && !same1 && c - a < 1) return false;  // different nets: pads 3 columns apart
    if (a <= 2 && c < a) return false;               // same net: 2 apart (licon.2)
    if (b <= 2 && !same2 && c - b < -1) return false;
    return true;
}

bool assign_pads(Half& h, const std::vector<char>* nopad) {
    const int G = (int)std::max(h.n.gate.size(), h.p.gate.size());
    auto need = [&](int j) { return !(nopad && j < (int)nopad->size() && (*nopad)[j]); };
    auto net = [&](int j) { return at(h.n.gate, j).empty() ? at(h.p.gate, j) : at(h.n.gate, j); };
    // contact slot k must pass the gate-contact row when its n and p contacts carry one signal net
    auto want = [&](int k) {
        std::string a = at(h.n.contact, k);
        return !a.empty() && a == at(h.p.contact, k) && !is_supply(a);
    };
    // Dynamic programme over the gate slots. Choice c of slot j puts its pad on column 2j+2+c
    // (3 = no gate or no pad needed, 4 = joined by a bar to the gate before); the state is the
    // choice of the two slots before. Costs: 1 per pad beside its gate, 1 per same-net neighbours
    // whose pads no longer touch, 5 per wanted contact column that a pad shuts (a pad shuts its own
    // column and, on a gate column, both neighbours). A joined gate is chosen only where it is
    // cheaper (it opens a wanted column): a pad per gate keeps the poly short.
    const int INF = 1 << 29, NC = 5, NS = NC * NC;
    std::vector<std::vector<int>> cost(G + 1, std::vector<int>(NS, INF)), from(G + 1, std::vector<int>(NS, -1));
    cost[0][3 * NC + 3] = 0;
    for (int j = 0; j < G; ++j) {
        const std::string nj = net(j);
        const bool gate = !nj.empty() && need(j);
        for (int st = 0; st < NS; ++st) {
            if (cost[j][st] >= INF) continue;
            int a = st / NC, b = st % NC;  // choices of slots j-1 and j-2
            for (int c = 0; c < NC; ++c) {
                if (!pad_rule(c, a, b, gate, !net(j - 1).empty(), net(j - 1) == nj, net(j - 2) == nj)) continue;
                if (c == 4 && (!h.join || !need(j - 1))) continue;  // joined only to a gate of this half's pad row
                if (c == 2 && !net(j + 1).empty() && net(j + 1) != nj) continue;
                int add = 0;
                if (c <= 2) {
                    add += c != 1;
                    if (a <= 2 && net(j - 1) == nj && 2 + c - a > 3) add += 1;
                }
                bool shut = (a == 1 || a == 2) || c == 0 || c == 1;  // contact slot j
                if (want(j) && shut) add += 5;
                int ns = c * NC + a;
                if (cost[j][st] + add < cost[j + 1][ns]) cost[j + 1][ns] = cost[j][st] + add, from[j + 1][ns] = st;
            }
        }
    }
    int best = -1, bc = INF;
    for (int st = 0; st < NS; ++st) {
        if (cost[G][st] >= INF) continue;
        int a = st / NC, c = cost[G][st] + ((want(G) && (a == 1 || a == 2)) ? 5 : 0);
        if (c < bc) bc = c, best = st;
    }
    if (best < 0) return false;
    h.pad.assign(G, kNoPad);
    for (int j = G, st = best; j > 0; st = from[j][st], --j) {
        int c = st / NC;
        if (c <= 2) h.pad[j - 1] = 2 * (j - 1) + 2 + c;
        if (c == 4) h.pad[j - 1] = kJoined;
    }
    return true;
}

void pad_placement(Placement& pl, int sites) {
    pl.sites = sites;
    for (auto& h : pl.half) {
        pad_row(h.n, sites - 1);
        pad_row(h.p, sites - 1);
        h.pad.resize(std::max(sites - 2, 0), -1);
    }
}

namespace {
Placement finish_placement(Placement best, const Netlist& nl, bool dense, double nmax, double pmax);
}

std::vector<Placement> place_candidates(const Netlist& nl, const Tech& tech, bool dense, int max_out) {
    const double nmax = tech.tmpl.get("nfet_wmax"), pmax = tech.tmpl.get("pfet_wmax");
    const double wmin = tech.rules.get("difftap.2");
    Placement pl;
    std::vector<int> anyd;
    for (size_t d = 0; d < nl.devices.size(); ++d) {
        const auto& dev = nl.devices[d];
        double mx = dev.type == DevType::nfet ? nmax : pmax;
        if (dev.w > mx + 1e-9 || dev.w < wmin - 1e-9)  // GATE: gen_finger_width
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
    struct Cand {
        int sites, cross, mask;
        Placement pl;
    };
    std::vector<Cand> cands, extra;  // extra: with a half of the column search
    std::map<std::string, std::vector<Half>> searched;
    int extra_sites = 1 << 20;  // the narrowest of extra
    // each group goes to the bottom half, the top half or (dense, every device of at least two
    // fingers) is split between them: mixed-radix choices, at most 3^6 of them
    std::vector<int> radix(groups.size(), 2);
    for (size_t g = 0; g < groups.size() && dense && groups.size() <= 6; ++g) {
        bool can = true;
        for (size_t i = 0; i < anyd.size(); ++i)
            if (gid[i] == groups[g] && nl.devices[anyd[i]].nf < 2) can = false;
        if (can) radix[g] = 3;
    }
    int combos = 1;
    for (int r : radix) combos *= r;
    for (int mask = 0; mask < combos; ++mask) {
        std::vector<FingerInfo> rows[2][2];  // [half][0=n,1=p]
        std::map<int, int> dev_half;  // 0 bottom, 1 top, 2 split
        std::vector<int> choice(groups.size());
        for (size_t g = 0, m = mask; g < groups.size(); ++g) choice[g] = m % radix[g], m /= radix[g];
        for (size_t i = 0; i < anyd.size(); ++i) {
            size_t g = std::find(groups.begin(), groups.end(), gid[i]) - groups.begin();
            dev_half[anyd[i]] = choice[g];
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
            else if (dev.half == "any" && dev_half[d] < 2)
                h = dev_half[d];
            else
                h = seen[d]++ < (dev.nf + 1) / 2 ? 0 : 1;
            rows[h][dev.type == DevType::pfet].push_back({dev.gate, dev.source, dev.drain, (int)f, d});
        }
        // the chain placer's halves, and the column search's where it finds them as narrow or narrower
        HalfResult r[2];
        std::vector<Half> found[2];
        for (int h = 0; h < 2; ++h) {
            r[h] = place_half(build_chains(rows[h][0]), build_chains(rows[h][1]), dense);
            if (!dense) continue;
            std::string key;  // the half's fingers: masks that give a half the same fingers share its search
            for (int t = 0; t < 2; ++t) {
                for (auto& f : rows[h][t]) key += std::to_string(f.id) + ",";
                key += "|";
            }
            auto it = searched.find(key);
            if (it == searched.end()) it = searched.emplace(key, search_half(rows[h][0], rows[h][1], r[h].width, 16)).first;
            found[h] = it->second;
        }
        auto add = [&](const Half& bot, const Half& top, bool from_search) {
            Placement cand = pl;
            cand.half[0] = bot, cand.half[1] = top;
            // nets that must cross the middle rail cost routing; fewer is better at equal width. The
            // column search's placements count a net bridged by a pfet gate of it in the same slot of
            // both halves (one poly line) as not crossing.
            int cross = 0;
            for (auto& net : nets) {
                bool in[2] = {false, false}, bridge = false;
                for (int h = 0; h < 2; ++h)
                    for (auto* r : {&cand.half[h].n, &cand.half[h].p}) {
                        for (auto& c : r->contact) in[h] |= c == net;
                        for (auto& g : r->gate) in[h] |= g == net;
                    }
                for (size_t j = 0; j < bot.p.gate.size() && from_search; ++j)
                    bridge |= bot.p.gate[j] == net && at(top.p.gate, (int)j) == net;
                cross += in[0] && in[1] && !bridge;
            }
            cand.sites = std::max(width_of(bot), width_of(top)) + 1;
            cand.searched = from_search;
            if (from_search) {  // extra keeps what lies within a site of its narrowest (a bound on its size)
                if (cand.sites > extra_sites + 1) return;
                extra_sites = std::min(extra_sites, cand.sites);
            }
            (from_search ? extra : cands).push_back({cand.sites, cross, mask, cand});
        };
        // a search half narrower than the other goes at every offset within the other's width
        auto add_shifted = [&](const Half& bot, const Half& top) {
            const int wb = width_of(bot), wt = width_of(top);
            if (std::max(wb, wt) + 1 > extra_sites + 1) return;
            for (int d = 0; d <= std::abs(wb - wt); ++d) {
                Half b = bot, t = top;
                Half& narrow = wb < wt ? b : t;
                if (d > 0 && !(narrow.join && shift_half(narrow, d))) continue;
                add(b, t, true);
            }
        };
        for (auto& bot : r[0].all)
            for (auto& top : r[1].all) add(bot, top, false);
        // with at least one half from the column search
        for (int fb = 0; fb < 2; ++fb)
            for (int ft = 0; ft < 2; ++ft) {
                if (!fb && !ft) continue;
                for (auto& bot : fb ? found[0] : r[0].all)
                    for (auto& top : ft ? found[1] : r[1].all) add_shifted(bot, top);
            }
    }
    // narrowest first, then fewest nets across the middle; the router takes them in this order
    // (the chain placer's first, then the column search's: at equal width the router takes the
    // chain placer's first, as it did before the column search)
    auto order = [](const Cand& a, const Cand& b) { return a.sites != b.sites ? a.sites < b.sites : a.cross < b.cross; };
    std::stable_sort(cands.begin(), cands.end(), order);
    std::stable_sort(extra.begin(), extra.end(), order);
    if ((int)cands.size() > max_out) cands.resize(max_out);
    if ((int)extra.size() > max_out) extra.resize(max_out);
    cands.insert(cands.end(), extra.begin(), extra.end());
    std::stable_sort(cands.begin(), cands.end(), [](const Cand& a, const Cand& b) { return a.sites < b.sites; });
    std::vector<Placement> out;
    for (auto& c : cands) out.push_back(finish_placement(c.pl, nl, dense, nmax, pmax));
    return out;
}

Placement place(const Netlist& nl, const Tech& tech, bool dense) { return place_candidates(nl, tech, dense, 1)[0]; }

namespace {
Placement finish_placement(Placement best, const Netlist& nl, bool dense, double nmax, double pmax) {
    pad_placement(best, std::max(best.sites, 3));
    // Dense: a gate slot whose pfet gates in both halves carry one net is one poly line through
    // the middle rail (layout draws the bridge where the top half has no pad): no pad on top.
    std::vector<char> bridged(best.half[1].pad.size(), 0);
    for (size_t j = 0; j < bridged.size(); ++j)
        bridged[j] = !at(best.half[0].p.gate, j).empty() && best.half[0].p.gate[j] == at(best.half[1].p.gate, j);
    if (dense && !assign_pads(best.half[1], &bridged)) throw Error(nl.cell + ": placer: pads lost their place");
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
}  // namespace
}  // namespace mbg
