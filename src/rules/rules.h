// The rule table (tech/<pdk>/rules.tsv) and the cell template (tech/<pdk>/template.tsv):
// every design rule and template dimension comes from these files, never from C++ constants.
#pragma once
#include <map>
#include <string>

namespace mbg {
class Table {
public:
    static Table load(const std::string& path);
    double get(const std::string& name) const;  // throws naming the file when missing
    bool has(const std::string& name) const { return values_.count(name) != 0; }
    const std::map<std::string, double>& all() const { return values_; }
    void set(const std::string& name, double v) { values_[name] = v; }  // tests: a value just past a limit

private:
    std::string path_;
    std::map<std::string, double> values_;
};

struct DeviceModel {
    std::string model, magic_type;
    double l = 0;
};

struct Tech {
    Table rules;
    Table tmpl;
    std::map<std::string, DeviceModel> devices;  // "nfet", "pfet"
    const DeviceModel& device(const std::string& kind) const;
    static Tech load(const std::string& techdir);
};
}  // namespace mbg
