#!/usr/bin/env bash
# Run one Icarus bench of the calibration logic
set -u -o pipefail

name=${1:?usage: bash rtl/run_bench.sh BENCH}
source=rtl/$name.sv
dir=${SIGNOFF_DIR:-build/logic/$name}
mkdir -p "$dir"
if [ ! -f "$source" ]; then
  echo "$name: no bench $source" >&2
  exit 1
fi

# Compile the bench with the logic
echo "$name: compiling $source with rtl/bafsc_cal.sv into $dir"
if ! iverilog -g2012 -Wall -I rtl -s "$name" -o "$dir/$name.vvp" "$source" rtl/bafsc_cal.sv \
    > "$dir/compile.log" 2>&1; then
  cat "$dir/compile.log" >&2
  echo "$name: compile failed" >&2
  exit 1
fi
# Send warnings to stderr, so that stdout holds only what the bench prints
if [ -s "$dir/compile.log" ]; then
  cat "$dir/compile.log" >&2
fi

# Run it and keep its log and CPU time
echo "$name: running"
TIMEFORMAT='%U %S'
if ! { time vvp -n "$dir/$name.vvp" > "$dir/sim.log" 2>&1; } 2> "$dir/time.log"; then
  cat "$dir/sim.log"
  echo "$name: simulation stopped with an error" >&2
  exit 1
fi
cat "$dir/sim.log"

# Treat an internal simulator error as a run that failed
if grep -q '^VVP ERROR' "$dir/sim.log"; then
  echo "$name: the simulator reported an internal error" >&2
  exit 1
fi

# Require the closing figure, which the bench prints only at its end
if ! grep -Eq '^(failures|unknown_outputs) = [0-9]+$' "$dir/sim.log"; then
  echo "$name: the bench did not reach its end" >&2
  exit 1
fi

# Print the simulator's CPU time as a figure
awk '{ print "cpu_s = " $1 + $2 }' "$dir/time.log"
