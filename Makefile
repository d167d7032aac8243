SHELL := /bin/bash
.DELETE_ON_ERROR:

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= staircase
CORNER ?= tt

.PHONY: all cosim flow gates model test test-measure test-logic test-model test-flow signoff sim clean

all: cosim flow gates layout model

# sequencer for d_cosim, built by ngspice's Verilator script
cosim: build/cosim/adc_sequencer_cosim.so

build/cosim/adc_sequencer_cosim.so: rtl/adc_sequencer.sv rtl/adc_sequencer_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -b $(VLNGGEN) ../../rtl/adc_sequencer_cosim.sv ../../rtl/adc_sequencer.sv > vlnggen.log 2>&1 \
	  || { tail -n 30 vlnggen.log; exit 1; }
	# vlnggen names its library after the first .v source, and an .sv one leaves it as .so
	mv build/cosim/.so $@
	# d_cosim takes the ports in this member order; anything else scrambles the controls
	test "$$(grep -o 'out_[a-z]*' build/cosim/_obj_dir/outputs.h | tr '\n' ' ')" = "out_high out_low " \
	  || { echo "cosim: unexpected output port order" >&2; rm -f $@; exit 1; }

# sequencer through the kit's openroad flow, two cores
FLOW_RESULTS := build/flow/results/ihp-sg13g2/adc_sequencer/base

flow: $(FLOW_RESULTS)/6_final_cells.v

$(FLOW_RESULTS)/6_final_cells.v: rtl/adc_sequencer.sv $(wildcard flow/*) scripts/flow.sh
	rm -rf build/flow && mkdir -p build/flow
	time scripts/flow.sh build/flow > build/flow/flow.log 2>&1 || { tail -n 30 build/flow/flow.log; exit 1; }

# the routed sequencer on kit cells for the power bench, one spice subcircuit
gates: build/gates/adc_sequencer_gates.spice

build/gates/adc_sequencer_gates.spice: $(FLOW_RESULTS)/6_final_cells.v rtl/adc_sequencer.sv scripts/gates_spice.tcl
	mkdir -p build/gates
	tclsh scripts/gates_spice.tcl $< $(STDCELL)/spice/sg13g2_stdcell.spice $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
	  rtl/adc_sequencer.sv adc_sequencer_gates > $@

# real-number model of adc_core with the sequencer, and the runner of its long records
# The model is behavioural, so blocking assignments in edge-triggered blocks are intended, and
# its index arguments use only their low bits.
MODEL_SOURCES := rtl/adc_sequencer.sv rtl/adc_model.sv rtl/adc_model_top.sv
MODEL_LINT := -Wall -Wno-BLKSEQ -Wno-SYNCASYNCNET -Wno-UNUSEDSIGNAL --timing --no-sched-zero-delay --timescale 1ns/1ps

model: build/model/adc_model

build/model/adc_model: $(MODEL_SOURCES)
	rm -rf build/model && mkdir -p build/model
	verilator --binary -O3 $(MODEL_LINT) --top-module adc_model_top -j 2 -CFLAGS -O2 \
	  --Mdir build/model/obj -o ../adc_model $(MODEL_SOURCES) > build/model/verilator.log 2>&1 \
	  || { tail -n 30 build/model/verilator.log; exit 1; }

test: test-measure test-logic test-model test-flow

test-measure:
	tclsh tests/endpoint_fit.test
	tclsh tests/ota_loop.test
	tclsh tests/sndr.test
	tclsh tests/offset.test
	tclsh tests/startup.test
	tclsh tests/stage_gain.test
	tclsh tests/settling.test
	tclsh tests/model_sndr.test
	tclsh tests/dnl.test
	tclsh tests/agreement.test
	tclsh tests/model_params.test

test-model: model
	tclsh tests/model.test

test-flow:
	tclsh tests/flow_figures.test
	tclsh tests/gates_spice.test

test-logic:
	mkdir -p build/logic
	verilator --lint-only -Wall rtl/adc_sequencer.sv
	verilator --lint-only -Wall --top-module adc_sequencer_cosim rtl/adc_sequencer_cosim.sv rtl/adc_sequencer.sv
	verilator --lint-only $(MODEL_LINT) --top-module adc_model_top $(MODEL_SOURCES)
	iverilog -g2012 -o build/logic/adc_sequencer_tb.vvp rtl/adc_sequencer.sv rtl/adc_model.sv tests/logic/adc_sequencer_tb.sv
	vvp -n build/logic/adc_sequencer_tb.vvp | tee build/logic/adc_sequencer_tb.log
	grep -q '^failures = 0$$' build/logic/adc_sequencer_tb.log
	grep -q '^reset_unknowns = 0$$' build/logic/adc_sequencer_tb.log

signoff: cosim flow gates layout
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# one bench at one corner while designing
sim: cosim
	signoff sim signoff/cyclic_adc.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

.PHONY: layout layout-png

# mdac array from its script
layout: build/layout/mdac_array.gds

build/layout/mdac_array.gds: scripts/mdac_array.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc scripts/mdac_array.tcl \
	  > build/layout/magic.log 2>&1 < /dev/null
	# magic reports a script error and still exits 0, so the gds it writes last is the test
	test -s $@ || { tail -n 30 build/layout/magic.log; exit 1; }

# the picture of the array in doc/, outside all
layout-png: build/layout/mdac_array.gds
	python3 scripts/layout_png.py $< $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp doc/mdac_array.png

# the datasheet's curves from the last signoff run of cyclic_adc; needs matplotlib
.PHONY: datasheet-plots
datasheet-plots:
	python3 scripts/datasheet_plots.py build/signoff/cyclic_adc doc

.PHONY: crossings offset-300 ordering-skew

# once-only runs outside CI; each leaves its log in build/ for doc/crossings.rst and the README
CROSSING_BENCHES := driver comparator ota_loop settling stage_gain startup
SWEEP_JOBS ?= 2

crossings: cosim
	mkdir -p build/crossings
	status=0; \
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) staircase --corner ss_cold --at vdd=3.6 \
	  --samples 0 -j $(SWEEP_JOBS) --out build/crossings/slow_cold_3v6 > build/crossings/slow_cold_3v6.log || status=1; \
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner ff_cold --at vdd=3.0 --at temp=85 \
	  --samples 0 -j $(SWEEP_JOBS) --out build/crossings/fast_hot_3v0 > build/crossings/fast_hot_3v0.log || status=1; \
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner fast_mos_slow_passives \
	  --samples 0 -j $(SWEEP_JOBS) --out build/crossings/fast_mos_slow_passives > build/crossings/fast_mos_slow_passives.log || status=1; \
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner slow_mos_fast_passives \
	  --samples 0 -j $(SWEEP_JOBS) --out build/crossings/slow_mos_fast_passives > build/crossings/slow_mos_fast_passives.log || status=1; \
	cat build/crossings/*.log; exit $$status

# the staircase with 0.5 ns to 1 ns of adverse skew on every opening control, at tt
ordering-skew: cosim
	mkdir -p build/ordering_skew
	set -o pipefail; signoff sim sweeps/ordering.toml staircase_skew --corner tt --samples 0 -j 1 \
	  --out build/ordering_skew/signoff | tee build/ordering_skew/ordering_skew.log

# the offset row's bench with 300 fixed-seed samples
offset-300: cosim
	mkdir -p build/offset_300
	set -o pipefail; signoff sim signoff/cyclic_adc.toml offset --corner tt --samples 300 -j $(SWEEP_JOBS) \
	  --out build/offset_300/signoff | tee build/offset_300/offset_300.log
