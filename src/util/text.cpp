#include "util/text.h"

#include <cstdio>
#include <fstream>
#include <iomanip>
#include <sstream>

#include "util/error.h"

namespace mbg {

std::vector<std::string> split_ws(const std::string& line) {
    std::istringstream in(line);
    std::vector<std::string> out;
    std::string w;
    while (in >> w) out.push_back(w);
    return out;
}

std::vector<std::string> split_on(const std::string& s, char sep) {
    std::vector<std::string> out;
    std::string cur;
    for (char c : s) {
        if (c == sep) {
            out.push_back(cur);
            cur.clear();
        } else {
            cur += c;
        }
    }
    out.push_back(cur);
    return out;
}

std::string strip_comment(const std::string& line) {
    auto p = line.find('#');
    return p == std::string::npos ? line : line.substr(0, p);
}

double to_double(const std::string& s, const std::string& what) {
    try {
        size_t n = 0;
        double v = std::stod(s, &n);
        if (n == s.size()) return v;
    } catch (...) {
    }
    throw Error(what + ": '" + s + "' is not a number");
}

int to_int(const std::string& s, const std::string& what) {
    try {
        size_t n = 0;
        int v = std::stoi(s, &n);
        if (n == s.size()) return v;
    } catch (...) {
    }
    throw Error(what + ": '" + s + "' is not an integer");
}

std::string read_file(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error("cannot read " + path);
    std::ostringstream ss;
    ss << in.rdbuf();
    return ss.str();
}

void write_files_atomically(const std::vector<std::pair<std::string, std::string>>& files) {
    std::vector<std::string> tmps;
    auto cleanup = [&] {
        for (auto& t : tmps) std::remove(t.c_str());
    };
    for (auto& [path, text] : files) {
        std::string tmp = path + ".tmp";
        std::ofstream out(tmp);
        tmps.push_back(tmp);
        if (!out || !(out << text) || !(out.flush())) {
            cleanup();
            throw Error("cannot write " + path);
        }
    }
    for (size_t i = 0; i < files.size(); ++i) {
        if (std::rename(tmps[i].c_str(), files[i].first.c_str()) != 0) {
            cleanup();
            throw Error("cannot write " + files[i].first);
        }
    }
}
std::string fmt(double v, int prec) {
    std::ostringstream o;
    o << std::setprecision(prec) << v;
    return o.str();
}
}  // namespace mbg
