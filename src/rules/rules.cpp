#include "rules/rules.h"

#include <fstream>

#include "util/error.h"
#include "util/text.h"

namespace mbg {

Table Table::load(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error("cannot read rule table " + path);
    Table t;
    t.path_ = path;
    std::string line;
    int n = 0;
    while (std::getline(in, line)) {
        ++n;
        if (line.empty() || line[0] == '#') continue;
        auto f = split_on(line, '\t');
        if (f.size() < 2) throw Error(path + ":" + std::to_string(n) + ": expected NAME<TAB>VALUE");
        t.values_[f[0]] = to_double(f[1], path + ":" + std::to_string(n));
    }
    return t;
}

double Table::get(const std::string& name) const {
    auto it = values_.find(name);
    if (it == values_.end()) throw Error(path_ + " has no entry '" + name + "'");
    return it->second;
}

const DeviceModel& Tech::device(const std::string& kind) const {
    auto it = devices.find(kind);
    if (it == devices.end()) throw Error("devices.tsv has no device kind '" + kind + "'");
    return it->second;
}

Tech Tech::load(const std::string& techdir) {
    Tech t{Table::load(techdir + "/rules.tsv"), Table::load(techdir + "/template.tsv"), {}};
    std::string path = techdir + "/devices.tsv";
    std::ifstream in(path);
    if (!in) throw Error("cannot read " + path);
    std::string line;
    while (std::getline(in, line)) {
        if (line.empty() || line[0] == '#') continue;
        auto f = split_on(line, '\t');
        if (f.size() != 4) throw Error(path + ": expected KIND<TAB>MODEL<TAB>MAGIC<TAB>L");
        t.devices[f[0]] = {f[1], f[2], to_double(f[3], path)};
    }
    return t;
}
}  // namespace mbg
