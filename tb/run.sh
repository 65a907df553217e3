#!/usr/bin/env bash
# Ready timer testbench and reset test in Icarus
set -euo pipefail
cd "$(dirname "$0")/.."

out="${SIGNOFF_DIR:-build/timer}"
mkdir -p "$out"

# compile and run each bench
for bench in ready_timer_tb ready_timer_reset_tb; do
  iverilog -g2012 -Wall -s "$bench" -o "$out/$bench.vvp" "tb/$bench.sv" rtl/ready_timer.sv
  vvp -n "$out/$bench.vvp" > "$out/$bench.log"
  cat "$out/$bench.log"
done

# a bench that stopped short prints no figure
for figure in ready_timer_tb:failures ready_timer_reset_tb:unknown_outputs; do
  bench="${figure%%:*}"
  name="${figure#*:}"
  if ! grep -Eq "^$name = [0-9]+$" "$out/$bench.log"; then
    echo "run.sh: $bench printed no $name figure" >&2
    exit 1
  fi
done
