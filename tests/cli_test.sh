#!/usr/bin/env bash
# Command-line behaviour: bad input gets one line, exit 2 and no files; an unroutable net
# exits 1 naming the net; gen --all writes 24 cells; route --trace prints every net.
set -u
BIN=${1:-build/mazebufgen}
ROOT=$(cd "$(dirname "$0")/.." && pwd)
T=$(mktemp -d)
trap 'rm -rf "$T"' EXIT
pass=0 fail=0
ok() { pass=$((pass + 1)); }
bad() { fail=$((fail + 1)); echo "FAIL: $*"; }

# expect_error STATUS PATTERN -- args: exit status, one stderr line containing PATTERN, no files
expect_error() {
  local want=$1 pat=$2; shift 2
  local out="$T/out_$RANDOM"
  "$BIN" "$@" --out "$out" 2>"$T/err" >/dev/null
  local rc=$?
  [ $rc -eq "$want" ] || { bad "$* -> status $rc, want $want"; return; }
  [ "$(wc -l <"$T/err")" -eq 1 ] || { bad "$* -> more than one line: $(cat "$T/err")"; return; }
  grep -q -- "$pat" "$T/err" || { bad "$* -> '$(cat "$T/err")' does not name '$pat'"; return; }
  [ -z "$(ls -A "$out" 2>/dev/null)" ] || { bad "$* -> left files in $out"; return; }
  ok
}
expect_error 2 "unknown style 'bogus'" gen --style bogus --kind inv --drives 1
expect_error 2 "unknown kind 'nand'" gen --style pst --kind nand
expect_error 2 "drive 0" gen --style pst --kind inv --drives 0
expect_error 2 "drive 3 is not offered" gen --style pst --kind inv --drives 1,3
expect_error 2 "malformed drive list" gen --style pst --kind inv --drives 1,,2
expect_error 2 "not an integer" gen --style pst --kind inv --drives 1,x
expect_error 2 "drive 1 is not offered" gen --style pst --kind buf --drives 1
expect_error 2 "needs --kind" gen

# a topology whose devices of one type differ in finger width: the rows draw one width, so refuse
mkdir -p "$T/mixw" && cp "$ROOT"/cells/* "$T/mixw/"
sed -i 's#^dev MNR nfet nL A    VGND wn D/2#dev MNR nfet nL A    VGND 0.42 D/2#' "$T/mixw/inv_pst.topo"
grep -q "VGND 0.42 D/2" "$T/mixw/inv_pst.topo" || bad "mixed-width case: sed found nothing to change"
expect_error 2 "nfet finger widths differ (MN .*, MNR 0.42)" gen --cells "$T/mixw" --style pst --kind inv --drives 1

# --help on any command: usage on stdout, status 0, nothing run
for c in gen route set; do
  h=$("$BIN" $c --help 2>&1); [ $? -eq 0 ] && grep -q "mazebufgen $c" <<<"$h" && ok || bad "$c --help"
done

# a failure after some cells were built leaves none of them behind
"$BIN" gen --style pst --kind inv --drives 1,2,3 --out "$T/partial" 2>/dev/null
[ -z "$(ls -A "$T/partial" 2>/dev/null)" ] && ok || bad "partial files left after a failing drive"

# route: missing, corrupt, truncated .sym
"$BIN" route "$T/none.sym" 2>"$T/err"; [ $? -eq 2 ] && grep -q "cannot read" "$T/err" && ok || bad "missing .sym"
echo "hello" >"$T/bad.sym"
"$BIN" route "$T/bad.sym" 2>"$T/err"; [ $? -eq 2 ] && grep -q "not a .sym" "$T/err" && ok || bad "corrupt .sym"
head -12 "$ROOT/tests/cases/sym/blocked_output.sym" >"$T/trunc.sym"
"$BIN" route "$T/trunc.sym" 2>"$T/err"; [ $? -eq 2 ] && grep -q "truncated" "$T/err" && ok || bad "truncated .sym"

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

echo "$pass passed, $fail failed"
[ $fail -eq 0 ]
