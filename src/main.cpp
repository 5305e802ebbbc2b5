// mazebufgen command line: parse, dispatch, exit codes (0 ok, 1 a net could not be routed, 2 bad input).
#include <iostream>

#include "cli/commands.h"
#include "util/error.h"

static const char* kUsage =
    "usage: mazebufgen gen (--all | --kind K [--style S] [--drives 1,2,4] | --cell NAME[,NAME]) --out DIR [--topologies DIR] [--specify FILE] [--tech DIR] [--verbose]\n"
    "       mazebufgen route FILE.sym [--trace] [--tech DIR]\n"
    "       mazebufgen set --cell NAME [--corner tt] [--taus 2:30:2] [--charges A:B:S] [--noise A:B:S|none]\n"
    "                      [--prop-factor F] [--bench FILE] [--extract DIR | --netlist FILE_rc.spice [--label L]] [--mag-dir DIR]\n"
    "                      [--topologies DIR] [--out DIR]\n"
    "                      (ps, fC, uA; defaults in flow/strike/bench.tsv, corners in tech/sky130A/corners.tsv; a cell with no\n"
    "                      netlist in --extract (build/extract) is first extracted by Magic from --mag-dir/NAME.mag (build/cells))\n"
    "       mazebufgen CMD --help    this text\n";

int main(int argc, char** argv) {
    if (argc < 2) {
        std::cerr << kUsage;
        return 2;
    }
    std::string cmd = argv[1];
    mbg::Args args(argv + 2, argv + argc);
    for (auto& x : args)
        if (x == "--help" || x == "-h") {
            std::cout << kUsage;
            return 0;
        }
    try {
        if (cmd == "gen") return mbg::cmd_gen(args);
        if (cmd == "route") return mbg::cmd_route(args);
        if (cmd == "set") return mbg::cmd_set(args);
        if (cmd == "--help" || cmd == "help") {
            std::cout << kUsage;
            return 0;
        }
        std::cerr << "mazebufgen: unknown command '" << cmd << "'\n" << kUsage;
        return 2;
    } catch (const mbg::RouteFailure& e) {
        std::cerr << "mazebufgen: route failed: " << e.what() << "\n";
        return 1;
    } catch (const mbg::Error& e) {
        std::cerr << "mazebufgen: error: " << e.what() << "\n";
        return 2;
    }
}
