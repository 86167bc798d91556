#!/usr/bin/env bash
# logic bench: compiles and runs the controller's self-checking testbench (Icarus).
# Runs from the project root; build products go to $SIGNOFF_DIR, else build/logic/.
# Prints the figure line "failures = N"; exits non-zero if compiling or simulating fails.
# With a gate-level netlist as its argument (make ctrl-cells writes one), that netlist is
# run with the kit's Verilog cells in place of rtl/ctrl.sv.
set -euo pipefail
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
ls tests/cases/ctrl_*.txt > "$out/ctrl_cases.lst"

if [ $# -eq 0 ]; then
  iverilog -g2012 -Wall -o "$out/ctrl_tb.vvp" -s ctrl_tb rtl/ctrl.sv tests/ctrl_tb.sv
else
  # the kit's models carry specify paths that Icarus does not support: their warnings go to a log
  cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
  iverilog -g2012 -gno-specify -o "$out/ctrl_tb.vvp" -s ctrl_tb "$1" \
    "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" tests/ctrl_tb.sv 2> "$out/iverilog.log" ||
    { cat "$out/iverilog.log"; exit 1; }
fi

vvp -n "$out/ctrl_tb.vvp" +list="$out/ctrl_cases.lst" > "$out/ctrl_tb.log"
grep -v '^failures = ' "$out/ctrl_tb.log" || true
# the figure only if the testbench ran to its end
grep -q '^[0-9]* passed, [0-9]* failed$' "$out/ctrl_tb.log"
grep '^failures = [0-9]*$' "$out/ctrl_tb.log"
