// Small text functions shared by the readers of our data files.
#pragma once
#include <string>
#include <vector>

namespace mbg {
std::vector<std::string> split_ws(const std::string& line);
std::vector<std::string> split_on(const std::string& s, char sep);
std::string strip_comment(const std::string& line);  // drops '#' and what follows
double to_double(const std::string& s, const std::string& what);
int to_int(const std::string& s, const std::string& what);
std::string read_file(const std::string& path);
std::string fmt(double v, int prec = 3);  // a number for messages and reports: prec significant digits
// Writes every file of a set only when all are ready: each goes to a new temporary beside it first,
// then the targets are replaced one by one (an existing one kept as a backup until all are done).
// Two files with one path are refused; on any failure every replaced file is put back and the new
// ones and the temporaries are removed, so the folders end as they were.
void write_files_atomically(const std::vector<std::pair<std::string, std::string>>& files);
}  // namespace mbg
