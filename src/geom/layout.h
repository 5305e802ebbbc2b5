// Symbolic placement -> rectangles on the kit's layers, in Magic's internal unit (5 nm).
// The router sees the fixed shapes (stripes, gate pads, rails); the writers see everything.
#pragma once
#include <string>
#include <vector>

#include "place/placer.h"
#include "rules/rules.h"

namespace mbg {

constexpr double kUnit = 0.005;  // um per database unit (Magic magscale 1 2)
int to_dbu(double um);

struct Rect {
    int x0 = 0, y0 = 0, x1 = 0, y1 = 0;
    bool overlaps(const Rect& o) const { return x0 < o.x1 && o.x0 < x1 && y0 < o.y1 && o.y0 < y1; }
    bool touches(const Rect& o) const { return x0 <= o.x1 && o.x0 <= x1 && y0 <= o.y1 && o.y0 <= y1; }
    Rect grown(int d) const { return {x0 - d, y0 - d, x1 + d, y1 + d}; }
};
long long dist2(const Rect& a, const Rect& b);  // squared euclidean gap, 0 when touching

enum class Lyr { nwell, ndiff, pdiff, ngate, pgate, poly, licon, li, mcon, met1, count };
const char* lyr_name(Lyr l);

struct Shape {
    Lyr layer;
    Rect r;
    int net = -1;    // index into Layout::nets, -1 for none
    int group = -1;  // shapes of one net joined below the routing layers (diffusion island)
    bool keepout = false;  // stands for a neighbour's shape at abutment; never written
};

struct Label {
    std::string net;
    Lyr layer;
    Rect r;
};

struct Layout {
    std::string cell;
    int width = 0, height = 0;  // dbu
    std::vector<std::string> nets;
    std::vector<Shape> shapes;
    std::vector<Label> labels;
    int net_id(const std::string& n);  // adds the net if new
    int find_net(const std::string& n) const;
};

// Grid geometry of the routing tracks (from the template).
struct Grid {
    int cols = 0, rows = 0;  // nodes c = 1..cols-1 are usable, r = 0..rows-1
    int pitch_x = 0, pitch_y = 0, row0 = 0;
    int x(int c) const { return c * pitch_x; }
    int y(int r) const { return row0 + r * pitch_y; }
    static Grid make(const Placement& pl, const Tech& tech);
};

// The lvtn band of a cell W x H (dbu), both halves: clear of the VGND edges by lvtn_bot, edge to
// edge in x up to lvtn_side_top, and up to lvtn_top from lvtn_inset off the left and right edges.
std::vector<Rect> lvtn_band(int W, int H, const Tech& tech);

// Fixed shapes of a placed cell: rails, wells, diffusion, gates, contacts, li stripes, pads.
Layout fixed_layout(const Netlist& nl, const Placement& pl, const Tech& tech);
}  // namespace mbg
