// One function per command; each returns the process exit status.
#pragma once
#include <string>
#include <vector>

namespace mbg {
using Args = std::vector<std::string>;
int cmd_gen(const Args& a);
int cmd_route(const Args& a);
int cmd_set(const Args& a);  // strike bench (src/strike)
std::string default_dir(const std::string& sub);  // tech/, topologies/ beside the sources
}  // namespace mbg
