// Device-column placer. Fingers go into four device rows (nfet by the bottom VGND rail, pfet on
// each side of the middle VPWR rail, nfet by the top VGND rail). Within a row fingers form
// chains that share diffusion between neighbours of the same net; the nfet and pfet rows of a
// half are aligned so that gates in one column share poly and neighbouring gate contacts
// never carry different nets. The width is the least number of 0.46 um sites that fits.
#pragma once
#include <string>
#include <vector>

#include "topology/topology.h"

namespace mbg {

// One device row of one half. Contact slot k sits on grid column 2(k+1); gate slot j (between
// contacts j and j+1) on column 2j+3.
struct Row {
    std::vector<std::string> contact;  // net at each contact slot, "" = no diffusion there
    std::vector<std::string> gate;     // gate net per gate slot, "" = none
    std::vector<int> finger;           // finger index per gate slot, -1 = none
    std::vector<char> link;            // diffusion continues across gate slot (gate or stretch)
    std::vector<int> island;           // diffusion island id per contact slot (-1 = none)
    double w = 0;                      // finger width of the row (widest finger in it)
    int used() const;                  // contact slots up to the last used one
};

struct Finger {
    int device;  // index into Netlist::devices
    int index;   // finger number within the device
};

struct Half {
    Row n, p;  // n: row by the outer VGND rail, p: row by the middle VPWR rail
    // Grid column of the poly-contact pad of each gate slot (-1 = no gate): the gate's own column
    // 2j+3, or the contact column beside it (2j+2, 2j+4) when the gate slot on that side is free,
    // so that two neighbouring gates of different nets need no stretch between them and a contact
    // column can pass the gate-contact row.
    std::vector<int> pad;
};

struct Placement {
    int sites = 0;
    Half half[2];  // 0 = bottom, 1 = top (mirrored about y = 2.72)
    std::vector<Finger> fingers;
    int columns() const { return 2 * sites; }  // grid columns 0..2*sites (edges excluded)
};

struct Tech;
// dense: rows without stretches where the pads fit beside their gates (assign_pads); otherwise the
// release-1 placement (a stretch between gates of different nets, pads on the gate columns).
Placement place(const Netlist& nl, const Tech& tech, bool dense = true);
// The placements of every split of the devices marked `any` (at most max_out), narrowest first.
std::vector<Placement> place_candidates(const Netlist& nl, const Tech& tech, bool dense, int max_out);
void pad_placement(Placement& pl, int sites);  // widen to a given number of sites
// Chooses the pad columns of a half (fewest pads beside their gate, fewest contact columns
// shut off from the gate-contact row where the n and p contacts carry one signal net). False if
// two pads of different nets cannot be kept 3 columns apart. nopad: gate slots that need no pad
// (their gates reach a pad of the other half through the middle).
bool assign_pads(Half& h, const std::vector<char>* nopad = nullptr);
}  // namespace mbg
