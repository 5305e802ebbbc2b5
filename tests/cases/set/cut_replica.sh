#!/usr/bin/env bash
# Damaged copy of an extracted strengthening inverter whose replica nets are disconnected.
#   cut_replica.sh [--strip] IN_rc.spice OUT_rc.spice
# A replica net is an internal net (not a .subckt port) on a transistor source/drain: in PST/ST
# it joins the replica transistor (other side on VPWR/VGND, gate on A) to the error transistor
# (other side on the output). The cut moves the replica transistor's terminal off that net onto
# a node of its own (NODE_cut): the replica transistors keep their gates on the input, the
# error transistors stay on the output together with the net's extracted R and C, but no
# current can flow from the replica pull-up/pull-down to the output any more.
# --strip instead deletes both transistors and the net's R and C: what is left is the classic
# pull-up/pull-down with the PST cell's wiring (the poly of the replica gates on A stays).
# --only nfet|pfet cuts only the replica net(s) whose replica transistor is of that type (one
# transistor terminal moved: the smallest cut); the other replica path stays intact.
# For one-stage cells (inverters). Fails (exit 1) if an internal net drives a gate (a stage
# node), if there is no replica net, or a replica net has no replica transistor to cut.
# NOGATE: makes a damaged copy; it fails only on a netlist it cannot cut (bad input).
set -euo pipefail
strip=0 only=
[ "${1:-}" = --strip ] && { strip=1; shift; }
[ "${1:-}" = --only ] && { only=$2; shift 2; case $only in nfet|pfet) ;; *) echo "cut_replica: --only nfet or pfet" >&2; exit 2;; esac; }
in=$1 out=$2
awk -v strip=$strip -v only="$only" '
  function net(n) { sub(/\..*/, "", n); return n }
  FNR == NR {   # pass 1: ports, gate nets, output-side terminals
    if (tolower($1) == ".subckt") { for (i = 3; i <= NF; i++) port[$i] = 1; outnet = $NF }
    if ($1 ~ /^X/) { sd[net($2)] = 1; sd[net($4)] = 1; gate[net($3)] = 1 }
    next
  }
  FNR == 1 {
    for (n in sd) if (!(n in port)) rep[n] = 1
    for (r in rep) { nrep++; if (r in gate) { print "cut_replica: " r " drives a gate: not a one-stage strengthening cell" > "/dev/stderr"; bad = 1; exit 1 } }
    if (nrep == 0) { print "cut_replica: no internal net on a source/drain in " FILENAME > "/dev/stderr"; bad = 1; exit 1 }
  }
  $1 ~ /^X/ {
    a = net($2); b = net($4)
    # replica transistor: one side on a replica net, the other on a port that is not the output
    if (only != "" && (((a in rep) && (b in port) && b != outnet) || ((b in rep) && (a in port) && a != outnet)) && index($6, only) == 0) {
      kept[(a in rep) ? a : b]++   # --only: a replica transistor of the other type stays connected
    }
    else if ((a in rep) && (b in port) && b != outnet) { if (strip) { cut[a]++; next } $2 = $2 "_cut"; cut[a]++ }
    else if ((b in rep) && (a in port) && a != outnet) { if (strip) { cut[b]++; next } $4 = $4 "_cut"; cut[b]++ }
    else if (strip && ((a in rep) || (b in rep))) next
  }
  strip && $1 ~ /^[RC]/ && ((net($2) in rep) || (net($3) in rep)) { next }
  { print }
  END {
    if (bad) exit 1
    for (r in rep) if (!cut[r] && !kept[r]) { print "cut_replica: no replica transistor on " r > "/dev/stderr"; exit 1 }
    for (r in rep) ncut += cut[r] > 0
    if (!ncut) { print "cut_replica: no " only " replica transistor to cut" > "/dev/stderr"; exit 1 }
    for (r in rep) if (cut[r]) printf "cut_replica: %s: %d replica transistor(s) %s\n", r, cut[r], strip ? "and their error transistors removed" : "cut off" > "/dev/stderr"
    for (r in rep) if (kept[r]) printf "cut_replica: %s: %d replica transistor(s) left connected (--only %s)\n", r, kept[r], only > "/dev/stderr"
  }
' "$in" "$in" >"$out"
