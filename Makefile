# catchzero build
#   netlists    schematics and the decoder's gates as SPICE subcircuits
#   layout      the drawn blocks, one Magic script each in layout/
#   model       the Verilog-A model, compiled by OpenVAF
#   logic       the decoder's testbench and reset test in Icarus
#   flow        the decoder through the stock OpenROAD flow
#   decoder-netlist  the flow, then its routed gates into netlist/ for committing
#   search-netlist   the offset search's flow, then its routed gates into netlist/ for committing
#   main        the whole circuit in transient at tt
#   test        pytest on the measurement scripts and the placement table
#   crossings   short benches and the transfer sweep at the crossings, doc/crossings.rst
#   results     README and review tables from the last sign-off run (CI_LOG=the output of .ci/run)
#   yield       offset-correction yield over model draws, doc/yield.rst, against the last sign-off run
#   datasheet   doc/datasheet.md and its plots from the last sign-off run

PYTHON ?= python3
XSCHEM_RC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
ANALOG_CELLS := cz_ota cz_vi cz_mirror cz_array cz_steer
NETLISTS := $(patsubst %,build/spice/%.spice,$(ANALOG_CELLS)) build/spice/cz_decoder.spice \
  build/spice/catchzero_loops.spice build/spice/catchzero_macro.spice build/search/search_bench.vvp

.PHONY: all netlists decoder decoder-netlist search-netlist layout model logic flow picture main test signoff crossings results yield datasheet clean

all: netlists

netlists: $(NETLISTS) build/xschem/cz_array.sch

decoder: build/spice/cz_decoder.spice

# xschem needs its folder under HOME, and parallel starts need the undo in memory
build/spice/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEM_RC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/spice -N $*.spice $<
	@test -s $@

GENERATED_SCH := xschem/cz_mirror.sch xschem/cz_array.sch xschem/cz_steer.sch

$(GENERATED_SCH) &: scripts/gen_array.py
	$(PYTHON) scripts/gen_array.py

# the same sheets written afresh, which sign-off compares with the committed ones
build/xschem/cz_array.sch: scripts/gen_array.py
	$(PYTHON) scripts/gen_array.py --folder build/xschem

# behavioural model
model: build/model/catchzero.osdi

build/model/catchzero.osdi: model/catchzero.va
	@mkdir -p build/model
	openvaf -o $@ $<

# decoder testbenches and flow, as the logic and flow benches run them
logic:
	logic/run.sh

flow:
	flow/run.sh

# drawn blocks, one Magic script each in layout/
# Magic saves only at the end of a script, so the test catches a script that stopped early.
# The blocks share build/layout, whose generated device cells are named by their parameters.
.SECONDEXPANSION:
LAYOUTS := $(filter-out placement draw,$(basename $(notdir $(wildcard layout/*.tcl))))
layout: $(patsubst %,build/layout/%.mag,$(LAYOUTS))

build/layout/cz_array.mag: layout/placement.tcl layout/cz_array.placement

build/layout/%.mag: layout/%.tcl layout/draw.tcl $$(wildcard layout/%.placement)
	@mkdir -p build/layout
	rm -f $@ build/layout/$*.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/$*.tcl </dev/null >build/layout/$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

# The macro reads a copy of the routed decoder, since the flow bench of a
# sign-off run rebuilds build/flow while the macro's checks may be reading it.
FLOW_RESULTS := build/flow/results/sky130hd/cz_decoder/base
DECODER_FLOW := flow/run.sh flow/measure.tcl flow/config.mk flow/constraint.sdc flow/pins.tcl
$(FLOW_RESULTS)/6_final.gds $(FLOW_RESULTS)/6_final.def &: rtl/cz_decoder.sv $(DECODER_FLOW)
	flow/run.sh

build/layout/cz_decoder_routed.%: $(FLOW_RESULTS)/6_final.%
	@mkdir -p build/layout
	cp $< $@

build/layout/catchzero.mag: $(patsubst %,build/layout/%.mag,$(filter-out catchzero,$(LAYOUTS))) \
  build/layout/cz_decoder_routed.gds build/layout/cz_decoder_routed.def

# pictures of the drawn blocks for doc/
picture: $(patsubst %,doc/%_layout.png,$(LAYOUTS))

# the switch row is long and flat, so a shorter picture keeps its file small
PICTURE_HEIGHT_cz_steer := 300
PICTURE_HEIGHT_cz_ota := 400
PICTURE_HEIGHT_cz_mirror := 600

doc/%_layout.png: build/layout/%.mag scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py --height $(or $(PICTURE_HEIGHT_$*),1400) build/layout/$*.gds $@

# The benches simulate the flow's routed gates, committed in netlist/ so that a
# build needs no flow. Rerun decoder-netlist after any change to the RTL or flow/.
decoder-netlist: flow
	$(PYTHON) scripts/decoder_spice.py

# The search's gates are simulated in Icarus and through d_cosim, so only the
# routed Verilog is committed. Rerun after any change to its RTL or flow files.
search-netlist:
	flow/run.sh cz_search
	$(PYTHON) scripts/search_netlist.py

# the search's gates with AB-1's clock and strobes, for d_cosim in the transistor search benches
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
build/search/search_bench.vvp: benches/search_bench.v netlist/cz_search.v
	@mkdir -p build/search
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s search_bench -o $@ $^ \
	  $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v

build/spice/cz_decoder.spice: netlist/cz_decoder.spice
	@mkdir -p build/spice
	cp $< $@

# the top level with both loops opened, for the loop bench
build/spice/catchzero_loops.spice: catchzero.spice scripts/probe_loops.py build/spice/cz_ota.spice build/spice/cz_mirror.spice
	$(PYTHON) scripts/probe_loops.py

# the whole DAC as one cell for the macro's LVS: the leaves and the top level
# without its estimated route loads
build/spice/catchzero_macro.spice: catchzero.spice $(patsubst %,build/spice/%.spice,$(ANALOG_CELLS)) build/spice/cz_decoder.spice
	cat $(filter build/spice/%,$^) > $@
	grep -v '^C_route' catchzero.spice >> $@

# the whole circuit at tt, printing its figures
main: netlists layout model
	signoff sim signoff/catchzero.toml correct --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout model
	signoff run signoff/catchzero.toml
	signoff run signoff/cz_array.toml

crossings: netlists
	$(PYTHON) scripts/crossings.py --cores $(shell nproc)

# the sign-off run's build folder, and the output of .ci/run that made it for its times and tests
RESULTS_BUILD ?= build
CI_LOG ?=
results:
	$(PYTHON) scripts/results.py --build $(RESULTS_BUILD) $(if $(CI_LOG),--ci-log $(CI_LOG)) --command "$(RUN_COMMAND)"

# the transistor samples it compares with come from this sign-off run
VALUES ?= build/signoff/catchzero/spec/values.csv

yield: netlists layout model
	$(PYTHON) scripts/yield.py --values $(VALUES)

# the command that made the run, named in the datasheet
RUN_COMMAND ?= .ci/run
datasheet:
	$(PYTHON) scripts/datasheet.py --build $(RESULTS_BUILD) --command "$(RUN_COMMAND)"

clean:
	rm -rf build
