// mazebufgen route FILE.sym [--trace]: re-routes a symbolic layout and prints every net's path.
#include <iostream>

#include "cell/build.h"
#include "cli/commands.h"
#include "util/error.h"

namespace mbg {

int cmd_route(const Args& a) {
    std::string path, techdir = default_dir("tech/sky130A");
    bool trace = false;
    for (size_t i = 0; i < a.size(); ++i) {
        if (a[i] == "--trace") trace = true;
        else if (a[i] == "--tech" && i + 1 < a.size()) techdir = a[++i];
        else if (!a[i].empty() && a[i][0] != '-' && path.empty()) path = a[i];
        else throw Error("unknown argument " + a[i] + " for route");
    }
    if (path.empty()) throw Error("route needs a .sym file");
    Tech tech = Tech::load(techdir);
    SymCell s = read_sym(path);
    BuiltCell b = reroute(s, tech, trace);
    if (trace) std::cout << trace_sym(b.sym, b.fixed, b.grid);
    int paths = 0;
    for (auto& n : b.sym.routes.nets) paths += (int)n.paths.size();
    std::cout << b.sym.nl.cell << ": " << b.sym.routes.nets.size() << " nets routed in " << paths << " paths, "
              << b.sym.routes.ripups << " rip-ups\n";
    return 0;
}
}  // namespace mbg
