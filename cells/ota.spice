.subckt ota inp inn outp outn vcm cmfb_a cmfb_a_b cmfb_b cmfb_b_b vbn vcn vbp vcp vrn vrp avdd vss
xopen inp inn outp outn vcm cmfb_a cmfb_a_b cmfb_b cmfb_b_b vbn vcn vbp vcp vrn vrp vcmfb vcmfb
+ gnp gnp gnn gnn gpp gpp gpn gpn avdd vss ota_open
.ends

* each loop of the ota ends in a pair of ports here, the driving output and the gate it drives,
* so that a loop-gain probe can sit between them
.subckt ota_open inp inn outp outn vcm cmfb_a cmfb_a_b cmfb_b cmfb_b_b vbn vcn vbp vcp vrn vrp
+ cmfb_out tail_gate bnp_out gnp bnn_out gnn bpp_out gpp bpn_out gpn avdd vss
xcore inp inn outp outn xp xn yp yn gnp gnn gpp gpn tail_gate vbp avdd vss ota_core

* one booster per cascode
xbnp xp vrn bnp_out vbp vbn vcn avdd vss booster_n
xbnn xn vrn bnn_out vbp vbn vcn avdd vss booster_n
xbpp yp vrp bpp_out vbn vcn vbp vcp avdd vss booster_p
xbpn yn vrp bpn_out vbn vcn vbp vcp avdd vss booster_p

xcm outp outn vcm vbn cmfb_out cmfb_a cmfb_a_b cmfb_b cmfb_b_b avdd vss cmfb
.ends
