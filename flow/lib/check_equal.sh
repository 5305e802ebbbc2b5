#!/bin/sh
# The committed library files equal the regenerated ones, byte for byte (make -f flow/lib.mk lib-equal).
# Usage: flow/lib/check_equal.sh BLIB LIBDIR FILE...   (FILE names inside both folders)
# Prints "EQUAL LIBDIR/FILE: PASS|FAIL" per file (with the first lines of a diff); exit 1 on a difference.
[ $# -ge 3 ] || { echo "usage: $0 BLIB LIBDIR FILE..." >&2; exit 2; }
blib=$1 libdir=$2; shift 2
st=0
for f in "$@"; do
    # GATE: lib_equal (cmp: not one byte differs; a missing file differs too)
    if cmp -s "$blib/$f" "$libdir/$f"; then echo "EQUAL $libdir/$f: PASS"
    else echo "EQUAL $libdir/$f: FAIL (differs from regenerated $blib/$f; run make lib)"
         diff "$libdir/$f" "$blib/$f" 2>&1 | head -n 20; st=1; fi
done
exit $st
