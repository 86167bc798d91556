#!/usr/bin/env bash
# reset bench (tests/reset_tb.sv, Icarus): prints "failures = N" and exits non-zero if it cannot
# run. Build products go to $SIGNOFF_DIR, else build/reset. A gate-level netlist given as the
# argument runs with the kit's Verilog cells in place of rtl/ctrl.sv.
set -euo pipefail
out=${SIGNOFF_DIR:-build/reset}
mkdir -p "$out"

if [ $# -eq 0 ]; then
  iverilog -g2012 -Wall -o "$out/reset_tb.vvp" -s reset_tb rtl/ctrl.sv tests/reset_tb.sv
else
  # the kit's models carry specify paths that Icarus does not support: their warnings go to a log
  cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
  iverilog -g2012 -gno-specify -o "$out/reset_tb.vvp" -s reset_tb "$1" \
    "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" tests/reset_tb.sv 2> "$out/iverilog.log" ||
    { cat "$out/iverilog.log"; exit 1; }
fi

vvp -n "$out/reset_tb.vvp" > "$out/reset_tb.log"
grep -v '^failures = ' "$out/reset_tb.log" || true
# the figure only if the testbench ran to its end
grep -q '^[0-9]* passed, [0-9]* failed$' "$out/reset_tb.log"
grep '^failures = [0-9]*$' "$out/reset_tb.log"
