current_design adc_sequencer

set clk_period 100.0
set switch_load 0.03
set data_load 0.01

create_clock -name clk -period $clk_period [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port groups
set comparators [get_ports {sub_high sub_low flash_high flash_mid flash_low}]
set rising_switches [get_ports {cmfb_a cmfb_b sub_input ota_reset_n c1_top_sum c2_top_sum c34_top_sum
  c78_top_sum c78_top_cmi c2_out c3_out c4_out c8_out dac[*] c1_dac c2_dac c3_dac c7_dac}]
set falling_switches [get_ports c12_top_cmi]
set double_edge [get_ports {strobe_sub strobe_flash c34_top_cmi track}]
set results [get_ports {data[*] data_valid}]

# A control drives up to two level shifters in adc_core and their wire, a result only nearby logic.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load $switch_load [concat $rising_switches $falling_switches $double_edge]
set_load $data_load $results

# Port delays count from the mean clock arrival at the registers once the tree is built, so the
# window holds the outputs to each other and not to the clock pin.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# comparator decisions
# They settle within the decision window after the mid-slot strobe and return to zero once the
# strobe falls, at the earliest 0.5 ns after the rising edge that registers them.
set_input_delay {*}$outside -clock_fall -max 45.0 $comparators
set_input_delay {*}$outside -clock_fall -min 0.5 $comparators
set_input_delay {*}$outside -min 0.5 -add_delay $comparators

# rst_n is asserted and released asynchronously to clk, so its paths keep a bound but no hold check
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# output window of the switch and strobe controls
# The window opens later at the slow corner, where the clock-to-output delay of a flip-flop is more
# than twice that at the fast one. One position for both corners would spend the 0.5 ns on that
# spread and not on the skew between outputs. The flow's two-corner session (FLOW_CORNER unset) is
# given the span of both windows, and each corner is then timed alone against its own.
set corner [expr {[info exists ::env(FLOW_CORNER)] ? $::env(FLOW_CORNER) : "both"}]
set window_open [dict get {slow 0.35 fast 0.1 both 0.1} $corner]
set window_close [dict get {slow 0.85 fast 0.6 both 0.85} $corner]
set_output_delay {*}$outside -max [expr {$clk_period - $window_close}] [concat $rising_switches $double_edge]
set_output_delay {*}$outside -min [expr {-$window_open}] [concat $rising_switches $double_edge]
set_output_delay {*}$outside -clock_fall -max [expr {$clk_period - $window_close}] -add_delay [concat $falling_switches $double_edge]
set_output_delay {*}$outside -clock_fall -min [expr {-$window_open}] -add_delay [concat $falling_switches $double_edge]

# A double-edge output is timed from each edge to its own window. Its rising-edge flop never
# moves it at a falling edge nor the reverse, so the two crossed pairings are false.
set_false_path -rise_from [get_clocks clk] -through $double_edge -fall_to [get_clocks clk]
set_false_path -fall_from [get_clocks clk] -through $double_edge -rise_to [get_clocks clk]

# results
set_output_delay {*}$outside -max 20.0 $results
set_output_delay {*}$outside -min 0.0 $results
