#!/bin/sh
# Cases of the originality gate kitxor_copy (flow/klayout/kitxor.py, MIN_DIFF): kit cells copied
# into our double-height frame at run time (tests/damage/kit_copies.py, from $PDK_ROOT): exact
# copies, a copy with one shape moved one grid step, a double-height kit cell, and copies placed
# MIN_DIFF - E (must fail, as near the kit cell named) and MIN_DIFF + E (must pass) from inv_1.
# Each case's decision is recorded (tests/gates/record.py kitxor).
# Usage: tests/damage/kitxor_selftest.sh [OUT]   (default build/damage/kitxor)
set -u
"$(dirname "$0")/../../flow/needkit.sh" kitxor_selftest || exit 1
here=$(cd "$(dirname "$0")" && pwd)
rec="python3 $here/../gates/record.py kitxor"
out=${1:-build/damage/kitxor}
rm -rf "$out" && mkdir -p "$out"
$rec --start || exit 1
# NOGATE: kit_copies.py failing is a setup failure (no kit cell, a case not placed at its value)
python3 "$here/kit_copies.py" "$out" >"$out/expect.txt" 2>"$out/copies.log" ||
    { cat "$out/expect.txt" "$out/copies.log"; echo "KITXOR_SELFTEST: FAIL (kit_copies.py)"; exit 1; }
args=$(awk -v d="$out" '{printf "%s=%s/%s.gds ", $1, d, $1}' "$out/expect.txt")
# shellcheck disable=SC2086
python3 "$here/../../flow/klayout/kitxor.py" "$out/kitxor.txt" $args >/dev/null
bad=0
while read -r name expect text; do
    line=$(grep "^KITXOR $name: " "$out/kitxor.txt")
    case $line in
        *": PASS ("*) got=pass;;
        *": FAIL (within "*) got=fail;;
        *) got=error;;
    esac
    if [ "$got" = error ]; then
        echo "  $name: no decision: ${line:-no line}"; bad=1; continue
    fi
    # a copy must fail as near the kit cell it was made from; failing otherwise is not recorded
    case $got:$line in
        fail:*"$text"*) ;;
        fail:*) echo "  $name: failed, but not as $text: $line"; bad=1; continue;;
    esac
    $rec kitxor_copy "$name" "$expect" "$got" || bad=1
    if [ "$got" = fail ]; then echo "  $name: $got, expected $expect ($text)"
    else echo "  $name: $got, expected $expect: $line"; fi
done <"$out/expect.txt"
[ -s "$out/expect.txt" ] || bad=1
sed -n 's/^# /  /p' "$out/copies.log"
if [ $bad -eq 0 ]; then echo "KITXOR_SELFTEST: PASS"; else echo "KITXOR_SELFTEST: FAIL"; fi
exit $bad
