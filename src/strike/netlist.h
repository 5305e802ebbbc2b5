// Reader for a Magic-extracted subcircuit (NAME_rc.spice): ports and transistor lines, enough to
// build the strike chain, find the devices that restore the output and count output terminals.
#pragma once
#include <string>
#include <vector>

namespace mbg {

struct SpiceDevice {
    std::string name;              // X0, X1 ...
    std::string d, g, s, b, model;  // extracted node names (e.g. Y.t3), model subcircuit
    double w = 0;                   // w= in um (0 if absent)
};

struct SpiceCell {
    std::string name, path;
    std::vector<std::string> ports;  // in .subckt order
    std::vector<SpiceDevice> devices;
};

SpiceCell read_subckt(const std::string& path);
// Extracted node name to its net: "Y.t3" -> "Y", "a_153_618.t0" -> "a_153_618".
std::string net_of(const std::string& node);
// Transistor source/drain terminals on a net, one per extracted finger (paper Table II counts
// transistors: at drive 1 every device is one finger; at drive D compare with the topology's fingers).
int terminals_on(const SpiceCell& c, const std::string& net);
// The error devices of the strengthening styles: one source/drain on the output net, the other on
// an internal net (the replica node); the replica path restores the output through them.
std::vector<SpiceDevice> error_devices(const SpiceCell& c, const std::string& out);

}  // namespace mbg
