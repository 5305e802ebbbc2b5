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
    // Grid column of the poly-contact pad of each gate slot (kNoPad, kJoined below): the gate's own column
    // 2j+3, or the contact column beside it (2j+2, 2j+4) when the gate slot on that side is free,
    // so that two neighbouring gates of different nets need no stretch between them and a contact
    // column can pass the gate-contact row.
    std::vector<int> pad;
    bool join = false;  // pads may be kJoined (halves of the column search)
};

struct Placement {
    int sites = 0;
    bool searched = false;  // a half comes from the column search
    Half half[2];  // 0 = bottom, 1 = top (mirrored about y = 2.72)
    std::vector<Finger> fingers;
    int columns() const { return 2 * sites; }  // grid columns 0..2*sites (edges excluded)
};

struct Tech;
// dense: rows without stretches where the pads fit beside their gates (assign_pads); otherwise the
// release-1 placement (a stretch between gates of different nets, pads on the gate columns).
Placement place(const Netlist& nl, const Tech& tech, bool dense = true);
// The placements of every split of the devices marked `any` (at most max_out of the chain placer and
// max_out with a half of the column search), narrowest first.
std::vector<Placement> place_candidates(const Netlist& nl, const Tech& tech, bool dense, int max_out);
void pad_placement(Placement& pl, int sites);  // widen to a given number of sites
// Chooses the pad columns of a half (fewest pads beside their gate, fewest contact columns
// shut off from the gate-contact row where the n and p contacts carry one signal net). False if
// two pads of different nets cannot be kept 3 columns apart. nopad: gate slots that need no pad
// (their gates reach a pad of the other half through the middle).
bool assign_pads(Half& h, const std::vector<char>* nopad = nullptr);

// The pad of a gate slot: its column, kNoPad (no gate, or a top-half gate bridged through the middle
// to the bottom pad) or kJoined (no pad: a poly bar in the gate-contact row joins the gate to the
// gate of the same net before it, so that the contact column between them stays open to li1).
constexpr int kNoPad = -1, kJoined = -2;
// assign_pads' hard rules for the choice c of a gate slot, given the choices a and b of the two
// slots before: 0..2 = pad on column 2j+2+c, 3 = no gate, 4 = joined. gate: the slot has a gate;
// gate1: the slot before has one; same1, same2: the slot's gate net is that of the slot one, two
// before. (A pad beside its gate on the right also needs the next slot free or of its net: the
// caller checks that one slot later.)
bool pad_rule(int c, int a, int b, bool gate, bool gate1, bool same1, bool same2);

// A finger for the placers: gate, source a, drain b, its index in Placement::fingers, its device.
struct SlotFinger {
    std::string gate, a, b;
    int id, device;
};
// Column search (columns.cpp): placements of one half's nfet and pfet fingers of the least width
// (at most max_width gate slots), at most max_out of them, pads assigned; empty if none is found.
std::vector<Half> search_half(const std::vector<SlotFinger>& n, const std::vector<SlotFinger>& p, int max_width,
                              int max_out);
}  // namespace mbg
