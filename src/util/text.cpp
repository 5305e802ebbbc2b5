#include "util/text.h"

#include <fcntl.h>
#include <sys/stat.h>
#include <unistd.h>

#include <cerrno>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <iomanip>
#include <set>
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

namespace {
// A new, empty file beside PATH (PATH.mbgN.TAG) that no other file had: O_EXCL never takes an existing name.
std::string fresh_file(const std::string& path, const std::string& tag) {
    for (int k = 0;; ++k) {
        std::string p = path + ".mbg" + std::to_string(k) + tag;
        int fd = open(p.c_str(), O_WRONLY | O_CREAT | O_EXCL, 0666);
        if (fd >= 0) {
            close(fd);
            return p;
        }
        if (errno != EEXIST) throw Error("cannot write " + path + ": " + std::strerror(errno));
    }
}
}  // namespace

void write_files_atomically(const std::vector<std::pair<std::string, std::string>>& files) {
    std::set<std::string> seen;
    for (auto& f : files)
        if (!seen.insert(f.first).second) throw Error("file " + f.first + " is written twice");
    std::vector<std::string> tmps, baks(files.size());  // bak "": the target did not exist
    auto drop = [](std::vector<std::string>& v) {
        for (auto& t : v)
            if (!t.empty()) std::remove(t.c_str());
    };
    try {
        for (auto& [path, text] : files) {
            tmps.push_back(fresh_file(path, ".tmp"));
            std::ofstream out(tmps.back());
            if (!out || !(out << text) || !(out.flush())) throw Error("cannot write " + path);
        }
    } catch (const Error&) {
        drop(tmps);
        throw;
    }
    // Replace the targets one by one, each existing one moved to a backup first, so that a failure
    // half-way can put back every file it replaced and remove the new ones.
    std::string err;
    size_t done = 0;  // targets replaced so far
    for (; done < files.size(); ++done) {
        const std::string& path = files[done].first;
        std::string& bak = baks[done];
        try {
            struct stat st;
            if (lstat(path.c_str(), &st) == 0) {
                if (!S_ISREG(st.st_mode)) throw Error("cannot write " + path + ": not a regular file");
                bak = fresh_file(path, ".bak");
                if (std::rename(path.c_str(), bak.c_str()) != 0) {
                    int e = errno;
                    std::remove(bak.c_str());
                    errno = e;
                    bak.clear();
                    throw Error("cannot write " + path + ": " + std::strerror(errno));
                }
            }
            if (std::rename(tmps[done].c_str(), path.c_str()) != 0)
                throw Error("cannot write " + path + ": " + std::strerror(errno));
            tmps[done].clear();
        } catch (const Error& e) {
            err = e.what();
            if (!bak.empty() && std::rename(bak.c_str(), path.c_str()) != 0)
                err += "; could not restore " + path + " (kept as " + bak + ")";
            break;
        }
    }
    if (err.empty()) {
        drop(baks);
        return;
    }
    for (size_t j = 0; j < done; ++j) {  // put back what was replaced before the failure
        const std::string& path = files[j].first;
        if (baks[j].empty()) std::remove(path.c_str());
        else if (std::rename(baks[j].c_str(), path.c_str()) != 0)
            err += "; could not restore " + path + " (kept as " + baks[j] + ")";
    }
    drop(tmps);
    throw Error(err);
}
std::string fmt(double v, int prec) {
    std::ostringstream o;
    o << std::setprecision(prec) << v;
    return o.str();
}
}  // namespace mbg
