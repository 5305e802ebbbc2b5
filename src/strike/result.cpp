#include "strike/result.h"

#include <fstream>
#include <sstream>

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
