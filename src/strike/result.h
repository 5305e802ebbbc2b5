// Results of the strike bench: switching time from the threshold crossings, Qcrit per rise
// constant from the charge grid, failed time of the noise runs from the written waveforms.
#pragma once
#include <string>
#include <vector>

namespace mbg {

// Time past the threshold between strike time t0 and tstop, given the crossing times in order
// (negative = no such crossing). `open` is set when the node is still past it at tstop.
double switching_time(const std::vector<double>& cross, double tstop, bool* open);

struct QcritEdge {
    double lo = -1;       // largest swept charge below the first upset (-1: the first charge upset)
    double hi = -1;       // first swept charge with switching time > 0 (-1: none upset)
    bool monotonic = true;  // no zero switching time above the first upset
};
// tsw[i] is the switching time at charges[i] (ascending).
QcritEdge qcrit_edge(const std::vector<double>& charges, const std::vector<double>& tsw);

// The most accepted time points one transient took (timepoints_max) and the largest share of its own
// limit one took (timepoint_share_max): the limits differ with the rise constant, so the two need not
// be one transient's. points[i] of limits[i]; none: both 0.
struct PointTally {
    long points = 0;
    double share = 0;
};
PointTally point_tally(const std::vector<long>& points, const std::vector<long>& limits);

// The longest switching time of each sweep (by_tau[state][tau], over the charges) and of the whole
// run with where it was (the first on a tie; none upset: tsw 0, tau and charge -1).
// tsw[state][tau][charge].
struct TswMax {
    std::vector<std::vector<double>> by_tau;
    double tsw = 0;
    int state = 0;
    long tau = -1, charge = -1;
};
TswMax tsw_max(const std::vector<std::vector<std::vector<double>>>& tsw);

// Sum of intervals where the node is past vh (below it when high) within [from, to], with linear
// interpolation between the written points. File: wrdata "time value" rows.
double failed_time(const std::string& file, double from, double to, double vh, bool high);

}  // namespace mbg
