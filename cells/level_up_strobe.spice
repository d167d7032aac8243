.subckt level_up_strobe in on dvdd avdd vss drive=1

* a strobe needs no complement, and no ordering delay beyond the turn-on one
* drive=1 is three comparator strobe inputs, about 60 ff each
.param length_off = 1e-6
.param length_on = {200e-6 - length_off}
.param wn_on = {max(2.4e-6*drive, 0.5e-6)}
.param wp_on = {max(6e-6*drive, 1e-6)}

* shifter and delay, as in level_up
xn_set b in vss vss sg13_hv_nmos w=4u l=0.45u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xn_clear m dvdd in vss sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
xp_hold b late avdd avdd sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp_charge charge b avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

xr_on charge m vss rppd w=0.5u l={length_on}
xr_off m late vss rppd w=0.5u l={length_off}
xc late vss cap_cmim w=5u l=5u

* sense and output
xp_sense sense late avdd avdd sg13_hv_pmos w=1.3u l=0.4u ng=1 ad=0.44p as=0.44p pd=3.28u ps=3.28u
xn_sense sense late vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

xp_on on sense avdd avdd sg13_hv_pmos w={wp_on} l=0.4u ng=1 ad={wp_on*0.34u} as={wp_on*0.34u} pd={2*(wp_on+0.34u)} ps={2*(wp_on+0.34u)}
xn_on on sense vss vss sg13_hv_nmos w={wn_on} l=0.45u ng=1 ad={wn_on*0.34u} as={wn_on*0.34u} pd={2*(wn_on+0.34u)} ps={2*(wn_on+0.34u)}

.ends
