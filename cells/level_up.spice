.subckt level_up in on on_b dvdd avdd vss late_off=0 late_on=0 drive=1

* delay resistors
* the turn-on path runs through both resistors and the turn-off path only through the second,
* so late_off moves length from the first to the second and the turn-on delay stays put
.param length_off = {late_off ? 80e-6 : 1e-6}
* late_on holds the ota reset closed until the slot 1 feedback switches have closed, with their
* controls 0.5 ns late, at ff 85 c and 3.0 v
.param length_on = {(late_on ? 390e-6 : 200e-6) - length_off}

* output stages scale with drive; drive=1 is two tgates nn=16 np=32 and 50 ff of wire
* Each stage is skewed towards the edge that opens a switch: on falls through a strong nmos and
* on_b rises through a strong pmos, so a switch opens fast and closes late.
.param wn_on = {max(4e-6*drive, 0.5e-6)}
.param wp_on = {max(4e-6*drive, 1e-6)}
.param wn_onb = {max(2.5e-6*drive, 0.5e-6)}
.param wp_onb = {max(12e-6*drive, 1e-6)}

* single-input shifter
xn_set b in vss vss sg13_hv_nmos w=4u l=0.45u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; 8x the holding pmos at 1.08 v
xn_clear m dvdd in vss sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u ; source on the input, discharges the delay node
xp_hold b late avdd avdd sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; weak, loses to xn_set
xp_charge charge b avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small against the resistors

* delay
xr_on charge m vss rppd w=0.5u l={length_on}
xr_off m late vss rppd w=0.5u l={length_off}
xc late vss cap_cmim w=5u l=5u ; 38 ff, small so that xn_clear empties it quickly

* sense
* minimum devices, so little current flows from rail to rail while the delay node ramps
xp_sense sense late avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; trips high, early on the opening edge
xn_sense sense late vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* outputs
* on_b follows on by one stage, so the nmos of a switch turns off first
xp_on on sense avdd avdd sg13_hv_pmos w={wp_on} l=0.4u ng=1 ad={wp_on*0.34u} as={wp_on*0.34u} pd={2*(wp_on+0.34u)} ps={2*(wp_on+0.34u)}
xn_on on sense vss vss sg13_hv_nmos w={wn_on} l=0.45u ng=1 ad={wn_on*0.34u} as={wn_on*0.34u} pd={2*(wn_on+0.34u)} ps={2*(wn_on+0.34u)}
xp_onb on_b on avdd avdd sg13_hv_pmos w={wp_onb} l=0.4u ng=1 ad={wp_onb*0.34u} as={wp_onb*0.34u} pd={2*(wp_onb+0.34u)} ps={2*(wp_onb+0.34u)}
xn_onb on_b on vss vss sg13_hv_nmos w={wn_onb} l=0.45u ng=1 ad={wn_onb*0.34u} as={wn_onb*0.34u} pd={2*(wn_onb+0.34u)} ps={2*(wn_onb+0.34u)}

.ends
