#include "geom/layout.h"

#include <algorithm>
#include <cmath>

#include "util/error.h"

namespace mbg {

int to_dbu(double um) { return (int)std::lround(um / kUnit); }

long long dist2(const Rect& a, const Rect& b) {
    long long dx = std::max(0, std::max(a.x0 - b.x1, b.x0 - a.x1));
    long long dy = std::max(0, std::max(a.y0 - b.y1, b.y0 - a.y1));
    return dx * dx + dy * dy;
}

const char* lyr_name(Lyr l) {
    static const char* n[] = {"nwell", "ndiff", "pdiff", "ngate", "pgate", "poly", "licon", "li1", "mcon", "met1"};
    return n[(int)l];
}

int Layout::net_id(const std::string& n) {
    int i = find_net(n);
    if (i >= 0) return i;
    nets.push_back(n);
    return (int)nets.size() - 1;
}
int Layout::find_net(const std::string& n) const {
    for (size_t i = 0; i < nets.size(); ++i)
        if (nets[i] == n) return (int)i;
    return -1;
}

Grid Grid::make(const Placement& pl, const Tech& tech) {
    Grid g;
    g.pitch_x = to_dbu(tech.tmpl.get("col_pitch"));
    g.pitch_y = to_dbu(tech.tmpl.get("row_pitch"));
    g.row0 = to_dbu(tech.tmpl.get("row0_y"));
    g.cols = pl.columns();
    g.rows = (int)std::lround(tech.tmpl.get("cell_h") / tech.tmpl.get("row_pitch"));
    return g;
}

namespace {
struct Builder {
    Layout& L;
    int H;     // cell height
    bool top;  // mirror about the middle
    Rect m(int x0, int y0, int x1, int y1) const {
        if (!top) return {x0, y0, x1, y1};
        return {x0, H - y1, x1, H - y0};
    }
    void add(Lyr l, Rect r, int net = -1, int group = -1) { L.shapes.push_back({l, r, net, group, false}); }
};
}  // namespace

std::vector<Rect> lvtn_band(int W, int H, const Tech& tech) {
    auto d = [&](const char* k) { return to_dbu(tech.tmpl.get(k)); };
    const int bot = d("lvtn_bot"), side = d("lvtn_side_top"), in = d("lvtn_inset"), top = d("lvtn_top");
    std::vector<Rect> v = {{0, bot, W, side}, {0, H - side, W, H - bot}};
    if (W > 2 * in) {
        v.push_back({in, side, W - in, top});
        v.push_back({in, H - top, W - in, H - side});
    }
    return v;
}

Layout fixed_layout(const Netlist& nl, const Placement& pl, const Tech& tech) {
    const auto& R = tech.rules;
    const auto& T = tech.tmpl;
    Layout L;
    L.cell = nl.cell;
    L.width = pl.sites * to_dbu(T.get("site_w"));
    L.height = to_dbu(T.get("cell_h"));
    const int W = L.width, H = L.height, mid = H / 2;
    const int vgnd = L.net_id("VGND"), vpwr = L.net_id("VPWR");
    for (auto& p : nl.pins) L.net_id(p.name);

    const int rail = to_dbu(T.get("rail_w")) / 2;
    // Both VGND rails are one terminal: the block's power grid joins them (followpins), as in
    // every double-height kit cell, so the router never joins them through the cell.
    const int rail_group = 1 << 20;
    L.shapes.push_back({Lyr::met1, {0, -rail, W, rail}, vgnd, rail_group, false});
    L.shapes.push_back({Lyr::met1, {0, H - rail, W, H + rail}, vgnd, rail_group, false});
    L.shapes.push_back({Lyr::met1, {0, mid - rail, W, mid + rail}, vpwr, rail_group + 1, false});
    // The outer VGND rails are drawn as the kit's cells draw theirs: an li1 band on the edge and
    // an mcon at every site centre (x = 0.23 + 0.46 k). A kit cell across the rail has its mcons
    // at the same places, so the two never come closer than ct.2.
    const int lih = to_dbu(R.get("li.1")) / 2;
    const int site = to_dbu(T.get("site_w"));
    const int mch = to_dbu(R.get("ct.1")) / 2;
    for (int y : {0, H}) {
        L.shapes.push_back({Lyr::li, {0, y - lih, W, y + lih}, vgnd, rail_group, false});
        for (int x = site / 2; x < W; x += site)
            L.shapes.push_back({Lyr::mcon, {x - mch, y - mch, x + mch, y + mch}, vgnd, rail_group, false});
    }

    // Kit cells beside ours carry an li1 VPWR strip on y = 2.72 up to their edge.
    for (int x0 : {-to_dbu(T.get("site_w")), W})
        L.shapes.push_back({Lyr::li, {x0, mid - lih, x0 + to_dbu(T.get("site_w")), mid + lih}, vpwr, -1, true});

    const int ext = to_dbu(T.get("nwell_ext"));
    L.shapes.push_back({Lyr::nwell, {-ext, to_dbu(T.get("nwell_bot")), W + ext, H - to_dbu(T.get("nwell_bot"))}});

    const int lic = to_dbu(R.get("licon.1")), lic2 = lic / 2;
    const int dif_enc = to_dbu(R.get("licon.5a")), dif_enc_y = to_dbu(R.get("licon.5c"));
    const int li_enc = to_dbu(R.get("li.5"));
    const int gl2 = to_dbu(R.get("poly.1a")) / 2;
    const int endcap = to_dbu(R.get("poly.8"));
    const int pad_x = lic2 + to_dbu(R.get("licon.8")), pad_y = lic2 + to_dbu(R.get("licon.8a"));
    const int lipad_x = lic2 + li_enc;
    const int licon_pitch = lic + to_dbu(R.get("licon.2"));
    const int gy = to_dbu(T.get("gate_contact_y"));
    const int px = to_dbu(T.get("col_pitch"));
    const int mc2 = to_dbu(R.get("ct.1")) / 2;
    int group = 0;

    for (int h = 0; h < 2; ++h) {
        Builder b{L, H, h == 1};
        const Half& half = pl.half[h];
        // gate-contact row: one pad per gate column that has a gate in either row
        int ngates = (int)half.n.gate.size();
        std::vector<std::string> padnet(ngates);
        for (int j = 0; j < ngates; ++j) padnet[j] = !half.n.gate[j].empty() ? half.n.gate[j] : half.p.gate[j];
        for (int isp = 0; isp < 2; ++isp) {
            const Row& row = isp ? half.p : half.n;
            const int w = to_dbu(row.w);
            const int d0 = isp ? to_dbu(T.get("pdiff_bot")) : to_dbu(T.get("ndiff_top")) - w;
            const int d1 = d0 + w;
            const Lyr dl = isp ? Lyr::pdiff : Lyr::ndiff;
            const Lyr gl = isp ? Lyr::pgate : Lyr::ngate;
            const int supply = isp ? vpwr : vgnd;
            const int rail_y = isp ? mid : 0;
            // licons along the finger width, centred, at the licon pitch
            int nlic = (w - 2 * dif_enc_y - lic) / licon_pitch + 1;
            int span = lic + (nlic - 1) * licon_pitch;
            int ly0 = d0 + (w - span) / 2;
            // Contacts joined by diffusion with no gate between them (a stretch) are one
            // conductor; contacts of one island separated by a gate are not.
            std::vector<int> node(row.contact.size());
            for (size_t k = 0; k < row.contact.size(); ++k)
                node[k] = (k > 0 && row.link[k - 1] && row.gate[k - 1].empty()) ? node[k - 1] : (int)k;
            for (size_t k = 0; k < row.contact.size(); ++k) {
                if (row.contact[k].empty()) continue;
                int net = L.net_id(row.contact[k]);
                int g = group + node[k] + 1;
                int x = (int)(2 * (k + 1)) * px;
                for (int i = 0; i < nlic; ++i) {
                    int y = ly0 + i * licon_pitch;
                    b.add(Lyr::licon, b.m(x - lic2, y, x + lic2, y + lic), net, g);
                }
                int s0 = ly0 - li_enc, s1 = ly0 + span + li_enc;
                if (net == supply) {  // power contact: the stripe runs to its rail
                    s0 = std::min(s0, rail_y - lic2);
                    s1 = std::max(s1, rail_y + lic2);
                    if (isp)  // the middle VPWR rail has no li1 band: one mcon on the stripe
                        b.add(Lyr::mcon, b.m(x - mc2, rail_y - mc2, x + mc2, rail_y + mc2), net, g);
                }
                b.add(Lyr::li, b.m(x - lic2, s0, x + lic2, s1), net, g);
                // diffusion: from this contact to the next one of the same island
                bool next = k + 1 < row.contact.size() && k < row.link.size() && row.link[k];
                int xl = x - lic2 - dif_enc;
                int xr = next ? x + 2 * px : x + lic2 + dif_enc;
                b.add(dl, b.m(xl, d0, xr, d1), -1, 1000 + g);
            }
            group += 100;
            for (size_t j = 0; j < row.gate.size(); ++j) {
                if (row.gate[j].empty()) continue;
                int net = L.net_id(row.gate[j]);
                int x = (int)(2 * j + 3) * px;
                b.add(gl, b.m(x - gl2, d0, x + gl2, d1), net);
                if (isp)
                    b.add(Lyr::poly, b.m(x - gl2, gy, x + gl2, d1 + endcap), net);
                else
                    b.add(Lyr::poly, b.m(x - gl2, d0 - endcap, x + gl2, gy), net);
            }
        }
        // pads: on the half's pad columns (the gate's own column when none is given); a pad
        // beside its gate is joined to it by a poly bar; same-net pads two columns apart share one
        // poly bar (their poly would be too close); the router joins their li1
        std::vector<int> padcol(ngates, -1);
        for (int j = 0; j < ngates; ++j)
            if (!padnet[j].empty()) padcol[j] = j < (int)half.pad.size() ? half.pad[j] : 2 * j + 3;
        int prev = -1;
        for (int j = 0; j < ngates; ++j) {
            if (!padnet[j].empty() && padcol[j] == kJoined) {  // a bar from the gate before (same net)
                int x0 = (2 * j + 1) * px, x1 = (2 * j + 3) * px;
                b.add(Lyr::poly, b.m(x0 - gl2, gy - pad_y, x1 + gl2, gy + pad_y), L.net_id(padnet[j]));
            }
            if (padnet[j].empty() || padcol[j] < 0) continue;
            int net = L.net_id(padnet[j]);
            int x = padcol[j] * px, xg = (2 * j + 3) * px;
            b.add(Lyr::poly, b.m(x - pad_x, gy - pad_y, x + pad_x, gy + pad_y), net);
            if (x != xg) b.add(Lyr::poly, b.m(std::min(x, xg) - gl2, gy - pad_y, std::max(x, xg) + gl2, gy + pad_y), net);
            // a pad beside its gate also touches the gate on its other side (the placer allows
            // only the same net there): join them, or the two would be too close
            int k = x == xg - px ? j - 1 : x == xg + px ? j + 1 : -1;
            if (k >= 0 && k < ngates && padnet[k] == padnet[j]) {
                int xk = (2 * k + 3) * px;
                b.add(Lyr::poly, b.m(std::min(x, xk) - gl2, gy - pad_y, std::max(x, xk) + gl2, gy + pad_y), net);
            }
            if (prev >= 0 && padnet[prev] == padnet[j] && padcol[j] - padcol[prev] <= 2)
                b.add(Lyr::poly, b.m(padcol[prev] * px, gy - pad_y, x, gy + pad_y), net);
            b.add(Lyr::licon, b.m(x - lic2, gy - lic2, x + lic2, gy + lic2), net);
            b.add(Lyr::li, b.m(x - lipad_x, gy - lic2, x + lipad_x, gy + lic2), net);
            prev = j;
        }
    }
    // pfet gates of one net in the same slot of both halves, and no pad on top: one poly line
    // across the middle rail joins the top gates to the bottom pad
    const Row &pb = pl.half[0].p, &pt = pl.half[1].p;
    const auto& tpad = pl.half[1].pad;
    const int pend = to_dbu(T.get("pdiff_bot")) + to_dbu(pb.w) + endcap, ptop = H - to_dbu(T.get("pdiff_bot")) - to_dbu(pt.w) - endcap;
    for (size_t j = 0; j < pb.gate.size() && j < pt.gate.size(); ++j)
        if (!pb.gate[j].empty() && pb.gate[j] == pt.gate[j] && j < tpad.size() && tpad[j] == kNoPad) {
            int x = (int)(2 * j + 3) * px;
            L.shapes.push_back({Lyr::poly, {x - gl2, pend, x + gl2, ptop}, L.net_id(pb.gate[j]), -1, false});
        }
    return L;
}
}  // namespace mbg
