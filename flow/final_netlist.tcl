# every instance, fill cells included, for the gate-level power bench
write_verilog $::env(RESULTS_DIR)/6_final_cells.v
