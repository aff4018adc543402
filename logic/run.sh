#!/usr/bin/env bash
# Decoder testbench and reset test in Icarus, on the RTL and the synthesised gates
set -euo pipefail
cd "$(dirname "$0")/.."

out=${SIGNOFF_DIR:-build/logic}
netlist=build/synth/cz_decoder.json
cells=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$out"

# The gates must be those that the SPICE benches simulate, so a netlist older
# than the RTL is refused instead of rebuilt here.
[ -s "$netlist" ] || { echo "logic: $netlist is missing, run make netlists"; exit 1; }
if [ rtl/cz_decoder.sv -nt "$netlist" ]; then
  echo "logic: $netlist is older than rtl/cz_decoder.sv, run make netlists"
  exit 1
fi

# gate netlist as Verilog
yosys -q -p "read_json $netlist; rename cz_decoder cz_decoder_gates; write_verilog -noattr $out/cz_decoder_gates.v" \
  > "$out/yosys.log" 2>&1 || { cat "$out/yosys.log"; exit 1; }

# compile and run each testbench
status=0
for bench in tb:failures reset_tb:unknowns; do
  name=cz_decoder_${bench%%:*}
  figure=${bench##*:}
  iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s "$name" -o "$out/$name.vvp" \
    "logic/$name.sv" logic/cz_decoder_gate_level.sv rtl/cz_decoder.sv \
    "$out/cz_decoder_gates.v" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" \
    > "$out/$name.compile.log" 2>&1 || { cat "$out/$name.compile.log"; echo "logic: $name does not compile"; exit 1; }
  vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1 || { cat "$out/$name.log"; echo "logic: $name stopped"; exit 1; }
  grep -v 'finish called' "$out/$name.log" || true
  grep -Eq "^$figure = [0-9]+\$" "$out/$name.log" || { echo "logic: $name printed no $figure"; status=1; }
done
exit $status
