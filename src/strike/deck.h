// Strike bench settings, corners and the ngspice deck: one session that loads the models once,
// measures the restoring current at Vdd/2, sweeps charge x rise constant in both output states
// and runs the uniform-noise transients.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "strike/netlist.h"

namespace mbg {

// "start:stop:step" (or one value); refuses stop < start, step <= 0, values below `min`.
std::vector<double> parse_range(const std::string& s, const std::string& what, double min);

struct Corner {
    std::string name, section;  // name as given, section of combined/sky130.lib.spice
    double vdd = 0, temp = 0;
};
// Reads the corner table (tech/sky130A/corners.tsv) by its header (corner, section, vdd, temp;
// liberty optional); the corner is matched by its short name or its Liberty name.
Corner find_corner(const std::string& file, const std::string& corner);

// key value table (flow/strike/bench.tsv)
struct BenchSettings {
    std::map<std::string, std::string> kv;
    std::string path;
    static BenchSettings load(const std::string& path);
    std::string str(const std::string& key) const;
    double num(const std::string& key) const;
};

enum State { kHigh = 0, kLow = 1 };  // struck node high (pulled to VGND) / low (pushed to VPWR)
const char* state_name(int s);

struct StrikePlan {
    SpiceCell cell;
    std::string in_pin, out_pin;
    bool inverting = true;
    Corner corner;
    std::string lib;  // model file
    std::vector<double> taus_ps, charges_fc, amps_ua;
    std::vector<SpiceDevice> probes;  // error devices on the output
    double prop_charge_factor = 2;    // propagated Qcrit bisection over 0..factor x the largest charge
    std::string noise_prefix;        // wrdata files: PREFIX_<state>_<k>.dat
    double t0_ps, tstep_ps, tmax_ps, tmax_per_tr, tstop_min_ps, tail_per_tf, tf_per_tr;
    double noise_ts_ps, noise_len_ps;
    unsigned seed;
    int bisect_steps;
    double max_points_factor;  // a transient may take this many times tstop/tmax accepted time points
    double tstop_ps(double tau) const;
    double tmax_for(double tau) const;
    long max_points(double tstop_ps, double tmax_ps) const;  // the `stop after` count of one transient
    double noise_start_ps() const;  // after the longest strike run, so strikes see no noise breakpoints
};

// After every transient the deck echoes "T tag state i k value limit npts early" (tag R strike: i
// tau index, k charge index, value fC; B/P bisection: k step, value fC; N noise: i amplitude index,
// value uA; limit: the accepted points it may take) and quits when the transient ended before its
// stop time or took more than limit points (early 1; ngspice's `stop after` sits at limit + 1).
std::string write_deck(const StrikePlan& p);

}  // namespace mbg
