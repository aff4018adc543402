#!/usr/bin/env bash
# Decoder testbench and reset test in Icarus, on the RTL and the routed gates
set -euo pipefail
cd "$(dirname "$0")/.."

out=${SIGNOFF_DIR:-build/logic}
netlist=netlist/cz_decoder.v
cells=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$out"

# The routed gates keep the RTL's module name, so they are renamed for the
# testbenches, which hold both views side by side.
sed 's/^module cz_decoder (/module cz_decoder_gate_level (/' "$netlist" > "$out/cz_decoder_gate_level.v"
grep -q '^module cz_decoder_gate_level (' "$out/cz_decoder_gate_level.v" \
  || { echo "logic: $netlist has no module cz_decoder"; exit 1; }

# compile and run each testbench
status=0
for bench in tb:failures reset_tb:unknowns; do
  name=cz_decoder_${bench%%:*}
  figure=${bench##*:}
  iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s "$name" -o "$out/$name.vvp" \
    "logic/$name.sv" rtl/cz_decoder.sv "$out/cz_decoder_gate_level.v" \
    "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" \
    > "$out/$name.compile.log" 2>&1 || { cat "$out/$name.compile.log"; echo "logic: $name does not compile"; exit 1; }
  vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1 || { cat "$out/$name.log"; echo "logic: $name stopped"; exit 1; }
  grep -v 'finish called' "$out/$name.log" || true
  grep -Eq "^$figure = [0-9]+\$" "$out/$name.log" || { echo "logic: $name printed no $figure"; status=1; }
done
exit $status
