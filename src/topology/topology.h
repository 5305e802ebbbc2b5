// Cell topology descriptions (topologies/*.topo) and their expansion at one drive strength into
// a flat netlist of devices. Everything downstream (placement, CDL, Verilog) derives from it.
#pragma once
#include <map>
#include <utility>
#include <string>
#include <vector>

namespace mbg {

enum class DevType { nfet, pfet };

struct Device {
    std::string name;  // MN, MPE ...
    DevType type;
    std::string drain, gate, source;
    double w = 0;   // width of one finger, um
    int nf = 1;     // fingers
    std::string half;  // bot, top, split (fingers shared) or any (placer chooses)
    std::string role;  // main, replica, error_l, error_h, fold
};

struct Pin {
    std::string name;
    std::string dir;  // input, output
};

struct Netlist {
    std::string cell, kind, style;
    int drive = 1;
    std::vector<Pin> pins;                 // signal pins, in file order
    std::vector<std::string> functions;    // "Y = !A"
    std::vector<Device> devices;
    std::vector<std::string> supply_pins() const { return {"VGND", "VNB", "VPB", "VPWR"}; }
};

struct Topology {
    std::string path, kind, style, name_pattern;
    std::vector<int> drives;
    std::vector<Pin> pins;
    std::vector<std::string> functions;
    std::map<std::string, double> params;
    struct DevLine {
        std::string name, type, d, g, s, w, nf, half, role;
        int line = 0;
    };
    std::vector<DevLine> devs;

    static Topology parse(const std::string& path);
    Netlist expand(int drive) const;
    std::string cell_name(int drive) const;
};

// Finger count expression: an integer, "D", "k*D", "D/m" or "k*D/m"; ceiling, at least 1.
int eval_fingers(const std::string& expr, int drive);

// The release-1 set: every topology named in topologies/release1.list.
std::vector<Topology> load_release(const std::string& celldir);

// The drive D of a name made from a pattern with one {D} (sky130_fd_sc_hd__inv_{D}, pst_inv_{D}):
// inv_4 -> 4; 0 when the name is not the pattern's (a drive of 1 to 3 digits, no leading zero).
int pattern_drive(const std::string& pattern, const std::string& name);

// The topology and drive a cell name stands for (pst_inv_3: inv_pst.topo at drive 3), any drive of
// a topology named in the release list; {nullptr, 0} when no topology's name pattern matches.
std::pair<const Topology*, int> find_cell(const std::vector<Topology>& topos, const std::string& name);

bool is_supply(const std::string& net);
}  // namespace mbg
