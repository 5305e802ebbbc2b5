#!/bin/sh
# Proves that the originality XOR (flow/klayout/kitxor.py) can fail: kit cells copied
# into our double-height frame (tests/damage/kit_copies.py, from $PDK_ROOT at run time)
# must each be reported FAIL as equal to the kit cell they were made from.
# Usage: tests/damage/kitxor_selftest.sh [OUT]   (default build/damage/kitxor)
set -u
"$(dirname "$0")/../../flow/needkit.sh" kitxor_selftest || exit 1
here=$(cd "$(dirname "$0")" && pwd)
out=${1:-build/damage/kitxor}
rm -rf "$out" && mkdir -p "$out"
python3 "$here/kit_copies.py" "$out" >"$out/expect.txt" || { echo "KITXOR_SELFTEST: FAIL (kit_copies.py)"; exit 1; }
args=$(awk -v d="$out" '{printf "%s=%s/%s.gds ", $1, d, $1}' "$out/expect.txt")
# shellcheck disable=SC2086
python3 "$here/../../flow/klayout/kitxor.py" "$out/kitxor.txt" $args >/dev/null; rc=$?
bad=0
[ $rc -ne 0 ] || { echo "  kitxor.py exited 0 on kit copies"; bad=1; }
while read -r name expect; do
    line=$(grep "^KITXOR $name: " "$out/kitxor.txt")
    case $line in
        *": FAIL (equal to "*"$expect"*) echo "  $name: caught ($expect)";;
        *) echo "  $name: NOT caught as $expect: ${line:-no line}"; bad=1;;
    esac
done <"$out/expect.txt"
[ -s "$out/expect.txt" ] || bad=1
if [ $bad -eq 0 ]; then echo "KITXOR_SELFTEST: PASS"; else echo "KITXOR_SELFTEST: FAIL"; fi
exit $bad
