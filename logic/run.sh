#!/usr/bin/env bash
# Testbench and reset test of one design in Icarus, on the RTL and the routed gates
# (logic/run.sh for the decoder, logic/run.sh cz_search for the offset search)
set -euo pipefail
cd "$(dirname "$0")/.."

design=${1:-cz_decoder}
out=${SIGNOFF_DIR:-build/logic}
netlist=netlist/$design.v
cells=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$out"

for file in "rtl/$design.sv" "logic/${design}_tb.sv" "logic/${design}_reset_tb.sv" "$netlist"; do
  [ -f "$file" ] || { echo "logic: $file is missing"; exit 1; }
done

# The routed gates keep the RTL's module name, so they are renamed for the
# testbenches, which hold both views side by side.
sed -E "s/^module $design([ (])/module ${design}_gate_level\\1/" "$netlist" > "$out/${design}_gate_level.v"
grep -Eq "^module ${design}_gate_level[ (]" "$out/${design}_gate_level.v" \
  || { echo "logic: $netlist has no module $design"; exit 1; }

# compile and run each testbench
status=0
for bench in tb:failures reset_tb:unknowns; do
  name=${design}_${bench%%:*}
  figure=${bench##*:}
  iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s "$name" -o "$out/$name.vvp" \
    "logic/$name.sv" "rtl/$design.sv" "$out/${design}_gate_level.v" \
    "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" \
    > "$out/$name.compile.log" 2>&1 || { cat "$out/$name.compile.log"; echo "logic: $name does not compile"; exit 1; }
  vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1 || { cat "$out/$name.log"; echo "logic: $name stopped"; exit 1; }
  grep -v 'finish called' "$out/$name.log" || true
  grep -Eq "^$figure = [0-9]+\$" "$out/$name.log" || { echo "logic: $name printed no $figure"; status=1; }
done
exit $status
