#include "route/router.h"

#include <algorithm>
#include <deque>
#include <functional>
#include <map>
#include <queue>
#include <set>
#include <sstream>
#include <iostream>

#include "util/error.h"

namespace mbg {

namespace {

constexpr int kAny = -2;  // a conflict that blocks every net (mcon spacing holds for one net too)
constexpr int kMconOf = -100000;  // kMconOf - n: a routed mcon of net n is too close (any net)

struct Dims {
    int li_half, m1_half, mcon_half, pad_x, pad_y;
    long long li_sp2, m1_sp2, ct_sp2;
    static Dims make(const Tech& t) {
        const auto& R = t.rules;
        Dims d;
        d.li_half = to_dbu(R.get("li.1")) / 2;
        d.m1_half = to_dbu(R.get("met1.1")) / 2;
        d.mcon_half = to_dbu(R.get("ct.1")) / 2;
        d.pad_x = d.mcon_half + to_dbu(R.get("met1.5"));
        d.pad_y = d.mcon_half + to_dbu(R.get("met1.4"));
        auto sq = [](int v) { return (long long)v * v; };
        d.li_sp2 = sq(to_dbu(R.get("li.3")));
        d.m1_sp2 = sq(to_dbu(R.get("met1.2")));
        d.ct_sp2 = sq(to_dbu(R.get("ct.2")));
        return d;
    }
};

// Elements whose use can conflict with shapes: node wires, edges to the right and up, vias.
enum Elem { kNode = 0, kRight = 1, kUp = 2, kVia = 3 };

// net -> count, as a small flat list (most elements see zero to three nets)
struct CountList {
    std::vector<std::pair<int, int>> v;
    void add(int net, int d) {
        for (size_t i = 0; i < v.size(); ++i)
            if (v[i].first == net) {
                if ((v[i].second += d) == 0) v.erase(v.begin() + i);
                return;
            }
        v.push_back({net, d});
    }
    auto begin() const { return v.begin(); }
    auto end() const { return v.end(); }
};
struct Conflicts {
    CountList fixed, routed;
};

class Router {
public:
    Router(const Layout& f, const Grid& g, const Tech& t, const RouteOptions& o)
        : L(f), G(g), D(Dims::make(t)), opt(o) {
        conf.resize(2 * 4 * G.cols * G.rows);
        hist.assign(2 * G.cols * G.rows, 0);
        avoid.assign(2 * G.cols * G.rows, 0);
        for (auto& s : L.shapes) add_shape(s, +1, true);
        owned.resize(L.nets.size());
    }

    RouteResult run();

private:
    const Layout& L;
    Grid G;
    Dims D;
    RouteOptions opt;
    std::vector<Conflicts> conf;
    std::vector<int> hist;  // per node: how often it was fought over (rip-ups), raises its cost
    std::vector<std::vector<std::vector<Node>>> owned;  // committed paths per net
    std::vector<std::vector<Shape>> net_shapes;

    int idx(int l, int c, int r, int e) const { return ((l * 4 + e) * G.cols + c) * G.rows + r; }
    bool in(int c, int r) const { return c >= 1 && c < G.cols && r >= 0 && r < G.rows; }

    Rect node_rect(int l, int c, int r) const {
        int h = l == kLi ? D.li_half : D.m1_half;
        return {G.x(c) - h, G.y(r) - h, G.x(c) + h, G.y(r) + h};
    }
    Rect edge_rect(int l, int c, int r, int e) const {
        Rect a = node_rect(l, c, r);
        Rect b = e == kRight ? node_rect(l, c + 1, r) : node_rect(l, c, r + 1);
        return {a.x0, a.y0, b.x1, b.y1};
    }
    Rect mcon_rect(int c, int r) const {
        return {G.x(c) - D.mcon_half, G.y(r) - D.mcon_half, G.x(c) + D.mcon_half, G.y(r) + D.mcon_half};
    }
    Rect pad_rect(int c, int r) const { return {G.x(c) - D.pad_x, G.y(r) - D.pad_y, G.x(c) + D.pad_x, G.y(r) + D.pad_y}; }

    void bump(int i, int net, int d, bool fixed) { (fixed ? conf[i].fixed : conf[i].routed).add(net, d); }

    // Records, for every element near shape s, whether using it would break a spacing rule.
    void add_shape(const Shape& s, int d, bool fixed) {
        int net = s.net;
        int reach = 2;
        int c0 = std::max(1, s.r.x0 / G.pitch_x - reach), c1 = std::min(G.cols - 1, s.r.x1 / G.pitch_x + reach);
        int r0 = std::max(0, (s.r.y0 - G.row0) / G.pitch_y - reach), r1 = std::min(G.rows - 1, (s.r.y1 - G.row0) / G.pitch_y + reach);
        for (int c = c0; c <= c1; ++c)
            for (int r = r0; r <= r1; ++r) {
                if (s.layer == Lyr::li || s.layer == Lyr::met1) {
                    int l = s.layer == Lyr::li ? kLi : kM1;
                    long long sp2 = l == kLi ? D.li_sp2 : D.m1_sp2;
                    // another net may not come closer than the spacing rule
                    auto mark = [&](const Rect& e, int i) {
                        if (dist2(e, s.r) < sp2) bump(i, net, d, fixed);
                    };
                    mark(node_rect(l, c, r), idx(l, c, r, kNode));
                    if (c + 1 < G.cols) mark(edge_rect(l, c, r, kRight), idx(l, c, r, kRight));
                    if (r + 1 < G.rows) mark(edge_rect(l, c, r, kUp), idx(l, c, r, kUp));
                    Rect vr = l == kLi ? node_rect(kLi, c, r) : pad_rect(c, r);
                    if (dist2(vr, s.r) < sp2) bump(idx(0, c, r, kVia), net, d, fixed);
                } else if (s.layer == Lyr::mcon) {
                    if (dist2(mcon_rect(c, r), s.r) < D.ct_sp2)
                        bump(idx(0, c, r, kVia), fixed || net < 0 ? kAny : kMconOf - net, d, fixed);
                }
            }
    }

    // usable by net n? penalty > 0 when only routed wires of other nets are in the way
    int cost(int i, int n, std::set<int>* victims) const {
        const auto& cf = conf[i];
        for (auto& [net, cnt] : cf.fixed)
            if (net != n) return -1;
        int pen = 0;
        for (auto& [net, cnt] : cf.routed) {
            int owner = net <= kMconOf ? kMconOf - net : net;  // a routed mcon blocks its own net too
            if (net == kAny || (net <= kMconOf && owner == n)) return -1;
            if (owner == n) continue;
            pen = 1;
            if (victims) victims->insert(owner);
        }
        return pen;
    }

    bool search(int net, std::vector<char>& tree, const std::vector<int>& target, bool allow_rip,
                std::vector<Node>& path);
    bool route_path(int net, std::vector<char>& tree, const std::vector<int>& target, bool allow_rip,
                    std::vector<Node>& path);
    int notch_at(int net, const std::vector<Node>& path) const;
    std::vector<char> avoid;  // nodes the current net must not use (they would leave a notch)
    void commit(int net, const std::vector<Node>& path, int d);
public:
    std::vector<Shape> path_shapes(int net, const std::vector<Node>& p) const;
private:

    // terminal groups per net: each a list of node ids (layer, c, r) touching the group's shapes
    std::vector<std::vector<int>> groups_of(int net) const;
    int nid(int l, int c, int r) const { return (l * G.cols + c) * G.rows + r; }
    Node node_of(int id) const { return {id / (G.cols * G.rows), id / G.rows % G.cols, id % G.rows}; }
};

std::vector<std::vector<int>> Router::groups_of(int net) const {
    // union-find over the net's conducting shapes (li, met1, mcon, licon joined by group id)
    std::vector<int> ids;
    for (size_t i = 0; i < L.shapes.size(); ++i) {
        auto& s = L.shapes[i];
        if (s.net == net && !s.keepout && (s.layer == Lyr::li || s.layer == Lyr::met1 || s.layer == Lyr::mcon))
            ids.push_back((int)i);
    }
    std::vector<int> up(ids.size());
    for (size_t i = 0; i < up.size(); ++i) up[i] = (int)i;
    std::function<int(int)> find = [&](int x) { return up[x] == x ? x : up[x] = find(up[x]); };
    for (size_t i = 0; i < ids.size(); ++i)
        for (size_t j = i + 1; j < ids.size(); ++j) {
            auto &a = L.shapes[ids[i]], &b = L.shapes[ids[j]];
            bool joined = (a.group >= 0 && a.group == b.group);
            if (!joined && a.r.touches(b.r)) {
                auto conn = [](Lyr x, Lyr y) {
                    return x == y || (x == Lyr::mcon && (y == Lyr::li || y == Lyr::met1)) ||
                           (y == Lyr::mcon && (x == Lyr::li || x == Lyr::met1));
                };
                joined = conn(a.layer, b.layer) && a.r.overlaps(b.r);
            }
            if (joined) up[find((int)i)] = find((int)j);
        }
    std::map<int, std::vector<int>> g;
    for (size_t i = 0; i < ids.size(); ++i) {
        auto& s = L.shapes[ids[i]];
        if (s.layer == Lyr::mcon) continue;
        int l = s.layer == Lyr::li ? kLi : kM1;
        auto& v = g[find((int)i)];
        for (int c = 1; c < G.cols; ++c)
            for (int r = 0; r < G.rows; ++r)
                if (node_rect(l, c, r).overlaps(s.r) && cost(idx(l, c, r, kNode), net, nullptr) >= 0)
                    v.push_back(nid(l, c, r));
    }
    // a group whose nodes are all blocked stays in the list (empty): run() reports it
    std::vector<std::vector<int>> out;
    for (auto& kv : g) out.push_back(kv.second);
    return out;
}

bool Router::search(int net, std::vector<char>& tree, const std::vector<int>& target, bool allow_rip,
                    std::vector<Node>& path) {
    // Plain Lee wave (breadth-first) until nets have fought over nodes; then the wave is
    // weighted by that history (a priority queue), so ripped nets look for other tracks.
    // A search state is a node plus where this path's last via lies if it is one of the 3 x 3
    // neighbours (9 offsets, or 9 = none): a path never places two mcons closer than ct.2.
    // The weighted wave is steered by an A* bound: the grid distance to the targets' box.
    const bool weighted = allow_rip || std::any_of(hist.begin(), hist.end(), [](int h) { return h > 0; });
    const int N = 2 * G.cols * G.rows, S = 10 * N, kNone = 9;
    int tc0 = G.cols, tc1 = 0, tr0 = G.rows, tr1 = 0;
    for (int i = 0; i < N; ++i)
        if (target[i]) {
            Node t = node_of(i);
            tc0 = std::min(tc0, t.c), tc1 = std::max(tc1, t.c), tr0 = std::min(tr0, t.r), tr1 = std::max(tr1, t.r);
        }
    auto bound = [&](int c, int r) {
        return std::max(0, std::max(tc0 - c, c - tc1)) + std::max(0, std::max(tr0 - r, r - tr1));
    };
    const int INF = 1 << 29;
    std::vector<int> dist(S, INF), prev(S, -1);
    std::priority_queue<std::pair<int, int>, std::vector<std::pair<int, int>>, std::greater<>> pq;
    std::deque<int> q;
    auto push = [&](int st, int d) {
        Node x = node_of(st / 10);
        if (weighted)
            pq.push({d + bound(x.c, x.r), st});
        else
            q.push_back(st);
    };
    for (int i = 0; i < N; ++i) {
        if (!tree[i]) continue;
        Node t = node_of(i);
        int ct = cost(idx(t.l, t.c, t.r, kNode), net, nullptr);
        if (ct < 0 || (ct > 0 && !allow_rip)) continue;
        dist[i * 10 + kNone] = 0;
        push(i * 10 + kNone, 0);
    }
    int hit = -1;
    while (true) {
        int u;
        if (weighted) {
            if (pq.empty()) break;
            auto [d, x] = pq.top();
            pq.pop();
            Node xn = node_of(x / 10);
            if (d != dist[x] + bound(xn.c, xn.r)) continue;
            u = x;
        } else {
            if (q.empty()) break;
            u = q.front();
            q.pop_front();
        }
        const int un = u / 10, uo = u % 10;
        if (target[un]) {
            hit = u;
            break;
        }
        Node a = node_of(un);
        auto step = [&](int l, int c, int r, int edge_elem, int o) {
            if (!in(c, r) || avoid[nid(l, c, r)]) return;
            int cn = cost(idx(l, c, r, kNode), net, nullptr);
            int ce = cost(edge_elem, net, nullptr);
            if (cn < 0 || ce < 0) return;
            if (!allow_rip && (cn > 0 || ce > 0)) return;
            int to = nid(l, c, r) * 10 + o;
            int nd = dist[u] + 1 + std::max(cn, ce) * 50 + 30 * hist[nid(l, c, r)];
            if (nd < dist[to]) {
                dist[to] = nd;
                prev[to] = u;
                push(to, nd);
            }
        };
        // offset of the last via seen from the node reached by a move (dc, dr)
        auto moved = [&](int dc, int dr) {
            if (uo == kNone) return kNone;
            int oc = uo / 3 - 1 - dc, orr = uo % 3 - 1 - dr;
            return (oc < -1 || oc > 1 || orr < -1 || orr > 1) ? kNone : (oc + 1) * 3 + (orr + 1);
        };
        if (a.c + 1 < G.cols) step(a.l, a.c + 1, a.r, idx(a.l, a.c, a.r, kRight), moved(1, 0));
        if (a.c - 1 >= 1) step(a.l, a.c - 1, a.r, idx(a.l, a.c - 1, a.r, kRight), moved(-1, 0));
        if (a.r + 1 < G.rows) step(a.l, a.c, a.r + 1, idx(a.l, a.c, a.r, kUp), moved(0, 1));
        if (a.r - 1 >= 0) step(a.l, a.c, a.r - 1, idx(a.l, a.c, a.r - 1, kUp), moved(0, -1));
        if (uo == kNone) step(1 - a.l, a.c, a.r, idx(0, a.c, a.r, kVia), 4);  // 4: the via is here
    }
    if (hit < 0) return false;
    path.clear();
    for (int v = hit; v >= 0; v = prev[v]) path.push_back(node_of(v / 10));
    std::reverse(path.begin(), path.end());
    return true;
}

// A path node that runs beside a fixed shape of its own net, closer than the spacing rule, must
// touch it or have a path neighbour that touches it; otherwise the gap is a notch for DRC.
// Returns the index in the path of the first such node, or -1.
int Router::notch_at(int net, const std::vector<Node>& p) const {
    for (size_t i = 0; i < p.size(); ++i) {
        const Node& a = p[i];
        Rect ar = node_rect(a.l, a.c, a.r);
        Lyr ly = a.l == kLi ? Lyr::li : Lyr::met1;
        long long sp2 = a.l == kLi ? D.li_sp2 : D.m1_sp2;
        for (auto& s : L.shapes) {
            if (s.net != net || s.layer != ly || s.keepout || ar.touches(s.r) || dist2(ar, s.r) >= sp2) continue;
            bool joined = false;
            for (int k : {(int)i - 1, (int)i + 1})
                if (k >= 0 && k < (int)p.size() && p[k].l == a.l && node_rect(p[k].l, p[k].c, p[k].r).touches(s.r))
                    joined = true;
            if (!joined) return (int)i;
        }
    }
    return -1;
}

// search(), then reject paths that would leave a notch against the net's own shapes: the
// offending node is avoided and the search repeated.
bool Router::route_path(int net, std::vector<char>& tree, const std::vector<int>& target, bool allow_rip,
                        std::vector<Node>& path) {
    std::fill(avoid.begin(), avoid.end(), 0);
    for (int tries = 0; tries < 64; ++tries) {
        if (!search(net, tree, target, allow_rip, path)) return false;
        int bad = notch_at(net, path);
        if (bad < 0) return true;
        avoid[nid(path[bad].l, path[bad].c, path[bad].r)] = 1;
    }
    return false;
}

std::vector<Shape> Router::path_shapes(int net, const std::vector<Node>& p) const {
    std::vector<Shape> out;
    for (size_t i = 0; i < p.size(); ++i) {
        const Node& a = p[i];
        out.push_back({a.l == kLi ? Lyr::li : Lyr::met1, node_rect(a.l, a.c, a.r), net});
        if (i + 1 == p.size()) break;
        const Node& b = p[i + 1];
        if (a.l != b.l) {
            out.push_back({Lyr::mcon, mcon_rect(a.c, a.r), net});
            out.push_back({Lyr::met1, pad_rect(a.c, a.r), net});
            out.push_back({Lyr::li, node_rect(kLi, a.c, a.r), net});
        } else if (a.c != b.c) {
            out.push_back({a.l == kLi ? Lyr::li : Lyr::met1, edge_rect(a.l, std::min(a.c, b.c), a.r, kRight), net});
        } else {
            out.push_back({a.l == kLi ? Lyr::li : Lyr::met1, edge_rect(a.l, a.c, std::min(a.r, b.r), kUp), net});
        }
    }
    return out;
}

void Router::commit(int net, const std::vector<Node>& path, int d) {
    for (auto& s : path_shapes(net, path)) add_shape(s, d, false);
}

RouteResult Router::run() {
    RouteResult rr;
    // nets in order of their terminal spread: short nets first
    std::vector<std::pair<int, int>> order;
    std::vector<std::vector<std::vector<int>>> groups(L.nets.size());
    for (size_t n = 0; n < L.nets.size(); ++n) {
        groups[n] = groups_of((int)n);
        if (groups[n].size() < 2) continue;
        int c0 = 1 << 30, c1 = -1;
        for (auto& g : groups[n])
            for (int id : g) c0 = std::min(c0, node_of(id).c), c1 = std::max(c1, node_of(id).c);
        order.push_back({c1 - c0, (int)n});
    }
    std::sort(order.begin(), order.end());
    std::deque<int> todo;
    for (auto& o : order) todo.push_back(o.second);

    const int N = 2 * G.cols * G.rows;
    while (!todo.empty()) {
        int net = todo.front();
        todo.pop_front();
        auto& gs = groups[net];
        for (size_t i = 0; i < gs.size(); ++i)
            if (gs[i].empty())
                throw RouteFailure(L.cell + ": net " + L.nets[net] + ": a terminal has no usable li1 track node");
        std::vector<char> tree(N, 0), target(N, 0);
        std::vector<int> which(N, -1);
        for (int id : gs[0]) tree[id] = 1;
        std::vector<char> joined(gs.size(), 0);
        joined[0] = 1;
        for (size_t g = 1; g < gs.size(); ++g)
            for (int id : gs[g]) target[id] = 1, which[id] = (int)g;
        size_t left = gs.size() - 1;
        while (left) {
            std::vector<Node> path;
            if (!route_path(net, tree, std::vector<int>(target.begin(), target.end()), false, path)) {
                if (!route_path(net, tree, std::vector<int>(target.begin(), target.end()), true, path))
                    throw RouteFailure(L.cell + ": net " + L.nets[net] +
                                " cannot be routed: every path to its unconnected terminals is blocked by fixed shapes");
                std::set<int> victims;
                for (size_t i = 0; i < path.size(); ++i) {
                    auto& a = path[i];
                    cost(idx(a.l, a.c, a.r, kNode), net, &victims);
                    if (i + 1 < path.size()) {
                        auto& b = path[i + 1];
                        int e = a.l != b.l ? idx(0, a.c, a.r, kVia)
                                : a.c != b.c ? idx(a.l, std::min(a.c, b.c), a.r, kRight)
                                             : idx(a.l, a.c, std::min(a.r, b.r), kUp);
                        cost(e, net, &victims);
                    }
                }
                for (auto& n : path) ++hist[nid(n.l, n.c, n.r)];
                for (int v : victims) {
                    if (++rr.ripups > opt.max_ripups)
                        throw RouteFailure(L.cell + ": net " + L.nets[net] + " cannot be routed: rip-up limit of " +
                                    std::to_string(opt.max_ripups) + " reached (last conflict with net " +
                                    L.nets[v] + ")");
                    if (opt.trace) std::cerr << "rip-up " << L.nets[v] << " for " << L.nets[net] << "\n";
                    for (auto& p : owned[v]) commit(v, p, -1);
                    owned[v].clear();
                    todo.push_back(v);
                }
            }
            commit(net, path, +1);
            owned[net].push_back(path);
            int g = which[nid(path.back().l, path.back().c, path.back().r)];
            for (auto& n : path) tree[nid(n.l, n.c, n.r)] = 1;
            for (int id : gs[g]) tree[id] = 1, target[id] = 0;
            joined[g] = 1;
            left = std::count(joined.begin(), joined.end(), 0);
        }
    }
    for (size_t n = 0; n < L.nets.size(); ++n)
        if (!owned[n].empty()) rr.nets.push_back({L.nets[n], owned[n]});
    return rr;
}
}  // namespace

RouteResult route(const Layout& fixed, const Grid& grid, const Tech& tech, const RouteOptions& opt) {
    Router r(fixed, grid, tech, opt);
    return r.run();
}

void route_shapes(const Layout& fixed, const Grid& grid, const Tech& tech, const RouteResult& rr,
                  std::vector<Shape>& out) {
    Router r(fixed, grid, tech, {});
    for (auto& nr : rr.nets) {
        int n = fixed.find_net(nr.net);
        if (n < 0) throw Error("route refers to unknown net " + nr.net);
        for (auto& p : nr.paths)
            for (auto& s : r.path_shapes(n, p)) out.push_back(s);
    }
}
}  // namespace mbg
