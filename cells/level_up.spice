.subckt level_up in on on_b dvdd avdd vss late_off=0 late_on=0

* delay resistors
* the turn-on path runs through both resistors and the turn-off path only through the second,
* so late_off moves length from the first to the second and the turn-on delay stays put
.param length_off = {late_off ? 48e-6 : 1e-6}
* late_on holds the ota reset closed until the slot 1 feedback switches have closed, with their
* controls 0.5 ns late, at ff 85 c and 3.0 v
.param length_on = {(late_on ? 260e-6 : 160e-6) - length_off}

* single-input shifter
xn_set b in vss vss sg13_hv_nmos w=4u l=0.45u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; 8x the holding pmos at 1.08 v
xn_clear m dvdd in vss sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u ; source on the input, discharges the delay node
xp_hold b late avdd avdd sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; weak, loses to xn_set
xp_charge charge b avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small against the resistors

* delay
xr_on charge m vss rppd w=0.5u l={length_on}
xr_off m late vss rppd w=0.5u l={length_off}
xc late vss cap_cmim w=5u l=5u ; 38 ff, small so that xn_clear empties it quickly

* sense and drive
xp_sense sense late avdd avdd sg13_hv_pmos w=8u l=0.4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; trip point near half supply
xn_sense sense late vss vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xp_drive drive sense avdd avdd sg13_hv_pmos w=60u l=0.4u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u ; carries the on load through the pass gate
xn_drive drive sense vss vss sg13_hv_nmos w=24u l=0.45u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u

* outputs
* the always-on pass gate delays on by about one inverter, so on and on_b switch together
xn_pass drive avdd on vss sg13_hv_nmos w=24u l=0.45u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u ; sized with xp_out for equal delay
xp_pass drive vss on avdd sg13_hv_pmos w=60u l=0.4u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
xp_out on_b drive avdd avdd sg13_hv_pmos w=30u l=0.4u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u ; 1 pf in under 1 ns at ss_hot
xn_out on_b drive vss vss sg13_hv_nmos w=12u l=0.45u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u

.ends
