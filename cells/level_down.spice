.subckt level_down in out dvdd vss

* the pmos gate swings to 3.3 v above a 1.2 v source and well, which the thick oxide takes
xn1 mid in vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; full 3.3 v drive
xp1 mid in dvdd dvdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; only 1.08 v of drive at ss_cold

xn2 out mid vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; restores polarity
xp2 out mid dvdd dvdd sg13_hv_pmos w=3u l=0.4u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

.ends
