#!/usr/bin/env bash
# logic bench: compiles and runs the controller's self-checking testbench (Icarus).
# Runs from the project root; build products go to $SIGNOFF_DIR, else build/logic/.
# Prints the figure line "failures = N"; exits non-zero if compiling or simulating fails.
set -euo pipefail
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
ls tests/cases/ctrl_*.txt > "$out/ctrl_cases.lst"
iverilog -g2012 -Wall -o "$out/ctrl_tb.vvp" -s ctrl_tb rtl/ctrl.sv tests/ctrl_tb.sv
vvp -n "$out/ctrl_tb.vvp" +list="$out/ctrl_cases.lst" > "$out/ctrl_tb.log"
grep -v '^failures = ' "$out/ctrl_tb.log" || true
# the figure only if the testbench ran to its end
grep -q '^[0-9]* passed, [0-9]* failed$' "$out/ctrl_tb.log"
grep '^failures = [0-9]*$' "$out/ctrl_tb.log"
