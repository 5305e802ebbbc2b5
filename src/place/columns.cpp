// Column search for one half: both device rows are built together, one gate slot at a time, in a
// breadth-first search over columns, so that the first complete state found is a placement of the
// least width. Unlike the chain placer it chooses the diffusion chains together with their
// alignment: an error device whose gate is a rail may face a stretch of the other row, and a
// stage's chain may end where the next stage's begins. The pads' hard rules of assign_pads are
// carried along as the set of its reachable states, so every result gets its pads.
#include <algorithm>
#include <array>
#include <cstdint>
#include <map>
#include <unordered_set>

#include "place/placer.h"

namespace mbg {

namespace {

constexpr int kMaxClasses = 11;   // distinct devices per row of one half
constexpr int kLayerStates = 500;  // states kept per column (fewest fingers left first): a count, not a time

// One device's fingers in one row: they are interchangeable.
struct Class {
    int gate, a, b;           // net ids (0 = none)
    std::vector<int> fingers;  // finger ids, handed out in order
};

// Row action of one gate slot.
enum : uint8_t { kIdle, kFinger, kStretch, kClose };
struct RowAct {
    uint8_t kind = kIdle, cls = 0, from = 0, to = 0;
};

// Row state at a contact boundary: free (contact empty, a new island may start here), shut (contact
// empty, the one before was not: difftap.3 needs one more empty slot) or open (contact holds `end`).
enum : uint8_t { kFree, kShut, kOpen };

using Key = std::array<uint64_t, 4>;  // a state without its parent, packed
static_assert(2 * kMaxClasses + 10 <= 32, "a state's key holds 32 bytes");
struct KeyHash {
    size_t operator()(const Key& k) const {
        uint64_t h = 1469598103934665603ull;
        for (uint64_t v : k) h = (h ^ v) * 1099511628211ull, h ^= h >> 29;
        return (size_t)h;
    }
};

struct State {
    uint8_t cnt[2][kMaxClasses] = {};
    uint8_t kind[2] = {kFree, kFree}, end[2] = {0, 0};
    uint8_t g1 = 0, g2 = 0;  // gate nets of the two slots before
    uint32_t pads = 1u << (3 * 5 + 3);  // reachable (choice of slot k-1, choice of slot k-2) pairs
    int parent = -1;
    RowAct act[2];
    int left(int r, int nc) const {
        int s = 0;
        for (int c = 0; c < nc; ++c) s += cnt[r][c];
        return s;
    }
    Key key() const {
        Key k{};
        uint8_t* b = (uint8_t*)k.data();
        std::copy(&cnt[0][0], &cnt[0][0] + 2 * kMaxClasses, b);
        b += 2 * kMaxClasses;
        *b++ = kind[0], *b++ = kind[1], *b++ = end[0], *b++ = end[1], *b++ = g1, *b++ = g2;
        for (int i = 0; i < 4; ++i) *b++ = (uint8_t)(pads >> 8 * i);
        return k;
    }
};

// assign_pads' hard rules (pad_rule), one slot further: bit a*5+b of mask = choices of slots k-1, k-2
// reachable; c = choice of slot k.
uint32_t pad_step(uint32_t mask, int g2, int g1, int g) {
    uint32_t out = 0;
    for (int a = 0; a < 5; ++a)
        for (int b = 0; b < 5; ++b) {
            if (!(mask >> (a * 5 + b) & 1)) continue;
            if (a == 2 && g && g != g1) continue;  // slot k-1's pad on the right needs slot k free or alike
            for (int c = 0; c < 5; ++c)
                if (pad_rule(c, a, b, g != 0, g1 != 0, g == g1, g == g2)) out |= 1u << (c * 5 + a);
        }
    return out;
}

struct Option {
    RowAct act;
    uint8_t kind, end;
    int gate;
};

std::vector<Option> row_options(const State& s, int r, const std::vector<Class>& cls) {
    std::vector<Option> out;
    const int nc = (int)cls.size();
    const bool more = s.left(r, nc) > 0;
    auto finger = [&](int c, int from, int to) {
        Option o;
        o.act = {kFinger, (uint8_t)c, (uint8_t)from, (uint8_t)to};
        o.kind = kOpen, o.end = (uint8_t)to, o.gate = cls[c].gate;
        out.push_back(o);
    };
    if (s.kind[r] == kOpen) {
        const int e = s.end[r];
        for (int c = 0; c < nc; ++c) {
            if (!s.cnt[r][c]) continue;
            if (cls[c].a == e) finger(c, e, cls[c].b);
            else if (cls[c].b == e) finger(c, e, cls[c].a);
        }
        if (more) out.push_back({{kStretch, 0, (uint8_t)e, (uint8_t)e}, kOpen, (uint8_t)e, 0});
        out.push_back({{kClose, 0, 0, 0}, kShut, 0, 0});
    } else {
        if (s.kind[r] == kFree)
            for (int c = 0; c < nc; ++c) {
                if (!s.cnt[r][c]) continue;
                finger(c, cls[c].a, cls[c].b);
                if (cls[c].a != cls[c].b) finger(c, cls[c].b, cls[c].a);
            }
        out.push_back({{kIdle, 0, 0, 0}, kFree, 0, 0});
    }
    return out;
}
// Island ids of a row from its contacts and links, left to right.
void number_islands(Row& row) {
    row.island.assign(row.contact.size(), -1);
    int isl = -1;
    for (size_t c = 0; c < row.contact.size(); ++c) {
        if (row.contact[c].empty()) continue;
        if (c == 0 || !row.link[c - 1] || row.contact[c - 1].empty()) ++isl;
        row.island[c] = isl;
    }
}

Half mirrored(const Half& h) {
    Half m = h;
    const int used = std::max(h.n.used(), h.p.used());
    for (Row* r : {&m.n, &m.p}) {
        r->contact.resize(used), r->gate.resize(std::max(used - 1, 0)), r->finger.resize(std::max(used - 1, 0), -1);
        r->link.resize(std::max(used - 1, 0), 0);
        std::reverse(r->contact.begin(), r->contact.end());
        std::reverse(r->gate.begin(), r->gate.end());
        std::reverse(r->finger.begin(), r->finger.end());
        std::reverse(r->link.begin(), r->link.end());
        number_islands(*r);
    }
    return m;
}
}  // namespace

std::vector<Half> search_half(const std::vector<SlotFinger>& nf, const std::vector<SlotFinger>& pf, int max_width,
                              int max_out) {
    // nets and classes
    std::map<std::string, int> id;
    std::vector<std::string> name = {""};
    auto net = [&](const std::string& s) {
        auto it = id.find(s);
        if (it != id.end()) return it->second;
        id[s] = (int)name.size();
        name.push_back(s);
        return (int)name.size() - 1;
    };
    std::vector<Class> cls[2];
    State start;
    for (int r = 0; r < 2; ++r) {
        std::map<int, int> of_device;
        for (auto& f : r == 0 ? nf : pf) {
            auto it = of_device.find(f.device);
            if (it == of_device.end()) {
                if ((int)cls[r].size() == kMaxClasses) return {};
                it = of_device.emplace(f.device, (int)cls[r].size()).first;
                cls[r].push_back({net(f.gate), net(f.a), net(f.b), {}});
            }
            cls[r][it->second].fingers.push_back(f.id);
            ++start.cnt[r][it->second];
        }
    }
    if (name.size() > 250) return {};
    const int nc[2] = {(int)cls[0].size(), (int)cls[1].size()};
    const int total = std::max(start.left(0, nc[0]), start.left(1, nc[1]));

    std::vector<std::vector<State>> layers = {{start}};
    std::unordered_set<Key, KeyHash> seen = {start.key()};
    std::vector<std::pair<int, int>> done;  // (layer, index) of complete states
    for (int k = 0; k < max_width && done.empty(); ++k) {
        std::vector<State> next;
        for (int i = 0; i < (int)layers[k].size(); ++i) {
            const State& s = layers[k][i];
            auto on = row_options(s, 0, cls[0]), op = row_options(s, 1, cls[1]);
            for (auto& a : on)
                for (auto& b : op) {
                    if (a.gate && b.gate && a.gate != b.gate) continue;  // one poly line per column
                    const int g = a.gate ? a.gate : b.gate;
                    State t = s;
                    t.pads = pad_step(s.pads, s.g2, s.g1, g);
                    if (!t.pads) continue;
                    t.g2 = s.g1, t.g1 = (uint8_t)g;
                    const Option* o[2] = {&a, &b};
                    for (int r = 0; r < 2; ++r) {
                        t.kind[r] = o[r]->kind, t.end[r] = o[r]->end, t.act[r] = o[r]->act;
                        if (o[r]->act.kind == kFinger) --t.cnt[r][o[r]->act.cls];
                    }
                    t.parent = i;
                    if (!seen.insert(t.key()).second) continue;
                    next.push_back(t);
                }
        }
        // keep the states with the fewest fingers left (a count limit)
        auto rest = [&](const State& s) { return std::max(s.left(0, nc[0]), s.left(1, nc[1])); };
        if ((int)next.size() > kLayerStates) {
            std::stable_sort(next.begin(), next.end(), [&](const State& x, const State& y) { return rest(x) < rest(y); });
            next.resize(kLayerStates);
        }
        for (int i = 0; i < (int)next.size(); ++i)
            if (rest(next[i]) == 0) done.push_back({k + 1, i});
        // no state can finish within max_width
        bool hope = false;
        for (auto& s : next) hope |= k + 1 + rest(s) <= max_width;
        layers.push_back(std::move(next));
        if (!hope || total == 0) break;
    }
    std::vector<Half> out;
    for (auto [k, i] : done) {
        if ((int)out.size() == max_out) break;
        // walk back to the first column
        std::vector<const State*> path(k + 1);
        for (int l = k, j = i; l >= 0; j = layers[l][j].parent, --l) path[l] = &layers[l][j];
        Half h;
        h.join = true;
        size_t next_finger[2][kMaxClasses] = {};
        for (int r = 0; r < 2; ++r) {
            Row& row = r == 0 ? h.n : h.p;
            row.contact.assign(k + 1, "");
            row.gate.assign(k, "");
            row.finger.assign(k, -1);
            row.link.assign(k, 0);
            for (int l = 1; l <= k; ++l) {
                const RowAct& a = path[l]->act[r];
                const int slot = l - 1;
                if (a.kind == kFinger) {
                    row.contact[slot] = name[a.from];
                    row.contact[slot + 1] = name[a.to];
                    row.gate[slot] = name[cls[r][a.cls].gate];
                    row.finger[slot] = cls[r][a.cls].fingers[next_finger[r][a.cls]++];
                    row.link[slot] = 1;
                } else if (a.kind == kStretch) {
                    row.contact[slot + 1] = name[a.to];
                    row.link[slot] = 1;
                }
            }
            number_islands(row);  // contacts joined by diffusion across their gate slot
            const int used = row.used();
            row.contact.resize(used), row.island.resize(used);
            row.gate.resize(std::max(used - 1, 0)), row.finger.resize(std::max(used - 1, 0));
            row.link.resize(std::max(used - 1, 0));
        }
        if (!assign_pads(h)) continue;  // (cannot happen: the pad rules were carried along)
        out.push_back(h);
    }
    // and each mirrored left to right (the pad rules are symmetric): the other half then meets it
    // in other columns, which gives the router other paths across the middle
    const size_t found = out.size();
    for (size_t i = 0; i < found; ++i) {
        Half m = mirrored(out[i]);
        if (assign_pads(m)) out.push_back(m);
    }
    return out;
}
}  // namespace mbg
