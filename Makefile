SHELL := /bin/bash
.DELETE_ON_ERROR:

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= staircase
CORNER ?= tt

.PHONY: all cosim gates test test-measure test-logic signoff sim clean

all: cosim gates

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

# sequencer on kit cells for the power bench, one spice subcircuit
gates: build/gates/adc_sequencer_gates.spice

build/gates/adc_sequencer_gates.spice: rtl/adc_sequencer.sv scripts/synth.tcl scripts/gates_spice.tcl
	mkdir -p build/gates
	yosys -q -l build/gates/yosys.log -c scripts/synth.tcl -- build/gates/adc_sequencer_gates.v \
	  || { tail -n 30 build/gates/yosys.log; exit 1; }
	tclsh scripts/gates_spice.tcl build/gates/adc_sequencer_gates.v $(STDCELL)/spice/sg13g2_stdcell.spice \
	  adc_sequencer_gates > $@

test: test-measure test-logic

test-measure:
	tclsh tests/endpoint_fit.test
	tclsh tests/ota_loop.test
	tclsh tests/sndr.test
	tclsh tests/offset.test
	tclsh tests/startup.test
	tclsh tests/stage_gain.test
	tclsh tests/settling.test

test-logic:
	mkdir -p build/logic
	verilator --lint-only -Wall rtl/adc_sequencer.sv
	verilator --lint-only -Wall --top-module adc_sequencer_cosim rtl/adc_sequencer_cosim.sv rtl/adc_sequencer.sv
	iverilog -g2012 -o build/logic/adc_sequencer_tb.vvp rtl/adc_sequencer.sv tests/logic/adc_sequencer_tb.sv
	vvp -n build/logic/adc_sequencer_tb.vvp | tee build/logic/adc_sequencer_tb.log
	grep -q '^failures = 0$$' build/logic/adc_sequencer_tb.log
	grep -q '^reset_unknowns = 0$$' build/logic/adc_sequencer_tb.log

signoff: cosim
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# one bench at one corner while designing
sim: cosim
	signoff sim signoff/cyclic_adc.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
