#include "strike/deck.h"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <fstream>
#include <random>
#include <sstream>

#include "util/error.h"
#include "util/text.h"

namespace mbg {

std::vector<double> parse_range(const std::string& s, const std::string& what, double min) {
    auto f = split_on(s, ':');
    if (f.size() != 1 && f.size() != 3) throw Error(what + " '" + s + "' is not start:stop:step");
    double a = to_double(f[0], what), b = a, st = 1;
    if (f.size() == 3) b = to_double(f[1], what), st = to_double(f[2], what);
    if (a < min) throw Error(what + " '" + s + "': start below " + std::to_string(min));
    if (b < a) throw Error(what + " '" + s + "': stop is below start");
    if (st <= 0) throw Error(what + " '" + s + "': step must be positive");
    double n = std::floor((b - a) / st + 1e-9) + 1;
    if (n > 2000) throw Error(what + " '" + s + "': more than 2000 values");
    std::vector<double> v;
    for (int i = 0; i < (int)n; ++i) v.push_back(a + i * st);
    return v;
}

Corner find_corner(const std::string& file, const std::string& want) {
    std::ifstream in(file);
    if (!in) throw Error("cannot read corners table " + file);
    std::string line;
    std::vector<std::string> head;
    std::vector<Corner> all;
    std::vector<std::string> liberty;  // the Liberty corner name of each row, if the table has one
    while (std::getline(in, line)) {
        auto f = split_ws(strip_comment(line));
        if (f.empty()) continue;
        if (head.empty()) {
            head = f;
            continue;
        }
        if (f.size() != head.size()) throw Error(file + ": row '" + line + "' does not match the header");
        Corner c;
        int got = 0;
        liberty.emplace_back();
        for (size_t i = 0; i < f.size(); ++i) {
            const std::string& h = head[i];
            if (h == "corner") c.name = f[i], got |= 1;
            else if (h == "liberty") liberty.back() = f[i];
            else if (h == "section") c.section = f[i], got |= 2;
            else if (h == "vdd") c.vdd = to_double(f[i], file + " vdd"), got |= 4;
            else if (h == "temp") c.temp = to_double(f[i], file + " temp"), got |= 8;
        }
        if (got != 15) throw Error(file + ": header needs corner, section, vdd and temp columns");
        all.push_back(c);
    }
    for (size_t i = 0; i < all.size(); ++i)
        if (all[i].name == want || (!liberty[i].empty() && liberty[i] == want)) return all[i];
    std::string names;
    for (auto& c : all) names += (names.empty() ? "" : ", ") + c.name;
    throw Error("unknown corner '" + want + "' (" + file + " has " + names + ")");
}

BenchSettings BenchSettings::load(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error("cannot read bench settings " + path);
    BenchSettings b;
    b.path = path;
    std::string line;
    while (std::getline(in, line)) {
        auto f = split_ws(strip_comment(line));
        if (f.empty()) continue;
        if (f.size() != 2) throw Error(path + ": expected 'key value' in '" + line + "'");
        b.kv[f[0]] = f[1];
    }
    return b;
}

std::string BenchSettings::str(const std::string& key) const {
    auto it = kv.find(key);
    if (it == kv.end()) throw Error(path + ": no setting '" + key + "'");
    return it->second;
}

double BenchSettings::num(const std::string& key) const { return to_double(str(key), path + " " + key); }

const char* state_name(int s) { return s == kHigh ? "high" : "low"; }

double StrikePlan::tstop_ps(double tau) const {
    return t0_ps + std::max(tstop_min_ps, tail_per_tf * tf_per_tr * tau);
}

// a step no longer than tmax_per_tr x the rise constant keeps the injected charge within ~1%
double StrikePlan::tmax_for(double tau) const { return std::min(tmax_ps, tmax_per_tr * tau); }

long StrikePlan::max_points(double tstop_ps, double tmax_ps) const {
    return (long)std::ceil(max_points_factor * tstop_ps / tmax_ps);
}

double StrikePlan::noise_start_ps() const {
    double t = 0;
    for (double tau : taus_ps) t = std::max(t, tstop_ps(tau));
    return std::ceil((t + 100) / 1000) * 1000;
}

namespace {
std::string lower(std::string s) {
    std::transform(s.begin(), s.end(), s.begin(), ::tolower);
    return s;
}
std::string num(double v) {
    std::ostringstream o;
    o.precision(9);
    o << v;
    return o.str();
}
}  // namespace

std::string write_deck(const StrikePlan& p) {
    std::ostringstream o;
    double vdd = p.corner.vdd, vh = vdd / 2;
    o << "* mazebufgen set: strike bench for " << p.cell.name << " at " << p.corner.name << "\n";
    o << ".lib " << p.lib << " " << p.corner.section << "\n";
    o << ".include " << p.cell.path << "\n";
    o << ".temp " << num(p.corner.temp) << "\n";
    o << "vdd vdd 0 " << num(vdd) << "\n";
    o << "vin in 0 0\n";
    // four copies; stage k drives stage k+1, the strike is on the first output n1
    for (int k = 1; k <= 4; ++k) {
        o << "xs" << k;
        for (auto& port : p.cell.ports) {
            if (port == p.in_pin) o << " " << (k == 1 ? std::string("in") : "n" + std::to_string(k - 1));
            else if (port == p.out_pin) o << " n" << k;
            else if (port == "VGND" || port == "VNB") o << " 0";
            else if (port == "VPWR" || port == "VPB") o << " vdd";
            else throw Error(p.cell.path + ": unexpected port " + port);
        }
        o << " " << p.cell.name << "\n";
    }
    // strike: double exponential (TD1 = TD2) into vsense, whose current integrates to the charge
    o << "istrike n1 ns exp(0 0 " << num(p.t0_ps) << "p 1p " << num(p.t0_ps) << "p 2p)\n";
    o << "vsense ns 0 0\n";
    // restoring-current test: n1 forced to Vdd/2 through rforce (1 TOhm = open otherwise)
    o << "vforce nf 0 " << num(vh) << "\nrforce nf n1 1e12\n";
    // uniform noise, a value every noise_ts, linear between; starts after every strike run
    double tn = p.noise_start_ps();
    o << "vnz nz 0 pwl(0 0 " << num(tn) << "p 0";
    std::mt19937 gen(p.seed);
    int n = (int)std::lround(p.noise_len_ps / p.noise_ts_ps);
    for (int k = 1; k <= n; ++k) {
        double u = (double)gen() / 4294967296.0 * 2 - 1;
        if (k == n) u = 0;
        o << (k % 6 == 1 ? "\n+" : "") << " " << num(tn + k * p.noise_ts_ps) << "p " << num(u);
    }
    o << ")\ngnz n1 0 nz 0 0\n";

    o << ".option klu noinit\n";  // klu: 2-3x faster than sparse on the large RC netlists; noinit: no node dump per run
    o << ".control\nset noaskquit\nset num_threads=1\n";  // one thread: sessions run in parallel
    o << "let lo = 0\nlet hi = 0\nlet mid = 0\nlet i0 = 0\nlet k = 0\n";  // loop vectors live in the const plot
    // Every transient is bounded by a count of accepted time points (`stop after`), so a collapsing
    // timestep ends after the same work on any machine. `delete all` clears the last count and the
    // saves with it, so each transient names what it saves. A transient that stopped before tstop
    // (the count, or ngspice's own "Timestep too small") is echoed with the run it was and ends the
    // session: a failure, never a missing point.
    // GATE: set_timepoint_limit (with src/cli/set.cpp): a transient may take n accepted points. The
    // breakpoint sits one point further: a transient that ends exactly on a `stop after` count
    // leaves the pause pending, and ngspice interrupts the next transient after its first point.
    // So a run of n points never meets it, and a run of n + 1 is stopped and flagged here.
    auto tran = [&](double tstop, double tmax, const std::string& saves, const std::string& run) {
        long n = p.max_points(tstop, tmax);
        o << "delete all\nstop after " << n + 1 << "\nsave " << saves << "\n";
        o << "tran " << num(p.tstep_ps) << "p " << num(tstop) << "p 0 " << num(tmax) << "p\n";
        o << "let npts = length(time)\nlet early = (time[npts - 1] lt " << num(tstop * (1 - 1e-6)) << "p) | (npts gt " << n
          << ")\n";
        o << "echo \"T " << run << " " << n << " $&npts $&early\"\nif early\nquit\nend\n";
    };
    double vin_for[2];
    vin_for[kHigh] = p.inverting ? 0 : vdd;
    vin_for[kLow] = p.inverting ? vdd : 0;
    // 1. restoring current at Vdd/2 in each state, split into the error devices' share
    o << "alter rforce = 1e-3\n";
    for (int s = 0; s < 2; ++s) {
        o << "alter vin dc = " << num(vin_for[s]) << "\nop\n";
        o << "echo \"D " << s << " $&i(vforce)";
        for (auto& d : p.probes) o << " $&@m.xs1." << lower(d.name) << ".m" << lower(d.model) << "[id]";
        o << "\"\ndestroy all\n";
    }
    o << "alter rforce = 1e12\n";
    // 2. strike sweep: charge x rise constant in both states
    // `node` is the node whose extreme is measured: n1 (the struck output) or n4 (the chain's end),
    // `high` its state before the strike
    auto strike_at = [&](double tr, const std::string& i0, const std::string& node, bool high, const std::string& run) {
        double tf = p.tf_per_tr * tr;
        o << "alter @istrike[exp] = [ 0 " << i0 << " " << num(p.t0_ps) << "p " << num(tr) << "p " << num(p.t0_ps)
          << "p " << num(tf) << "p ]\n";
        tran(p.tstop_ps(tr), p.tmax_for(tr), "v(" + node + ")" + (node == "n1" ? " i(vsense)" : ""), run);
        o << "meas tran vext " << (high ? "min" : "max") << " v(" << node << ")\n";
    };
    auto strike = [&](int s, double tr, const std::string& i0, const std::string& run) {
        strike_at(tr, i0, "n1", s == kHigh, run);
    };
    // Q = I0 (tf - tr) for I0 (exp(-t/tf) - exp(-t/tr)); amps per fC, signed by the state
    auto amps_per_fc = [&](int s, double tr) {
        return 1e-15 / ((p.tf_per_tr - 1) * tr * 1e-12) * (s == kHigh ? 1 : -1);
    };
    for (int s = 0; s < 2; ++s) {
        o << "alter vin dc = " << num(vin_for[s]) << "\n";
        for (size_t it = 0; it < p.taus_ps.size(); ++it) {
            double tr = p.taus_ps[it];
            for (size_t iq = 0; iq < p.charges_fc.size(); ++iq) {
                strike(s, tr, num(p.charges_fc[iq] * amps_per_fc(s, tr)),
                       "R " + std::to_string(s) + " " + std::to_string(it) + " " + std::to_string(iq) + " " +
                           num(p.charges_fc[iq]));
                o << "let c1 = -1\nlet c2 = -1\nlet c3 = -1\nlet c4 = -1\n";
                for (int c = 1; c <= 4; ++c) o << "meas tran c" << c << " when v(n1)=" << num(vh) << " cross=" << c << "\n";
                o << "meas tran qin integ i(vsense)\n";
                o << "echo \"R " << s << " " << it << " " << iq << " $&vext $&c1 $&c2 $&c3 $&c4 $&qin\"\n";
                o << "destroy all\n";
            }
        }
    }
    // 3. Qcrit by bisection between 0 and qmax, watching `node` (in state `high` before the strike):
    //    upset when its extreme passes Vdd/2, the same test as switching time > 0; hi = -1: not upset
    //    at qmax. Echoed as "TAG state tau_index lo hi".
    std::string upset = " " + num(vh) + "\n";
    auto bisect = [&](const std::string& tag, const std::string& node, bool n1_to_node_inverts, double qmax) {
        for (int s = 0; s < 2; ++s) {
            o << "alter vin dc = " << num(vin_for[s]) << "\n";
            bool high = (s == kHigh) != n1_to_node_inverts;
            std::string past = high ? "if vext lt" : "if vext gt";
            for (size_t it = 0; it < p.taus_ps.size(); ++it) {
                double tr = p.taus_ps[it];
                std::string run = tag + " " + std::to_string(s) + " " + std::to_string(it);
                o << "let lo = 0\nlet hi = " << num(qmax) << "\nlet k = 0\n";
                strike_at(tr, num(qmax * amps_per_fc(s, tr)), node, high, run + " 0 " + num(qmax));
                o << past << upset << "else\nlet hi = -1\nend\ndestroy all\n";
                o << "if hi gt 0\nrepeat " << p.bisect_steps << "\nlet k = k + 1\nlet mid = (lo + hi) / 2\nlet i0 = mid * "
                  << num(amps_per_fc(s, tr)) << "\n";
                strike_at(tr, "$&i0", node, high, run + " $&k $&mid");
                o << past << upset << "let hi = mid\nelse\nlet lo = mid\nend\ndestroy all\nend\nend\n";
                o << "echo \"" << tag << " " << s << " " << it << " $&lo $&hi\"\n";
            }
        }
    };
    bisect("B", "n1", false, p.charges_fc.back());
    // 3b. propagated Qcrit (paper Fig. 9): the charge on n1 that flips the fourth output n4; n4 is
    //     n1's state for a buffer, its inverse for an inverter; masking can need more charge than
    //     the grid's top
    bisect("P", "n4", p.inverting, p.charges_fc.back() * p.prop_charge_factor);
    // 4. noise: one 10 ns run per amplitude and state; the waveform goes to a file
    for (int s = 0; s < 2; ++s) {
        o << "alter vin dc = " << num(vin_for[s]) << "\n";
        for (size_t k = 0; k < p.amps_ua.size(); ++k) {
            o << "alter @gnz[gain] = " << num(p.amps_ua[k] * 1e-6) << "\n";
            tran(tn + p.noise_len_ps, p.tmax_ps, "v(n1)", "N " + std::to_string(s) + " " + std::to_string(k) + " 0 " + num(p.amps_ua[k]));
            o << "wrdata " << p.noise_prefix << "_" << s << "_" << k << ".dat v(n1)\n";
            o << "echo \"N " << s << " " << k << "\"\ndestroy all\n";
        }
    }
    o << "echo \"END\"\n.endc\n.end\n";
    return o.str();
}

}  // namespace mbg
