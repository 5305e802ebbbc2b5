#include "strike/netlist.h"

#include <algorithm>
#include <fstream>

#include "util/error.h"
#include "util/text.h"

namespace mbg {

std::string net_of(const std::string& node) { return node.substr(0, node.find('.')); }

SpiceCell read_subckt(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error("cannot read " + path);
    SpiceCell c;
    c.path = path;
    std::string line;
    bool inside = false;
    while (std::getline(in, line)) {
        auto f = split_ws(line);
        if (f.empty()) continue;
        std::string key = f[0];
        std::transform(key.begin(), key.end(), key.begin(), ::tolower);
        if (key == ".subckt") {
            if (inside || f.size() < 3) throw Error(path + ": unexpected .subckt line");
            inside = true;
            c.name = f[1];
            for (size_t i = 2; i < f.size() && f[i].find('=') == std::string::npos; ++i) c.ports.push_back(f[i]);
        } else if (key == ".ends") {
            if (!inside) throw Error(path + ": .ends without .subckt");
            return c;
        } else if (inside && (key[0] == 'x')) {
            if (f.size() < 6) throw Error(path + ": short device line '" + line + "'");
            SpiceDevice d{f[0], f[1], f[2], f[3], f[4], f[5]};
            for (size_t i = 6; i < f.size(); ++i)
                if (f[i].rfind("w=", 0) == 0) d.w = to_double(f[i].substr(2), path + " w=");
            c.devices.push_back(d);
        } else if (key[0] == '+') {
            throw Error(path + ": continuation lines are not expected in an extracted netlist");
        }
    }
    throw Error(path + (inside ? ": no .ends" : ": no .subckt"));
}

int terminals_on(const SpiceCell& c, const std::string& net) {
    int n = 0;
    for (auto& d : c.devices) n += (net_of(d.d) == net) + (net_of(d.s) == net);
    return n;
}

std::vector<SpiceDevice> error_devices(const SpiceCell& c, const std::string& out) {
    auto is_port = [&](const std::string& net) {
        return std::find(c.ports.begin(), c.ports.end(), net) != c.ports.end();
    };
    std::vector<SpiceDevice> r;
    for (auto& d : c.devices) {
        std::string a = net_of(d.d), b = net_of(d.s);
        if ((a == out && !is_port(b)) || (b == out && !is_port(a))) r.push_back(d);
    }
    return r;
}

}  // namespace mbg
