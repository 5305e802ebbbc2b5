#include "strike/result.h"

#include <algorithm>
#include <fstream>
#include <sstream>
#include <string>

#include "util/error.h"

namespace mbg {

double switching_time(const std::vector<double>& cross, double tstop, bool* open) {
    std::vector<double> c;
    for (double t : cross)
        if (t >= 0) c.push_back(t);
    double sum = 0;
    for (size_t i = 0; i < c.size(); i += 2) sum += (i + 1 < c.size() ? c[i + 1] : tstop) - c[i];
    if (open) *open = c.size() % 2 == 1;
    return sum;
}

QcritEdge qcrit_edge(const std::vector<double>& q, const std::vector<double>& tsw) {
    QcritEdge e;
    for (size_t i = 0; i < q.size(); ++i) {
        if (tsw[i] > 0) {
            if (e.hi < 0) e.hi = q[i];
        } else if (e.hi < 0) {
            e.lo = q[i];
        } else {
            e.monotonic = false;
        }
    }
    return e;
}

PointTally point_tally(const std::vector<long>& points, const std::vector<long>& limits) {
    if (points.size() != limits.size()) throw Error("point_tally: points and limits differ in number");
    PointTally t;
    for (size_t i = 0; i < points.size(); ++i) {
        if (limits[i] <= 0) throw Error("point_tally: a timepoint limit of " + std::to_string(limits[i]));
        double share = (double)points[i] / limits[i];
        t.points = i ? std::max(t.points, points[i]) : points[i];
        t.share = i ? std::max(t.share, share) : share;
    }
    return t;
}

TswMax tsw_max(const std::vector<std::vector<std::vector<double>>>& tsw) {
    TswMax m;
    for (size_t s = 0; s < tsw.size(); ++s) {
        m.by_tau.emplace_back();
        for (size_t it = 0; it < tsw[s].size(); ++it) {
            double by = 0;
            for (size_t iq = 0; iq < tsw[s][it].size(); ++iq) {
                double v = tsw[s][it][iq];
                by = iq ? std::max(by, v) : v;
                if (v > 0 && (m.tau < 0 || v > m.tsw)) m.tsw = v, m.state = (int)s, m.tau = (long)it, m.charge = (long)iq;
            }
            m.by_tau[s].push_back(by);
        }
    }
    return m;
}

double failed_time(const std::string& file, double from, double to, double vh, bool high) {
    std::ifstream in(file);
    if (!in) throw Error("missing noise waveform " + file);
    double t0 = 0, v0 = 0, sum = 0, last = -1;
    bool first = true;
    std::string line;
    auto past = [&](double v) { return high ? v < vh : v > vh; };
    while (std::getline(in, line)) {
        std::istringstream ls(line);
        double t, v;
        if (!(ls >> t >> v)) continue;
        last = t;
        if (!first && t > from && t0 < to) {
            double a = std::max(t0, from), b = std::min(t, to);
            auto at = [&](double x) { return v0 + (v - v0) * (t == t0 ? 0 : (x - t0) / (t - t0)); };
            double va = at(a), vb = at(b);
            if (past(va) && past(vb)) sum += b - a;
            else if (past(va) != past(vb)) {
                double x = a + (b - a) * (vh - va) / (vb - va);  // crossing point
                sum += past(va) ? x - a : b - x;
            }
        }
        t0 = t, v0 = v, first = false;
    }
    if (last < to * (1 - 1e-9)) throw Error("noise waveform " + file + " ends before " + std::to_string(to));
    return sum;
}

}  // namespace mbg
