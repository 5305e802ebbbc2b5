#!/bin/sh
# needkit.sh TEST: a test that needs the kit says `nokit: TEST` and fails when there is no sky130A
# (with sky130_fd_sc_hd) under $PDK_ROOT, or no PDK_ROOT. Tests that need no kit do not call it.
k=${PDK_ROOT:-}
# GATE: nokit (the flag: no kit tree under PDK_ROOT)
if [ -z "$k" ] || [ ! -d "$k/sky130A/libs.tech" ] || [ ! -d "$k/sky130A/libs.ref/sky130_fd_sc_hd" ]; then
  echo "nokit: ${1:-test} (no sky130A under PDK_ROOT='$k')"
  exit 1
fi
