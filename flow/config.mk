export DESIGN_NAME = adc_sequencer
export DESIGN_NICKNAME = adc_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/adc_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQUENCER_ROOT)/flow/adc_sequencer.sdc
export SEQUENCER_SDC = $(SDC_FILE)

# slow and fast corners, both repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.02

# floorplan for about 320 cells
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.7

# clock tree within the fanout limit of 8
# At a buffer distance of 100 um the root buffer drove all 16 leaf buffers, twice the limit. At
# 40 um a level of buffers lies between them.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 40

# The port delays count from the built tree, so the timing repair skipped here runs after the SDC
# is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_ROOT)/flow/post_cts.tcl

export MAKE_TRACKS = $(SEQUENCER_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_ROOT)/flow/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(SEQUENCER_ROOT)/flow/final_netlist.tcl
