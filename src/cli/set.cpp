// mazebufgen set: the strike bench (paper section 3) on a Magic-extracted cell: a chain of four
// copies, a double-exponential strike on the first output in both output states, switching time
// and Qcrit over charge x rise constant, uniform noise, the replica check and the output terminals.
#include <sys/stat.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <sstream>

#include "strike/deck.h"
#include "strike/netlist.h"
#include "strike/result.h"
#include "cli/commands.h"
#include "topology/topology.h"
#include "util/error.h"
#include "util/text.h"

namespace mbg {

namespace {
struct Strike {
    double vext = 0, tsw = 0, qin = 0;
    bool open = false, got = false;
};

std::string edge_text(const QcritEdge& e, double first, double last) {
    if (e.hi < 0) return ">" + fmt(last);
    if (e.lo < 0) return "<=" + fmt(first);
    return fmt(e.lo) + "-" + fmt(e.hi);
}

bool exists(const std::string& f) {
    struct stat st;
    return stat(f.c_str(), &st) == 0 && S_ISREG(st.st_mode);
}

void write_text(const std::string& path, const std::string& text) {
    std::ofstream out(path);
    if (!out || !(out << text)) throw Error("cannot write " + path);
}

std::string sh_quote(const std::string& s) {
    std::string q = "'";
    for (char c : s) q += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return q + "'";
}

// A fresh clone has the generated cells (make) but no extraction: extract this one cell with the
// project's own rule (flow/extract.mk: Magic, extresist R + C), nothing else.
void extract_cell(const std::string& cell, const std::string& magdir, const std::string& extract) {
    std::string mag = magdir + "/" + cell + ".mag";
    std::string netlist = extract + "/" + cell + "/" + cell + "_rc.spice";
    if (!exists(mag))
        throw Error("no extracted netlist " + netlist + " and no layout " + mag + " to extract it from (run make first)");
    namespace fs = std::filesystem;
    std::string ext = fs::absolute(extract).lexically_normal().string();
    std::string target = ext + "/" + cell + "/" + cell + "_rc.spice";
    std::cerr << "set: extracting " << cell << " (Magic, this cell only) from " << mag << " into " << ext << "/" << cell
              << " ...\n";
    auto t0 = std::chrono::steady_clock::now();
    std::string cmd = "make -s --no-print-directory -C " + sh_quote(MBG_SOURCE_DIR) + " -f flow/extract.mk " +
                      sh_quote(target) + " CELLDIR=" + sh_quote(fs::absolute(magdir).lexically_normal().string()) +
                      " EXTDIR=" + sh_quote(ext) + " </dev/null 2>&1";
    FILE* pipe = popen(cmd.c_str(), "r");
    if (!pipe) throw Error("cannot start make for the extraction of " + cell);
    std::string said, last;
    char buf[4096];
    while (fgets(buf, sizeof buf, pipe)) said += buf;
    int rc = pclose(pipe);
    for (auto& l : split_on(said, '\n'))
        if (!l.empty()) last = l;
    if (rc != 0 || !exists(target))
        throw Error("extraction of " + cell + " failed" + (last.empty() ? std::string() : ": " + last));
    std::cerr << "set: extracted " << cell << " in "
              << fmt(std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count(), 3) << " s\n";
}
}  // namespace

int cmd_set(const Args& a) {
    std::string cell, corner = "tt", taus, charges, noise, out = "build/set", label, netlist, prop_factor;
    std::string extract = "build/extract", topodir = default_dir("topologies"), magdir = "build/cells";
    std::string corners = default_dir("tech/sky130A/corners.tsv"), benchfile = default_dir("flow/strike/bench.tsv");
    for (size_t i = 0; i < a.size(); ++i) {
        auto val = [&]() -> std::string {
            if (i + 1 >= a.size()) throw Error("option " + a[i] + " needs a value");
            return a[++i];
        };
        if (a[i] == "--cell") cell = val();
        else if (a[i] == "--corner") corner = val();
        else if (a[i] == "--taus") taus = val();
        else if (a[i] == "--charges") charges = val();
        else if (a[i] == "--noise") noise = val();
        else if (a[i] == "--prop-factor") prop_factor = val();
        else if (a[i] == "--extract") extract = val();
        else if (a[i] == "--netlist") netlist = val();
        else if (a[i] == "--label") label = val();
        else if (a[i] == "--out") out = val();
        else if (a[i] == "--topologies") topodir = val();
        else if (a[i] == "--mag-dir") magdir = val();
        else if (a[i] == "--corners") corners = val();
        else if (a[i] == "--bench") benchfile = val();
        else throw Error("unknown option " + a[i] + " for set");
    }
    if (cell.empty()) throw Error("set needs --cell NAME");

    // any drive of a topology of the release list (its topology says which pins and whether it inverts)
    auto topos = load_release(topodir);
    auto [topo, drive] = find_cell(topos, cell);
    if (!topo) throw Error("unknown cell '" + cell + "': no topology of " + topodir + "/release1.list is named so");
    Netlist nl = topo->expand(drive);
    std::string in_pin, out_pin;
    for (auto& p : nl.pins) (p.dir == "input" ? in_pin : out_pin) = p.name;
    if (in_pin.empty() || out_pin.empty() || nl.functions.size() != 1)
        throw Error(cell + " is not a one-input one-output cell; the strike bench needs a chain of them");

    BenchSettings bs = BenchSettings::load(benchfile);
    Corner cor = find_corner(corners, corner);
    StrikePlan p;
    p.taus_ps = parse_range(taus.empty() ? bs.str("taus_ps") : taus, "--taus", 0.1);
    // default charge and noise ranges scale with the drive (restoring current and node capacitance do)
    auto per_drive = [&](const std::string& key) {
        auto v = parse_range(bs.str(key), bs.path + " " + key, 0);
        for (auto& x : v) x *= drive;
        return v;
    };
    p.charges_fc = charges.empty() ? per_drive("charges_fC_per_drive") : parse_range(charges, "--charges", 0);
    if (noise != "none") p.amps_ua = noise.empty() ? per_drive("noise_uA_per_drive") : parse_range(noise, "--noise", 0);

    const char* pdk = std::getenv("PDK_ROOT");
    if (!pdk || !*pdk) throw Error("PDK_ROOT is not set");
    // the kit's combined library with the benches' devices only (make models: flow/models/subset.py)
    p.lib = default_dir("build/models/sky130.lib.spice");
    if (!exists(p.lib)) throw Error("model file " + p.lib + " not found (make models)");
    if (netlist.empty()) {  // the extraction of the cell, made here when missing (not with --netlist)
        netlist = extract + "/" + cell + "/" + cell + "_rc.spice";
        if (!exists(netlist)) extract_cell(cell, magdir, extract);
    }
    if (!exists(netlist)) throw Error("no netlist " + netlist);

    p.cell = read_subckt(netlist);
    // which extraction was measured (cells change): FNV-1a of the netlist text
    std::string netlist_hash;
    {
        uint64_t h = 14695981039346656037ull;
        for (unsigned char c : read_file(netlist)) h = (h ^ c) * 1099511628211ull;
        std::ostringstream hs;
        hs << std::hex << std::setw(16) << std::setfill('0') << h;
        netlist_hash = hs.str();
    }
    p.cell.path = std::filesystem::absolute(netlist).string();
    for (auto& pin : {in_pin, out_pin})
        if (std::find(p.cell.ports.begin(), p.cell.ports.end(), pin) == p.cell.ports.end())
            throw Error(netlist + ": subcircuit has no port " + pin);
    p.in_pin = in_pin, p.out_pin = out_pin;
    p.inverting = nl.functions[0].find('!') != std::string::npos;
    p.corner = cor;
    p.probes = error_devices(p.cell, out_pin);
    p.t0_ps = bs.num("t_strike_ps"), p.tstep_ps = bs.num("tstep_ps"), p.tmax_ps = bs.num("tmax_ps");
    p.tmax_per_tr = bs.num("tmax_per_tr");
    p.tstop_min_ps = bs.num("tstop_min_ps"), p.tail_per_tf = bs.num("tail_per_tf"), p.tf_per_tr = bs.num("tf_per_tr");
    p.noise_ts_ps = bs.num("noise_ts_ps"), p.noise_len_ps = bs.num("noise_len_ps");
    p.seed = (unsigned)bs.num("noise_seed");
    p.bisect_steps = (int)bs.num("bisect_steps");
    p.max_points_factor = bs.num("max_points_factor");
    if (!(p.max_points_factor > 0)) throw Error(bs.path + ": max_points_factor must be positive");
    p.prop_charge_factor = prop_factor.empty() ? bs.num("prop_charge_factor") : to_double(prop_factor, "--prop-factor");
    if (!(p.prop_charge_factor >= 1)) throw Error("prop_charge_factor (--prop-factor) must be at least 1");
    double min_share = bs.num("replica_min_share");
    int paper_terms = -1;
    {
        BenchSettings paper = BenchSettings::load(default_dir("flow/strike/paper_table2.tsv"));
        auto it = paper.kv.find(nl.kind + "_" + nl.style);
        if (it != paper.kv.end()) paper_terms = to_int(it->second, paper.path);
    }

    if (label.empty()) label = cell + "_" + cor.name;
    std::filesystem::create_directories(out);
    std::string base = out + "/" + label;
    // the session's own folder OUT/work/LABEL: its deck, log and noise waveforms, and whatever ngspice
    // writes into its working folder; runs side by side (make -j) never share one
    std::string run = out + "/work/" + label;
    std::filesystem::create_directories(run);
    p.noise_prefix = std::filesystem::absolute(run + "/" + label + "_noise").string();
    std::string deck = run + "/" + label + ".sp", logf = run + "/" + label + ".log";
    write_text(deck, write_deck(p));

    // one ngspice session; results come back as tagged echo lines
    size_t nt = p.taus_ps.size(), nq = p.charges_fc.size(), na = p.amps_ua.size();
    size_t total = 2 * nt * nq + 4 * nt * (p.bisect_steps + 1) + 2 * na, done = 0, shown = 0;
    size_t bisect_seen = 0;  // transients of the bisection under way, counted as they end
    std::vector<std::vector<std::vector<Strike>>> res(2, std::vector<std::vector<Strike>>(nt, std::vector<Strike>(nq)));
    std::vector<double> itot(2, NAN), ierr(2, NAN);
    std::vector<std::vector<double>> bis_lo(2, std::vector<double>(nt, NAN)), bis_hi = bis_lo;
    std::vector<std::vector<double>> prop_lo = bis_lo, prop_hi = bis_lo;  // the same, on the fourth output
    std::vector<std::vector<bool>> noise_done(2, std::vector<bool>(na, false));
    bool end = false;
    auto t_start = std::chrono::steady_clock::now();
    auto secs = [&] {
        return std::chrono::duration<double>(std::chrono::steady_clock::now() - t_start).count();
    };
    // Progress on stderr: a line at every twentieth of the runs, and while runs end at least every
    // progress_s seconds (a noise run lasts about 20 strike runs, so the last twentieth took a
    // fifth of a sweep), naming the phase.
    const double progress_s = 5;
    double shown_at = 0;
    size_t shown_done = 0;
    std::string phase;  // of the last transient, by its tag
    const std::map<std::string, std::string> phases = {
        {"R", "strikes"}, {"B", "Qcrit bisection"}, {"P", "propagated-Qcrit bisection"}, {"N", "noise"}};
    std::cerr << "set " << label << ": " << total << " runs in one ngspice session (" << deck << ")\n";
    // no waveform of an earlier run may stand in for one this session did not write
    for (int s = 0; s < 2; ++s)
        for (size_t k = 0; k < na; ++k) {
            std::string f = p.noise_prefix + "_" + std::to_string(s) + "_" + std::to_string(k) + ".dat";
            std::error_code ec;
            if (!std::filesystem::remove(f, ec) && ec) throw Error("cannot remove " + f + ": " + ec.message());
        }
    FILE* pipe = popen(("cd " + sh_quote(run) + " 2>&1 && exec ngspice -b " + sh_quote(label + ".sp") + " 2>&1").c_str(), "r");
    if (!pipe) throw Error("cannot start ngspice");
    std::ofstream log(logf);
    std::vector<long> points, limits;  // accepted time points and the limit of every transient, in order
    std::string stopped;        // the transient that ended before its stop time, and why
    bool too_small = false;     // ngspice said "Timestep too small"
    auto run_name = [&](const std::vector<std::string>& f) {
        std::string st = std::string(state_name(to_int(f[2], "T"))) + " state, ";
        size_t i = to_int(f[3], "T");
        std::string tau = i < nt ? "rise constant " + fmt(p.taus_ps[i]) + " ps, " : "";
        if (f[1] == "R") return "strike run: " + st + tau + "charge " + f[5] + " fC";
        if (f[1] == "N") return "noise run: " + st + "amplitude " + f[5] + " uA";
        return std::string(f[1] == "B" ? "Qcrit" : "propagated-Qcrit") + " bisection: " + st + tau + "step " + f[4] +
               " of " + std::to_string(p.bisect_steps) + ", charge " + f[5] + " fC";
    };
    char* lp = nullptr;
    size_t cap = 0;
    while (getline(&lp, &cap, pipe) > 0) {
        std::string line = lp;
        log << line;
        auto f = split_ws(line);
        if (f.empty()) continue;
        if (line.find("Timestep too small") != std::string::npos) too_small = true;
        try {
            if (f[0] == "T" && f.size() != 9) {
                // a transient whose end the deck could not read (no points, no flag): never a result
                std::string said;
                for (auto& w : f) said += (said.empty() ? "" : " ") + w;
                if (stopped.empty()) stopped = "unreadable transient report '" + said + "'";
            } else if (f[0] == "T") {
                auto ph = phases.find(f[1]);
                if (ph != phases.end()) phase = ph->second;
                if (f[1] == "B" || f[1] == "P") ++done, ++bisect_seen;  // its steps count as they end
                long lim = to_int(f[6], "T"), n = (long)to_double(f[7], "T");
                points.push_back(n), limits.push_back(lim);
                // GATE: set_timepoint_limit: more than lim accepted points (the deck stops at lim + 1)
                // GATE: set_timestep_too_small: a transient that ended before its stop time fails
                if (f[8] == "1" && stopped.empty())
                    stopped = run_name(f) + ": " + (n > lim ? "timepoint limit " + f[6] + " reached (" + fmt(p.max_points_factor) + " x tstop/tmax)"
                                                   : too_small ? std::string("timestep too small")
                                                               : "ended at point " + f[7] + " before its stop time");
            } else if (f[0] == "D" && f.size() == 3 + p.probes.size()) {
                int s = to_int(f[1], "D");
                itot[s] = std::fabs(to_double(f[2], "D"));
                double e = 0;
                for (size_t k = 3; k < f.size(); ++k) e += std::fabs(to_double(f[k], "D"));
                ierr[s] = e;
            } else if (f[0] == "R" && f.size() == 10) {
                int s = to_int(f[1], "R");
                size_t it = to_int(f[2], "R"), iq = to_int(f[3], "R");
                if (it >= nt || iq >= nq) continue;
                Strike& r = res[s][it][iq];
                r.vext = to_double(f[4], "R");
                std::vector<double> c;
                for (int k = 5; k < 9; ++k) c.push_back(to_double(f[k], "R") * 1e12);
                r.tsw = switching_time(c, p.tstop_ps(p.taus_ps[it]), &r.open);
                r.qin = std::fabs(to_double(f[9], "R")) * 1e15;
                r.got = true;
                ++done;
            } else if ((f[0] == "B" || f[0] == "P") && f.size() == 5) {  // Qcrit, propagated Qcrit
                auto& lo = f[0] == "B" ? bis_lo : prop_lo;
                auto& hi = f[0] == "B" ? bis_hi : prop_hi;
                int s = to_int(f[1], f[0]);
                size_t it = to_int(f[2], f[0]);
                if (it >= nt) continue;
                lo[s][it] = to_double(f[3], f[0]), hi[s][it] = to_double(f[4], f[0]);
                // bisect_steps + 1 runs in all; fewer ran when the largest charge did not upset
                size_t runs = p.bisect_steps + 1;
                done += runs > bisect_seen ? runs - bisect_seen : 0;
                bisect_seen = 0;
            } else if (f[0] == "N" && f.size() == 3) {
                noise_done[to_int(f[1], "N")][to_int(f[2], "N")] = true;
                ++done;
            } else if (f[0] == "END") {
                end = true;
            }
        } catch (const Error&) {
            // a result line ngspice could not fill ($&vector missing) is caught below as missing
        }
        done = std::min(done, total);
        double now = secs();
        if (done * 20 / std::max<size_t>(total, 1) > shown || (done > shown_done && now - shown_at >= progress_s)) {
            shown = done * 20 / std::max<size_t>(total, 1), shown_done = done, shown_at = now;
            std::cerr << "set " << label << ": " << done << "/" << total << " runs, " << fmt(now, 3) << " s ("
                      << phase << ")\n";
        }
    }
    free(lp);
    int rc = pclose(pipe);
    log.close();
    if (end && rc == 0 && stopped.empty())
        std::cerr << "set " << label << ": ngspice finished, " << fmt(secs(), 3) << " s; reading the " << 2 * na
                  << " noise waveforms, writing the results\n";
    auto fail = [&](const std::string& why) {
        std::cerr << "mazebufgen: set " << label << ": " << why << " (see " << logf << ")\n";
        return 1;
    };
    if (!stopped.empty()) return fail(stopped);
    if (!end || rc != 0) return fail("ngspice did not finish the deck");
    for (int s = 0; s < 2; ++s) {
        if (std::isnan(itot[s])) return fail("no restoring-current result");
        for (size_t it = 0; it < nt; ++it)
            for (size_t iq = 0; iq < nq; ++iq) {
                const Strike& r = res[s][it][iq];
                if (!r.got) return fail("missing strike result");
                // the source must deliver the charge asked for; a silently ignored alter would not
                if (std::fabs(r.qin - p.charges_fc[iq]) > 0.01 * p.charges_fc[iq] + 0.01)
                    return fail("strike delivered " + fmt(r.qin) + " fC instead of " + fmt(p.charges_fc[iq]) + " fC");
            }
        for (size_t it = 0; it < nt; ++it)
            if (std::isnan(bis_lo[s][it]) || std::isnan(prop_lo[s][it])) return fail("missing Qcrit bisection result");
        for (size_t k = 0; k < na; ++k)
            if (!noise_done[s][k]) return fail("missing noise run");
    }

    // results
    double vh = cor.vdd / 2, tn = p.noise_start_ps();
    std::vector<std::vector<double>> failed(2, std::vector<double>(na));
    for (int s = 0; s < 2; ++s)
        for (size_t k = 0; k < na; ++k)
            failed[s][k] = 1e12 * failed_time(p.noise_prefix + "_" + std::to_string(s) + "_" + std::to_string(k) + ".dat",
                                              tn * 1e-12, (tn + p.noise_len_ps) * 1e-12, vh, s == kHigh);

    std::ostringstream strike_csv, qcrit_csv, noise_csv, info_csv;
    strike_csv << "cell,corner,state,tau_ps,q_fC,vext_V,tsw_ps,open,qin_fC\n";
    qcrit_csv << "cell,corner,state,tau_ps,qcrit_lo_fC,qcrit_hi_fC,monotonic,max_tsw_ps,qcrit_bisect_fC,qprop_bisect_fC\n";
    noise_csv << "cell,corner,amp_uA,failed_high_ps,failed_low_ps,failed_ps\n";
    bool any_open = false;
    std::vector<std::vector<QcritEdge>> edges(2, std::vector<QcritEdge>(nt));
    // the longest switching time of each sweep and of the run (src/strike/result.cpp tsw_max)
    std::vector<std::vector<std::vector<double>>> tsws(2, std::vector<std::vector<double>>(nt));
    for (int s = 0; s < 2; ++s)
        for (size_t it = 0; it < nt; ++it)
            for (size_t iq = 0; iq < nq; ++iq) tsws[s][it].push_back(res[s][it][iq].tsw);
    const TswMax tm = tsw_max(tsws);
    const auto& max_by_tau = tm.by_tau;
    double max_tsw = tm.tsw, max_tau = tm.tau < 0 ? 0 : p.taus_ps[tm.tau], max_q = tm.charge < 0 ? 0 : p.charges_fc[tm.charge];
    int max_s = tm.state;
    const PointTally pt = point_tally(points, limits);
    for (int s = 0; s < 2; ++s)
        for (size_t it = 0; it < nt; ++it) {
            std::vector<double> tsw;
            for (size_t iq = 0; iq < nq; ++iq) {
                const Strike& r = res[s][it][iq];
                tsw.push_back(r.tsw);
                strike_csv << label << "," << cor.name << "," << state_name(s) << "," << p.taus_ps[it] << ","
                           << p.charges_fc[iq] << "," << r.vext << "," << r.tsw << "," << r.open << "," << r.qin << "\n";
                any_open |= r.open;
            }
            QcritEdge e = qcrit_edge(p.charges_fc, tsw);
            edges[s][it] = e;
            auto opt = [](double v) { return v < 0 ? std::string() : fmt(v, 6); };
            qcrit_csv << label << "," << cor.name << "," << state_name(s) << "," << p.taus_ps[it] << "," << opt(e.lo)
                      << "," << opt(e.hi) << "," << e.monotonic << "," << max_by_tau[s][it] << ","
                      << opt(bis_hi[s][it] < 0 ? -1 : (bis_lo[s][it] + bis_hi[s][it]) / 2) << ","
                      << opt(prop_hi[s][it] < 0 ? -1 : (prop_lo[s][it] + prop_hi[s][it]) / 2) << "\n";
        }
    for (size_t k = 0; k < na; ++k)
        noise_csv << label << "," << cor.name << "," << p.amps_ua[k] << "," << failed[0][k] << "," << failed[1][k] << ","
                  << failed[0][k] + failed[1][k] << "\n";

    int terms = terminals_on(p.cell, out_pin), topo_terms = 0, topo_finger_terms = 0;
    auto wsum = [&](const std::string& type) {  // total transistor width of one type, um
        double w = 0;
        for (auto& d : p.cell.devices)
            if (d.model.find(type) != std::string::npos) w += d.w;
        return w;
    };
    for (auto& d : nl.devices) {
        topo_terms += (d.drain == out_pin) + (d.source == out_pin);
        topo_finger_terms += d.nf * ((d.drain == out_pin) + (d.source == out_pin));
    }
    std::string replica;
    double share[2];
    for (int s = 0; s < 2; ++s) share[s] = itot[s] > 0 ? ierr[s] / itot[s] : 0;
    if (p.probes.empty()) replica = "no replica (no device between " + out_pin + " and an internal node)";
    // GATE: set_replica_not_effective: either state's error-device share below replica_min_share
    else if (share[0] < min_share || share[1] < min_share)
        replica = "replica not effective: the error devices carry " + fmt(100 * share[0], 3) + "% (high) and " +
                  fmt(100 * share[1], 3) + "% (low) of the restoring current";
    else
        replica = "replica effective: the error devices carry " + fmt(100 * share[0], 3) + "% (high) and " +
                  fmt(100 * share[1], 3) + "% (low) of the restoring current";

    info_csv << "key,value\ncell," << cell << "\nlabel," << label << "\nnetlist," << netlist << "\ncorner," << cor.name
             << "\nsection," << cor.section << "\nvdd_V," << cor.vdd << "\ntemp_C," << cor.temp << "\nstyle," << nl.style
             << "\nnetlist_fnv1a," << netlist_hash << "\nw_nfet_um," << wsum("nfet") << "\nw_pfet_um," << wsum("pfet") << "\nkind," << nl.kind << "\ndrive," << drive << "\nterminals_on_output," << terms << "\nterminals_topology_fingers," << topo_finger_terms
             << "\nterminals_topology," << topo_terms << "\nterminals_paper," << (paper_terms < 0 ? "" : std::to_string(paper_terms))
             << "\nerror_devices," << p.probes.size() << "\ni_restore_high_uA," << itot[0] * 1e6 << "\ni_error_high_uA,"
             << ierr[0] * 1e6 << "\ni_restore_low_uA," << itot[1] * 1e6 << "\ni_error_low_uA," << ierr[1] * 1e6
             << "\nreplica_share_high," << share[0] << "\nreplica_share_low," << share[1]
             << "\nreplica_not_effective," << (replica.rfind("replica not effective", 0) == 0)
             << "\nmax_tsw_ps," << max_tsw << "\nmax_tsw_tau_ps," << max_tau << "\nmax_tsw_q_fC," << max_q
             << "\nmax_tsw_state," << state_name(max_s) << "\nany_open," << any_open
             << "\ntimepoints_max," << pt.points << "\ntimepoint_share_max," << pt.share << "\nruntime_s," << secs() << "\n";
    write_text(base + "_strike.csv", strike_csv.str());
    write_text(base + "_qcrit.csv", qcrit_csv.str());
    write_text(base + "_noise.csv", noise_csv.str());
    write_text(base + "_info.csv", info_csv.str());

    // table on stdout
    std::ostringstream o;
    o << "set " << label << ": " << cell << " at " << cor.name << " (" << cor.section << ", " << cor.vdd << " V, "
      << cor.temp << " C), chain of 4, strike on the first output " << out_pin << ", tf = " << p.tf_per_tr << " tr\n";
    o << "netlist " << netlist << " (fnv1a " << netlist_hash << ")\n";
    o << "terminals on " << out_pin << ": " << terms << " extracted, one per finger (topology: " << topo_finger_terms
      << (terms == topo_finger_terms ? ", the same" : ", DIFFERENT") << "); " << topo_terms << " per device in the topology, paper Table II: "
      << (paper_terms < 0 ? std::string("-") : std::to_string(paper_terms)) << "\n";
    o << "restoring current at Vdd/2: high node " << fmt(itot[0] * 1e6, 4) << " uA, low node " << fmt(itot[1] * 1e6, 4)
      << " uA\n";
    o << replica << "\n";
    o << "Qcrit in fC: grid edge (last charge without upset - first with; * = upset then not again) and bisection ("
      << p.bisect_steps << " halvings of 0.." << fmt(p.charges_fc.back()) << "), charges " << fmt(p.charges_fc.front()) << ":"
      << fmt(p.charges_fc.back()) << " fC; fourth_*: the charge on the first output that flips the fourth (paper Fig. 9)\n";
    o << "  tau_ps  high_node      low_node       max_tsw_high_ps  max_tsw_low_ps  bisect_high  bisect_low"
         "  fourth_high  fourth_low\n";
    for (size_t it = 0; it < nt; ++it) {
        o << "  " << std::setw(6) << p.taus_ps[it];
        for (int s = 0; s < 2; ++s)
            o << "  " << std::setw(13) << std::left
              << edge_text(edges[s][it], p.charges_fc.front(), p.charges_fc.back()) + (edges[s][it].monotonic ? "" : "*")
              << std::right;
        o << "  " << std::setw(15) << fmt(max_by_tau[0][it], 4) << "  " << std::setw(14) << fmt(max_by_tau[1][it], 4);
        for (int s = 0; s < 2; ++s)
            o << "  " << std::setw(11)
              << (bis_hi[s][it] < 0 ? ">" + fmt(p.charges_fc.back()) : fmt((bis_lo[s][it] + bis_hi[s][it]) / 2, 4));
        for (int s = 0; s < 2; ++s)
            o << "  " << std::setw(11)
              << (prop_hi[s][it] < 0 ? ">" + fmt(p.prop_charge_factor * p.charges_fc.back()) : fmt((prop_lo[s][it] + prop_hi[s][it]) / 2, 4));
        o << "\n";
    }
    o << "max switching time " << fmt(max_tsw, 4) << " ps (tau " << max_tau << " ps, " << max_q << " fC, "
      << state_name(max_s) << " node)" << (any_open ? "; some runs ended with the node still upset (open)" : "") << "\n";
    if (na) {
        o << "noise (uniform, a value every " << p.noise_ts_ps << " ps, " << p.noise_len_ps / 1000
          << " ns): failed time in ps\n  amp_uA  high_node  low_node  sum\n";
        for (size_t k = 0; k < na; ++k)
            o << "  " << std::setw(6) << p.amps_ua[k] << "  " << std::setw(9) << fmt(failed[0][k], 4) << "  "
              << std::setw(8) << fmt(failed[1][k], 4) << "  " << fmt(failed[0][k] + failed[1][k], 4) << "\n";
    }
    o << "files: " << base << "_{strike,qcrit,noise,info}.csv; " << fmt(secs(), 3) << " s\n";
    std::cout << o.str();
    return 0;
}

}  // namespace mbg
