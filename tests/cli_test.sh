#!/usr/bin/env bash
# Command-line behaviour: bad input gets one line, exit 2 and no files; an unroutable net
# exits 1 naming the net; any failing gen leaves --out as it was; gen --all writes 24 cells and
# their datasheets; route --trace prints every net.
# NOGATE: the bad-argument, atomic-write and trace checks hold no limit (a tool's behaviour on bad
# arguments); an input file missing or garbled is the gate cli_input_refused (refusal below), the
# datasheet checks are the gates cli_datasheet_* (md_* below).
set -u
BIN=${1:-build/mazebufgen}
ROOT=$(cd "$(dirname "$0")/.." && pwd)
T=$(mktemp -d)
trap 'rm -rf "$T"' EXIT
# the gate cases below are recorded in build/gates/results/cli.tsv (runner "cli"), emptied here
[ -n "${GATES_NORECORD:-}" ] || python3 "$ROOT/tests/gates/record.py" cli --start
pass=0 fail=0
ok() { pass=$((pass + 1)); }
bad() { fail=$((fail + 1)); echo "FAIL: $*"; }
results=()  # "gate<TAB>case<TAB>expect<TAB>got", recorded at the end in one process
record() {  # GATE CASE EXPECT GOT
  echo "case $1 $2: expect $3, got $4"
  results+=("$1"$'\t'"$2"$'\t'"$3"$'\t'"$4")
  [ "$3" = "$4" ] && ok || bad "gate $1 case $2: expected $3, the gate decided $4"
}
# refusal CASE EXPECT PATTERN OUT COMMAND...: a case of cli_input_refused (an input file missing or
# garbled; its copy's first line says it is a deliberate test bug): got fail on the refusal, pass on
# exit 0; any other outcome is no decision (bad, not recorded)
refusal() {
  local name=$1 expect=$2 pat=$3 out=$4; shift 4
  "$@" >/dev/null 2>"$T/err"
  local rc=$? got
  # GATE: cli_input_refused: exit 2, one stderr line naming the fault, no --out made; the intact file: exit 0
  if [ $rc -eq 0 ]; then got=pass
  elif [ $rc -eq 2 ] && [ "$(wc -l <"$T/err")" -eq 1 ] && grep -q -- "$pat" "$T/err" && [ ! -e "$out" ]; then got=fail
  else bad "cli_input_refused $name: status $rc, '$(cat "$T/err")' (want 2, one line naming '$pat', no '$out')"; return; fi
  record cli_input_refused "$name" "$expect" $got
}

# expect_error STATUS PATTERN -- args: exit status, one stderr line containing PATTERN, no --out made
expect_error() {
  local want=$1 pat=$2; shift 2
  local out="$T/out_$RANDOM"
  "$BIN" "$@" --out "$out" 2>"$T/err" >/dev/null
  local rc=$?
  [ $rc -eq "$want" ] || { bad "$* -> status $rc, want $want"; return; }
  [ "$(wc -l <"$T/err")" -eq 1 ] || { bad "$* -> more than one line: $(cat "$T/err")"; return; }
  grep -q -- "$pat" "$T/err" || { bad "$* -> '$(cat "$T/err")' does not name '$pat'"; return; }
  [ ! -e "$out" ] || { bad "$* -> made $out: $(ls -A "$out")"; return; }
  ok
}
expect_error 2 "unknown style 'bogus'" gen --style bogus --kind inv --drives 1
expect_error 2 "unknown kind 'nand'" gen --style pst --kind nand
expect_error 2 "drive 0" gen --style pst --kind inv --drives 0
expect_error 2 "drive 2 is not offered" gen --kind tie --drives 1,2
expect_error 2 "drive 40 is above the largest" gen --style pst --kind inv --drives 1,40
expect_error 2 "the widest cell whose diffusion" gen --kind clkbuf --drives 32
expect_error 2 "malformed drive list" gen --style pst --kind inv --drives 1,,2
expect_error 2 "not an integer" gen --style pst --kind inv --drives 1,x
expect_error 2 "needs --kind" gen
expect_error 2 "drive 1 is given twice" gen --style pst --kind inv --drives 1,1
expect_error 2 "drive 2 is given twice" gen --style pst --kind inv --drives 2,1,2

# a topology whose devices of one type differ in finger width: the rows draw one width, so refuse
# (the copy as committed is drawn)
mkdir -p "$T/mixw" && cp "$ROOT"/topologies/* "$T/mixw/"
refusal topology_intact pass "" "$T/mixw_ok" "$BIN" gen --topologies "$T/mixw" --style pst --kind inv --drives 1 --out "$T/mixw_ok"
{ echo "# a deliberate test bug (tests/cli_test.sh): MNR's fingers 0.42 wide, MN's wn"
  sed 's#^dev MNR nfet nL A    VGND wn D/2#dev MNR nfet nL A    VGND 0.42 D/2#' "$ROOT/topologies/inv_pst.topo"; } >"$T/mixw/inv_pst.topo"
grep -q "VGND 0.42 D/2" "$T/mixw/inv_pst.topo" || bad "mixed-width case: sed found nothing to change"
refusal topology_finger_widths_differ fail "nfet finger widths differ (MN .*, MNR 0.42)" "$T/mixw_out" \
  "$BIN" gen --topologies "$T/mixw" --style pst --kind inv --drives 1 --out "$T/mixw_out"

# --help on any command: usage on stdout, status 0, nothing run
for c in gen route set; do
  h=$("$BIN" $c --help 2>&1); [ $? -eq 0 ] && grep -q "mazebufgen $c" <<<"$h" && ok || bad "$c --help"
done

# a failure after some cells were built leaves none of them behind
"$BIN" gen --kind clkbuf --drives 4,32 --out "$T/partial" 2>/dev/null  # 32: wider than max_sites
[ ! -e "$T/partial" ] && ok || bad "partial files left after a failing drive"

# a topology that cannot be routed (a pin no device touches): exit 1 naming it, no folder made
mkdir -p "$T/nopin" && cp "$ROOT"/topologies/* "$T/nopin/"
sed -i 's/^pin Y output$/pin Y output\npin Z input/' "$T/nopin/inv_pst.topo"
grep -q "^pin Z input" "$T/nopin/inv_pst.topo" || bad "unroutable case: sed found nothing to change"
"$BIN" gen --topologies "$T/nopin" --style pst --kind inv --drives 1 --out "$T/new/a/b" 2>"$T/err"
[ $? -eq 1 ] && grep -q "pin Z has no li1 node" "$T/err" && [ ! -e "$T/new" ] && ok || bad "unroutable pin: $(cat "$T/err")"

# An existing --out with files of its own stays byte for byte as it was after any failing gen,
# also one that fails half-way through replacing files (a folder where pst_inv_2.lef goes: the
# files of pst_inv_1 and the first of pst_inv_2 are in place by then and must be put back).
K="$T/keep"
"$BIN" gen --style pst --kind inv --drives 1 --out "$K" 2>/dev/null || bad "gen pst_inv_1 into $K"
for f in "$K"/pst_inv_1.*; do echo "# edited" >>"$f"; done  # so that a fresh gen would differ
echo "mine" >"$K/note.txt"
mkdir "$K/pst_inv_2.lef" && echo "inside" >"$K/pst_inv_2.lef/x"
cp -a "$K" "$T/keep.ref"
same() { diff -r "$K" "$T/keep.ref" >/dev/null && [ "$(ls -A "$K" | wc -l)" -eq 8 ]; }
"$BIN" gen --style bogus --kind inv --drives 1 --out "$K" 2>"$T/err"
[ $? -eq 2 ] && same && ok || bad "unknown style changed $K: $(cat "$T/err")"
"$BIN" gen --style pst --kind inv --drives 1,1 --out "$K" 2>"$T/err"
[ $? -eq 2 ] && same && ok || bad "repeated drive changed $K: $(cat "$T/err")"
"$BIN" gen --topologies "$T/nopin" --style pst --kind inv --drives 1 --out "$K" 2>"$T/err"
[ $? -eq 1 ] && same && ok || bad "route failure changed $K: $(cat "$T/err")"
"$BIN" gen --style pst --kind inv --drives 1,2 --out "$K" 2>"$T/err"
[ $? -eq 2 ] && grep -q "cannot write .*pst_inv_2.lef" "$T/err" && same && ok || bad "half-way failure changed $K: $(cat "$T/err")"
# ... and once the way is clear, gen replaces its own files and keeps the others
rm -r "$K/pst_inv_2.lef"
"$BIN" gen --style pst --kind inv --drives 1,2 --out "$K" 2>/dev/null
[ $? -eq 0 ] && cmp -s "$K/note.txt" "$T/keep.ref/note.txt" && ! grep -q "# edited" "$K"/pst_inv_1.* &&
  [ "$(ls -A "$K" | wc -l)" -eq 13 ] && ok || bad "gen into an existing folder: $(ls -A "$K")"

# route: missing, corrupt, truncated .sym (the intact one: route_sym_intact below, after gen --all)
refusal route_sym_missing fail "cannot read $T/none.sym" "" "$BIN" route "$T/none.sym"
printf '# a deliberate test bug (tests/cli_test.sh): not a .sym\nhello\n' >"$T/bad.sym"
refusal route_sym_corrupt fail "$T/bad.sym:2: not a .sym" "" "$BIN" route "$T/bad.sym"
{ echo "# a deliberate test bug (tests/cli_test.sh): tests/cases/sym/blocked_output.sym cut after 12 lines"
  head -12 "$ROOT/tests/cases/sym/blocked_output.sym"; } >"$T/trunc.sym"
refusal route_sym_truncated fail "$T/trunc.sym: truncated" "" "$BIN" route "$T/trunc.sym"

# the only way for Y is blocked: exit 1 naming the net, nothing printed on stdout
"$BIN" route "$ROOT/tests/cases/sym/blocked_output.sym" >"$T/o" 2>"$T/err"
[ $? -eq 1 ] && grep -q "net Y cannot be routed" "$T/err" && [ ! -s "$T/o" ] && ok || bad "blocked track: $(cat "$T/err")"

# the whole release
"$BIN" gen --all --out "$T/cells" 2>"$T/log"
[ $? -eq 0 ] && ok || bad "gen --all failed: $(tail -1 "$T/log")"
n=$(ls "$T/cells"/*.sym 2>/dev/null | wc -l)
[ "$n" -eq 24 ] && ok || bad "gen --all wrote $n .sym files, want 24"
for ext in cdl v; do
  [ "$(ls "$T/cells"/*.$ext | wc -l)" -eq 24 ] && ok || bad "gen --all: .$ext count"
done
[ -z "$(ls "$T/cells" | grep '\.tmp$')" ] && ok || bad "temporary files left"
refusal route_sym_intact pass "" "" "$BIN" route "$T/cells/pst_inv_1.sym"

# Every cell's datasheet: its sites as the .sym and the LEF have them; its area and the kit cell's
# as its committed datasheet measured them (kit widths from tech/sky130A/kit_sites.tsv, the kit's
# from the kit's extracted layout); one device row per CDL device with its fingers, nets, model,
# W and L; terminals on each output as the CDL has them, with paper Table II; the committed
# simulated figures verbatim (headings one level down).
SW=$(awk -F'\t' '$1 == "site_w" {print $2}' "$ROOT/tech/sky130A/template.tsv")
[ "$(ls "$T/cells"/*.md | wc -l)" -eq 24 ] && ok || bad "gen --all: .md count"
# each check DIR NAME: 0 when DIR/NAME.md agrees (the gates cli_datasheet_*, cases below)
md_sites() {  # GATE: cli_datasheet_sites (the .md's sites = the .sym's = LEF width / site width)
  local d=$1 n=$2 sites lefw
  sites=$(awk '$1 == "sites" {print $2}' "$d/$n.sym")
  lefw=$(awk '$1 == "SIZE" {print $2}' "$d/$n.lef")
  awk -v s="$sites" -v w="$lefw" -v sw="$SW" 'BEGIN { d = s * sw - w; exit !(s > 0 && d < 1e-6 && d > -1e-6) }' &&
    grep -q "^| $n | 2 | $sites | " "$d/$n.md"
}
md_area() {  # GATE: cli_datasheet_area (our area and the kit cell's = the committed datasheet's)
  local d=$1 n=$2 ref area kit ours
  ref="$ROOT/reports/datasheets/$n.md"
  area=$(awk -F' [|] ' '$1 == "| area" {print $3, $4; exit}' "$ref")
  kit=$(grep -o 'Reference: `[^`]*`' "$ref" | tr -d '`' | cut -d' ' -f2)
  ours=$(awk -F' [|] ' -v n="$n" -v k="$kit" '{ sub(/ [|]$/, "") } $1 == "| " n && $2 == 2 {c = $6} $1 == "| " k && $2 == 1 {r = $6} END {print c, r}' "$d/$n.md")
  [ -n "$kit" ] && [ "$ours" = "$area" ] && grep -q "^| twice $kit | 2 | " "$d/$n.md"
}
md_devices() {  # GATE: cli_datasheet_devices (one row per CDL device: fingers, nets, model, W, L)
  awk -v cdl="$1/$2.cdl" '
    BEGIN { while ((getline l < cdl) > 0) { split(l, f, " "); if (f[1] !~ /^X/) continue
              d = substr(f[1], 2); sub(/_[0-9]+$/, "", d); cnt[d]++; key[d] = f[2] " " f[3] " " f[4] " " f[6] " " f[7] " " f[8] } }
    /^## / { dev = $0 == "## Devices"; next }
    dev && /^[|] / && !/^[|] device/ { split($0, c, / *[|] */); rows++
      if (key[c[2]] != c[8] " " c[9] " " c[10] " " c[4] " w=" c[5] " l=" c[6] || cnt[c[2]] != c[7]) bad++; delete cnt[c[2]] }
    END { for (d in cnt) bad++; exit !(rows > 0 && bad == 0) }' "$1/$2.md"
}
md_terminals() {  # GATE: cli_datasheet_terminals (per device, per finger as the CDL has them; paper Table II)
  local d=$1 n=$2 kind style paper p want
  read -r kind style <<<"$(awk '$1 == "cell" {print $4, $6}' "$d/$n.sym")"
  paper=$(awk -v k="${kind}_$style" '$1 == k {print $2}' "$ROOT/flow/strike/paper_table2.tsv")
  for p in $(awk '$1 == "pin" && $3 == "output" {print $2}' "$d/$n.sym"); do
    want=$(awk -v p="$p" -v paper="${paper:--}" '/^X/ { t = ($2 == p) + ($4 == p); fin += t; if ($1 ~ /_0$/) dev += t }
      END { print "| " p " | " dev " | " fin " | " paper " |" }' "$d/$n.cdl")
    grep -qxF "$want" "$d/$n.md" || return 1
  done
}
md_figures() {  # GATE: cli_datasheet_figures (the committed simulated figures verbatim, from NAME's own)
  local d=$1 n=$2 ref="$ROOT/reports/datasheets/$2.md"
  [ -f "$ref" ] && grep -q "^Copied verbatim from \`reports/datasheets/$n.md\` " "$d/$n.md" || return 1
  sed '1d' "$ref" | sed '/./,$!d' | sed 's/^#/##/' >"$T/want.md"
  sed '1,/^Copied verbatim from `reports\/datasheets\//d' "$d/$n.md" | sed '1d' >"$T/got.md"
  cmp -s "$T/want.md" "$T/got.md"
}
for md in "$T/cells"/*.md; do
  n=$(basename "$md" .md)
  md_sites "$T/cells" "$n" && ok || bad "$n.md: sites ($(awk '$1 == "sites" {print $2}' "$T/cells/$n.sym"), LEF $(awk '$1 == "SIZE" {print $2}' "$T/cells/$n.lef"))"
  md_area "$T/cells" "$n" && ok || bad "$n.md: area and kit cell differ from reports/datasheets/$n.md"
  md_devices "$T/cells" "$n" && ok || bad "$n.md: device table does not match $n.cdl"
  md_terminals "$T/cells" "$n" && ok || bad "$n.md: terminals on the output: $(grep -A4 '^## Terminals' "$md" | tail -1)"
  md_figures "$T/cells" "$n" && ok || bad "$n.md: simulated figures are not those of reports/datasheets/$n.md"
done
# Gate cases (tests/gates/cases.tsv, runner "cli"): pst_inv_1's datasheet with one
# value changed must fail its check, the unchanged one pass; recorded with tests/gates/record.py.
mdcase() {  # GATE CHECK CASE EXPECT SED [CELL]: CELL (pst_inv_1) with SED applied to its .md (one value), CHECK decides
  local gate=$1 check=$2 name=$3 expect=$4 ex=$5 c=${6:-pst_inv_1} D="$T/mdcase"
  rm -rf "$D" && mkdir -p "$D" && cp "$T/cells/$c".* "$D/"
  [ -z "$ex" ] || { sed -i "$ex" "$D/$c.md"; ! cmp -s "$D/$c.md" "$T/cells/$c.md" || bad "$gate $name: the change changed nothing"; }
  $check "$D" "$c" && record "$gate" "$name" "$expect" pass || record "$gate" "$name" "$expect" fail
}
mdcase cli_datasheet_sites md_sites unchanged pass ""
mdcase cli_datasheet_sites md_sites classic_unchanged pass "" classic_inv_1
mdcase cli_datasheet_sites md_sites sites_up fail 's/^| pst_inv_1 | 2 | 5 | /| pst_inv_1 | 2 | 6 | /'
mdcase cli_datasheet_sites md_sites sites_down fail 's/^| pst_inv_1 | 2 | 5 | /| pst_inv_1 | 2 | 4 | /'
mdcase cli_datasheet_area md_area unchanged pass ""
mdcase cli_datasheet_area md_area area fail '/^| pst_inv_1 | 2 | /s/[0-9] |$/9 |/'
mdcase cli_datasheet_area md_area kit_area fail '/^| sky130_fd_sc_hd__inv_1 | 1 | /s/[0-9] |$/9 |/'
mdcase cli_datasheet_devices md_devices unchanged pass ""
mdcase cli_datasheet_devices md_devices w fail '/^| MN | /s/| 0.52 |/| 0.525 |/'
mdcase cli_datasheet_devices md_devices fingers fail '/^| MNE | /s/| 0.15 | 1 |/| 0.15 | 2 |/'
mdcase cli_datasheet_devices md_devices net fail '/^| MNE | /s/| VPWR |/| VGND |/'
mdcase cli_datasheet_terminals md_terminals unchanged pass ""
mdcase cli_datasheet_terminals md_terminals classic_unchanged pass "" classic_inv_1
mdcase cli_datasheet_terminals md_terminals classic_per_device_down fail 's/^| Y | 2 | 2 | 2 |$/| Y | 1 | 2 | 2 |/' classic_inv_1
mdcase cli_datasheet_terminals md_terminals per_device_up fail 's/^| Y | 4 | 4 | 4 |$/| Y | 5 | 4 | 4 |/'
mdcase cli_datasheet_terminals md_terminals per_device_down fail 's/^| Y | 4 | 4 | 4 |$/| Y | 3 | 4 | 4 |/'
mdcase cli_datasheet_terminals md_terminals per_finger_up fail 's/^| Y | 4 | 4 | 4 |$/| Y | 4 | 5 | 4 |/'
mdcase cli_datasheet_terminals md_terminals table2_up fail 's/^| Y | 4 | 4 | 4 |$/| Y | 4 | 4 | 5 |/'
mdcase cli_datasheet_figures md_figures unchanged pass ""
# the first digit of the copied figures one up; the figures said to be another cell's
mdcase cli_datasheet_figures md_figures source fail 's/^Copied verbatim from `reports\/datasheets\/pst_inv_1.md`/Copied verbatim from `reports\/datasheets\/pst_inv_2.md`/'
mdcase cli_datasheet_figures md_figures one_digit fail '/^Copied verbatim/,$ { /^Copied verbatim/b; /[0-9]/ { s/9/8/; t d; s/8/9/; t d; s/7/8/; t d; s/6/7/; t d; s/5/6/; t d; s/4/5/; t d; s/3/4/; t d; s/2/3/; t d; s/1/2/; t d; s/0/1/; :d; n; b d } }'
# the kit comparison worked out for one cell: 12 sites beside twice the kit's inv_4 (5 sites)
grep -q "^| sky130_fd_sc_hd__inv_4 | 1 | 5 | 2.30 | 2.72 | 6.26 |" "$T/cells/pst_inv_4.md" && ok || bad "pst_inv_4.md: kit inv_4 row"
# gen_md DIR ARGS..: generate into DIR, md = its datasheet named by the last argument
gen_md() { local d=$1 c=$2; shift 2; "$BIN" gen "$@" --out "$d" 2>"$T/err"; rc=$?; md="$d/$c.md"; }
# a drive not released: no kit cell of that drive, no simulated figures but the targets that measure them
gen_md "$T/d3out" pst_inv_3 --style pst --kind inv --drives 3
[ $rc -eq 0 ] && grep -q "^| pst_inv_3 | 2 | " "$md" && grep -q "^| sky130_fd_sc_hd__inv_4 | 1 | 5 | 2.30 | 2.72 | 6.26 |" "$md" &&
  grep -q 'twice `sky130_fd_sc_hd__inv_4` (the kit.s nearest drive: it has no `sky130_fd_sc_hd__inv_3`; the larger on a tie' "$md" &&
  grep -q 'measured by `make lib CELLS=pst_inv_3` (extraction, characterisation at every corner, ' "$md" &&
  grep -q 'the specify delays of pst_inv_3.v are estimates from characterised cells (marked ESTIMATE there)' "$md" &&
  ! grep -q "Copied verbatim" "$md" && ok || bad "pst_inv_3.md (not released): $(cat "$T/err")"
# Specify delays. Released cells: each arc's delays are its row of lib/specify.tsv, never an estimate
# or a zero. An unlisted drive: non-zero delays marked ESTIMATE, linear in the drive between the
# neighbours of the table (pst_inv_2 and 4, pst_buf_4 and 8; computed here by awk); with none of
# its style (a table without st_inv rows), another inv style's (classic_inv_2 and 4 for st_inv_3).
# With --specify of an empty table (or one of inverters only, for a buffer) or of no file, gen
# refuses: one line, exit 2, nothing written.
SPEC=$ROOT/lib/specify.tsv
specrow() { awk -F'\t' -v c="$1" '$1 == c { printf "(%s => %s) = (%.4f, %.4f);", $2, $3, $4, $5 }' "$SPEC"; }
nrel=0
for v in "$T/cells"/*.v; do
  n=$(basename "$v" .v)
  [ "$n" = tie_1 ] && continue
  nrel=$((nrel + 1))
  grep -qF "    $(specrow "$n")  // rise, fall ns: " "$v" && ! grep -q 'ESTIMATE\|= (0\.0000\|, 0\.0000)' "$v" && ok ||
    bad "$n.v: specify line is not its row of lib/specify.tsv: $(grep '=>' "$v")"
done
[ $nrel -eq 23 ] && ok || bad "gen --all: $nrel Verilog models with arcs, want 23"
# est V CELL LO HI D NAME: V holds the line gen must write for CELL at drive D between LO and HI's
# rows of lib/specify.tsv, the table named NAME in the comment
est() {
  local want
  want=$(awk -F'\t' -v lo="$3" -v hi="$4" -v d="$5" -v cell="$2" -v name="$6" '
    $1 == lo { a = $2; b = $3; r0 = $4; f0 = $5; split(lo, x, "_"); d0 = x[3] }
    $1 == hi { r1 = $4; f1 = $5; split(hi, x, "_"); d1 = x[3] }
    END { w = (d - d0) / (d1 - d0); printf "(%s => %s) = (%.4f, %.4f);  // ESTIMATE: interpolated between %s and %s of %s", a, b, r0 + w * (r1 - r0), f0 + w * (f1 - f0), lo, hi, name }' "$SPEC")
  grep -qF "    $want" "$1" && grep -qF "not characterised (make lib CELLS=$2 characterises it); rise, fall ns: " "$1" &&
    ! grep -q '0\.0000' "$1" && ok || bad "$2.v: want '$want', got '$(grep '=>' "$1")'"
}
est "$T/d3out/pst_inv_3.v" pst_inv_3 pst_inv_2 pst_inv_4 3 lib/specify.tsv  # gen --drives 3 above, the default table
grep -v '^st_inv' "$SPEC" >"$T/no_st.tsv"
"$BIN" gen --cell pst_inv_3,pst_buf_6,st_inv_3 --specify "$T/no_st.tsv" --out "$T/est" 2>"$T/err" && ok ||
  bad "gen --cell pst_inv_3,pst_buf_6,st_inv_3: $(cat "$T/err")"
est "$T/est/pst_inv_3.v" pst_inv_3 pst_inv_2 pst_inv_4 3 "$T/no_st.tsv"
est "$T/est/pst_buf_6.v" pst_buf_6 pst_buf_4 pst_buf_8 6 "$T/no_st.tsv"
est "$T/est/st_inv_3.v" st_inv_3 classic_inv_2 classic_inv_4 3 "$T/no_st.tsv (style classic: no st inv is characterised)"
! command -v iverilog >/dev/null || { iverilog -o "$T/est.vvp" "$T/est"/*.v 2>"$T/err" && ok || bad "iverilog on the estimated models: $(head -3 "$T/err")"; }
# the table as committed, without a row, missing: classic_inv_3 (no row of its own, drawn in 0.01 s)
refusal specify_intact pass "" "$T/spec_ok" "$BIN" gen --cell classic_inv_3 --specify "$SPEC" --out "$T/spec_ok"
echo "# a deliberate test bug (tests/cli_test.sh): a specify table without a row" >"$T/empty.tsv"
refusal specify_empty fail "classic_inv_3: no inv cell with the arc A => Y is characterised in $T/empty.tsv" "$T/spec_empty" \
  "$BIN" gen --cell classic_inv_3 --specify "$T/empty.tsv" --out "$T/spec_empty"
refusal specify_missing fail "cannot read the specify table $T/none.tsv" "$T/spec_none" \
  "$BIN" gen --cell classic_inv_3 --specify "$T/none.tsv" --out "$T/spec_none"
grep '^pst_inv' "$SPEC" >"$T/inv_only.tsv"
expect_error 2 "pst_buf_6: no buf cell with the arc A => X is characterised" gen --cell pst_inv_3,pst_buf_6 --specify "$T/inv_only.tsv"

# a released name from another topology: the committed figures are not copied
mkdir -p "$T/wn" && cp "$ROOT"/topologies/* "$T/wn/"
sed -i 's/^param wn 0.52$/param wn 0.48/' "$T/wn/inv_pst.topo"
gen_md "$T/wnout" pst_inv_1 --topologies "$T/wn" --style pst --kind inv --drives 1
[ $rc -eq 0 ] && grep -q "| MN | nfet | sky130_fd_pr__nfet_01v8_lvt | 0.48 |" "$md" && grep -q "which differs from this one" "$md" &&
  ! grep -q "Copied verbatim" "$md" && ok || bad "pst_inv_1.md from another topology: $(cat "$T/err")"

# every Verilog model compiles, with and without power pins, and simulates its function
if command -v iverilog >/dev/null; then
  for d in "" -DUSE_POWER_PINS; do
    iverilog $d -o "$T/all.vvp" "$T/cells"/*.v 2>"$T/err" && ok || bad "iverilog $d: $(head -3 "$T/err")"
  done
  cat >"$T/tb.v" <<'TB'
module tb;
  reg a; wire y, x, hi, lo;
  pst_inv_4 u1 (.A(a), .Y(y));
  pst_buf_8 u2 (.A(a), .X(x));
  tie_1 u3 (.HI(hi), .LO(lo));
  initial begin
    a = 0; #1 if (y !== 1 || x !== 0 || hi !== 1 || lo !== 0) $display("BAD a=0");
    a = 1; #1 if (y !== 0 || x !== 1) $display("BAD a=1");
    $display("DONE");
  end
endmodule
TB
  iverilog -o "$T/tb.vvp" "$T/tb.v" "$T/cells"/*.v && vvp "$T/tb.vvp" >"$T/sim" 2>&1
  grep -q DONE "$T/sim" && ! grep -q BAD "$T/sim" && ok || bad "Verilog function: $(cat "$T/sim")"
else
  bad "iverilog not found"
fi

# route --trace prints the grid and a path for every net of the cell
"$BIN" route "$T/cells/pst_inv_4.sym" --trace >"$T/trace" 2>&1
[ $? -eq 0 ] && ok || bad "route --trace pst_inv_4"
for net in A Y nL nH VPWR VGND; do
  grep -q "^  $net:" "$T/trace" && ok || bad "trace has no path for $net"
done
grep -q "^li1 (row 15" "$T/trace" && grep -q "^met1 (row 15" "$T/trace" && ok || bad "trace has no grid pictures"

if [ -z "${GATES_NORECORD:-}" ]; then
  printf '%s\n' "${results[@]}" | python3 -c '
import sys
sys.path.insert(0, sys.argv[1])
import record
for l in sys.stdin.read().splitlines():
    record.case("cli", *l.split("\t"))
' "$ROOT/tests/gates" || bad "recording the cli cases"
fi
echo "$pass passed, $fail failed"
[ $fail -eq 0 ]
