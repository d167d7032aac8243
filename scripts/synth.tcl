yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set netlist [lindex $argv 0]

read_liberty -lib $liberty
read_slang rtl/adc_sequencer.sv --top adc_sequencer
hierarchy -check -top adc_sequencer
synth -top adc_sequencer -flatten

# registers that reset to 1 take Q_N of the two-output flop, not a one-output flop and an inverter
dfflibmap -liberty $liberty -dont_use sg13g2_dfrbpq_*
abc -liberty $liberty
opt_clean
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# an output that is only another port's net would become a short in spice
insbuf -buf sg13g2_buf_1 A X
opt_clean

check -assert
tee -o [file rootname $netlist].stat stat -liberty $liberty
write_verilog -noattr -noexpr $netlist
