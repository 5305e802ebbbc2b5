// Small text helpers shared by the readers of our data files.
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
// Writes every file of a set only when all are ready: each goes to PATH.tmp first and is
// renamed at the end; on failure the temporaries are removed and nothing is left behind.
void write_files_atomically(const std::vector<std::pair<std::string, std::string>>& files);
}  // namespace mbg
