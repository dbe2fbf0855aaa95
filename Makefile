# begonia-charge: builds the leaf netlists from their xschem schematics, and runs the tests.
#   make          netlists every leaf cell into build/cells/, draws the core's layout
#                 (build/layout/csa_core.gds), and builds the search logic for ngspice's d_cosim
#                 (build/cosim/cal_search_cosim.so)
#   make test     the measurement tools' tests, the search logic's benches and its d_cosim smoke deck
#   make typical  the whole channel with its search logic at typical, 1.8 V, 27 C
#   make flow     the search logic through the kit's OpenROAD flow (slack and violations)

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlists test tools-test typical clean
all: netlists layout build/cosim/cal_search_cosim.so build/model/channel.osdi

netlists: $(NETLISTS)

# Each netlist's top level is a .subckt, so that a bench may .include a leaf that its
# configuration does not list.
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells build/xschem-home/.xschem
	cd build && HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/cells -N $*.spice $(CURDIR)/$<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

test: tools-test tb cosim_smoke

tools-test:
	tclsh tests/pulses.test
	tclsh tests/lfnoise.test
	tclsh tests/model.test

build/model/channel.osdi: model/channel.va
	@mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

typical: all
	signoff sim signoff/begonia.toml channel --corner tt

clean:
	rm -rf build

# ---- The search logic (rtl/, tb/, flow/) ----
#   make tb          the self-checking bench and the reset test, in Icarus; both must pass
#   make cosim       build/cosim/cal_search_cosim.so for ngspice's d_cosim, and its smoke deck
#   make flow        cal_search through OpenROAD-flow-scripts (sky130hd): slack and violations
#   make tb_routed   both benches again on the routed netlist (after make flow), cell models
IVERILOG := iverilog -g2012 -Wall
RTL := rtl/cal_search.sv

.PHONY: tb logic_bench logic_reset cosim cosim_smoke flow tb_routed

tb: logic_bench logic_reset

build/tb/cal_search_tb: $(RTL) tb/channel_model.sv tb/cal_search_tb.sv
	@mkdir -p build/tb
	$(IVERILOG) -o $@ $^

build/tb/cal_search_reset: $(RTL) tb/cal_search_reset.sv
	@mkdir -p build/tb
	$(IVERILOG) -o $@ $^

logic_bench: build/tb/cal_search_tb
	vvp -n $<

logic_reset: build/tb/cal_search_reset
	vvp -n $<

# ngspice vlnggen names its output after a .v source, so it runs in a scratch folder and the
# library is renamed. Verilator needs no timing here (the logic has no delays).
build/cosim/cal_search_cosim.so: rtl/cal_search_cosim.sv $(RTL)
	@rm -rf build/cosim/vlnggen && mkdir -p build/cosim/vlnggen
	cd build/cosim/vlnggen && ngspice vlnggen -- --top-module cal_search_cosim \
	  $(CURDIR)/rtl/cal_search_cosim.sv $(CURDIR)/rtl/cal_search.sv > ../vlnggen.log 2>&1 \
	  || { tail -20 ../vlnggen.log; exit 1; }
	@so=$$(ls -A build/cosim/vlnggen/*.so build/cosim/vlnggen/.so 2>/dev/null | head -1); \
	  test -n "$$so" || { tail -20 build/cosim/vlnggen.log; echo "vlnggen built no library"; exit 1; }; \
	  mv "$$so" $@
	@rm -rf build/cosim/vlnggen

cosim: cosim_smoke

cosim_smoke: build/cosim/cal_search_cosim.so
	ngspice -b tests/cases/logic/cosim_smoke.sp > build/cosim/cosim_smoke.log 2>&1
	@grep -E '^(prst_fall_us|az_rise_us|az_fall_us|inj_rise_us|done_us|code|smoke_failures) = ' build/cosim/cosim_smoke.log
	@grep -q '^smoke_failures = 0$$' build/cosim/cosim_smoke.log

flow:
	flow/run.sh

# The same two benches on the flow's final netlist, with the kit's cell models (unit delays).
SC_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
ROUTED := build/flow/results/sky130hd/cal_search/base/6_final.v
GL := iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1 $(SC_VERILOG)/primitives.v $(SC_VERILOG)/sky130_fd_sc_hd.v

tb_routed: $(ROUTED)
	@mkdir -p build/tb
	$(GL) -o build/tb/routed_tb $(ROUTED) tb/channel_model.sv tb/cal_search_tb.sv 2> build/tb/routed_tb.log
	vvp -n build/tb/routed_tb
	$(GL) -o build/tb/routed_reset $(ROUTED) tb/cal_search_reset.sv 2> build/tb/routed_reset.log
	vvp -n build/tb/routed_reset

$(ROUTED):
	@echo "no routed netlist: run make flow first"; exit 1

# The datasheet's plots (doc/plots/*.png), from fresh runs: make plots
plots: all
	tools/plots.sh
.PHONY: plots

# Each block's shortest bench at the crossings of the ranges, outside CI: doc/crossings.md
crossings: all
	tclsh tools/crossings.tcl
.PHONY: crossings

# The drawn core, csa_core, from its Magic script (layout/csa_core.tcl): make layout writes
# build/layout/csa_core.gds, which signoff/csa_core.toml checks and extracts
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/csa_core.gds
build/layout/csa_core.gds: layout/csa_core.tcl
	@mkdir -p build/layout && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/csa_core.log 2>&1
	@test -s $@ && ! grep -q '^Error' build/layout/csa_core.log || \
	  { rm -f $@; tail -20 build/layout/csa_core.log; echo "magic wrote no GDS for csa_core"; exit 1; }
.PHONY: layout

# A picture of the drawn core for the datasheet, from its GDS with KLayout
PYTHON_EXE ?= python3
doc/plots/csa_core_layout.png: build/layout/csa_core.gds tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py $< csa_core $@

# Stand-in for the row detector_peak while signoff's extraction adds each MIM unit's
# metal4-metal3 overlap beside the kit's own MIM model (signoff/pending): the extra capacitance
# of one unit extracted alone, and the detector's own 25 fC after the search at tt with the
# core's schematic, which must peak at 245 to 255 mV.
detector-standin: all
	@rm -rf build/standin && mkdir -p build/standin
	magic -dnull -noconsole -rcfile $(MAGICRC) tools/mim_extraction.tcl < /dev/null > build/standin/mim.log 2>&1
	@grep '^mim_unit_extra_ff = ' build/standin/mim.log || { tail build/standin/mim.log; exit 1; }
	signoff sim signoff/begonia.toml channel --corner tt --schematic --out build/standin/sim > build/standin/sim.log 2>&1 \
	  || { tail build/standin/sim.log; exit 1; }
	@awk '/^detector_peak_mv = / { v = $$3 + 0; n++ } \
	  END { if (n != 1) { print "detector-standin: no detector_peak_mv"; exit 1 } \
	        printf "detector_peak_mv = %.2f (schematic core, tt; 245 to 255)\n", v; exit !(v >= 245 && v <= 255) }' \
	  build/standin/sim/spec/channel/tt/run.log
.PHONY: detector-standin

# The input pair's gate area swept at its fixed current, its flicker at the mean and at the
# three-sigma bound, at ss_hot and tt, outside CI: doc/technique.md, doc/plots/technique.png
technique: all
	tools/technique.sh
.PHONY: technique

# The search logic's self-checking bench around the channel's Verilog-A model (ngspice, d_cosim)
logic-model: build/model/channel.osdi build/cosim/cal_search_cosim.so
	@mkdir -p build/logic-model
	ngspice -b benches/logic_bench.sp > build/logic-model/logic_bench.log 2>&1 \
	  || { tail -20 build/logic-model/logic_bench.log; exit 1; }
	@grep -E '^FAIL |^[0-9]+ cases, |^failures = ' build/logic-model/logic_bench.log \
	  || { tail -20 build/logic-model/logic_bench.log; echo "logic-model: the bench printed no result"; exit 1; }
	@grep -q '^failures = 0$$' build/logic-model/logic_bench.log
.PHONY: logic-model
