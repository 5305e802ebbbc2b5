// Two-order cases of the strike bench's greatest values (src/strike/result.cpp, written by
// src/cli/set.cpp into NAME_info.csv and NAME_qcrit.csv): timepoints_max and timepoint_share_max
// (point_tally), the longest switching time per rise constant and of the run with where it was
// (tsw_max). Each value is reduced from unequal inputs given in one order and then in the reverse
// one; a case holds when the result is the greatest input, so it fails when min and max change places.
// tests/unit/test_main.cpp runs these on the product code (must hold); tests/order_strike_test.py
// runs them through tests/cases/order_strike/driver.cpp on a copy of result.cpp with min and max
// exchanged in the two reducers (must fail, each with the least input as its result).
#pragma once
#include <algorithm>
#include <sstream>
#include <string>
#include <vector>

#include "strike/result.h"

namespace strike_orders {

struct Case {
    std::string gate, name;
    bool holds = false;
    std::string got, greatest, least;  // the result, what it must be, what a min-for-max swap gives
};

inline std::string text(double v) {
    std::ostringstream o;
    o.precision(12);
    o << v;
    return o.str();
}
inline std::string text(const std::vector<double>& v) {
    std::string s;
    for (double x : v) s += (s.empty() ? "" : " ") + text(x);
    return s;
}

inline Case decide(const std::string& gate, const std::string& name, const std::string& got,
                   const std::string& greatest, const std::string& least) {
    // GATE: order_set_timepoints, order_set_max_tsw (the reduced value is the greatest input)
    return Case{gate, name, got == greatest && greatest != least, got, greatest, least};
}

// transients: accepted points of their limit. The most points (3000, of 4250) and the largest share
// (1200 of 1300) are two different transients; ab: in this order, ba: reversed.
inline std::vector<Case> timepoint_cases() {
    std::vector<Case> out;
    const std::vector<long> n = {3000, 1200, 900}, lim = {4250, 1300, 4250};
    for (bool rev : {false, true}) {
        std::vector<long> a = n, b = lim;
        if (rev) std::reverse(a.begin(), a.end()), std::reverse(b.begin(), b.end());
        mbg::PointTally t = mbg::point_tally(a, b);
        const std::string o = rev ? "ba" : "ab";
        out.push_back(decide("order_set_timepoints", "timepoints_max_" + o, text((double)t.points), "3000", "900"));
        out.push_back(decide("order_set_timepoints", "timepoint_share_max_" + o, text(t.share), text(1200.0 / 1300),
                             text(900.0 / 4250)));
    }
    return out;
}

// switching times [state][tau][charge] (ps): per sweep the longest is first, last, in the middle
// and first (ab), last, first, in the middle and last (ba: taus and charges reversed); the run's
// longest is 90 ps at the low state's first rise constant, second charge (ba: its second rise
// constant, second charge). A swap gives each sweep's shortest and the run's shortest upset (5 ps).
inline std::vector<Case> tsw_cases() {
    std::vector<Case> out;
    const std::vector<std::vector<std::vector<double>>> ab = {{{40, 0, 25}, {10, 0, 70}}, {{5, 90, 0}, {60, 20, 30}}};
    for (bool rev : {false, true}) {
        auto in = ab;
        if (rev)
            for (auto& st : in) {
                std::reverse(st.begin(), st.end());
                for (auto& sweep : st) std::reverse(sweep.begin(), sweep.end());
            }
        mbg::TswMax m = mbg::tsw_max(in);
        const std::string o = rev ? "ba" : "ab";
        for (size_t s = 0; s < in.size(); ++s) {
            std::vector<double> most, least;
            for (auto& sweep : in[s]) {
                most.push_back(*std::max_element(sweep.begin(), sweep.end()));
                least.push_back(*std::min_element(sweep.begin(), sweep.end()));
            }
            out.push_back(decide("order_set_max_tsw", std::string(s ? "low" : "high") + "_per_tau_" + o,
                                 m.by_tau.size() > s ? text(m.by_tau[s]) : "none", text(most), text(least)));
        }
        // the run's longest and where: state, rise constant, charge (indices of the order given)
        auto where = [](double v, int s, long it, long iq) {
            return text(v) + " at " + std::to_string(s) + "," + std::to_string(it) + "," + std::to_string(iq);
        };
        out.push_back(decide("order_set_max_tsw", "run_" + o, where(m.tsw, m.state, m.tau, m.charge),
                             where(90, 1, rev ? 1 : 0, 1), where(5, 1, rev ? 1 : 0, rev ? 2 : 0)));
    }
    return out;
}

inline std::vector<Case> all() {
    std::vector<Case> out = timepoint_cases(), t = tsw_cases();
    out.insert(out.end(), t.begin(), t.end());
    return out;
}

}  // namespace strike_orders
