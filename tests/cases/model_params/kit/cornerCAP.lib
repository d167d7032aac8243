* made-up capacitor corners in the layout of a kit's library, for the tests of model_params.tcl
.LIB cap_slow
.param cap_carea = 2*1.0E-15
.param cap_cpara  = 1.1

.include capacitors_mod.lib
.ENDL cap_slow

.LIB cap_fast
.param cap_carea = 0.5E-15
.include capacitors_mod.lib
.ENDL cap_fast

.LIB cap_bad
.param cap_carea = 1.0E-15
.include bad_mod.lib
.ENDL cap_bad
