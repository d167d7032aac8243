Design failures
===============

Each entry records a failure met in simulation, its cause and the fix. The run named is the one that
showed it.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Failure
     - Cause
     - Fix
   * - Whole-converter staircase at tt (schematic) with every block as transistors: codes off by a
       constant +3 LSB for D1 = -1, 0 for D1 = 0 and -3 LSB for D1 = +1, plus about half that for D2,
       1.6 LSB after end-point removal
     - the DAC select switch of a capacitor opened on the same edge as its top-plate switch, so its
       channel charge, which depends on the reference on the bus, stayed on the feedback capacitors
     - every bottom-plate switch opens about 1 ns after the top-plate switches of its capacitor,
       inside the switch drivers of adc_core. A trial with two kit delay gates in front of every
       bottom-plate control gave exactly ideal codes at six levels (64, 364, 424, 604, 664, 964)
   * - Whole-converter transient at tt with trapezoidal integration and reltol 2e-3 stopped with
       'timestep too small' at 155 ns, during the supply ramp
     - not isolated; the series resistance inside each cap_cmim gives a 55 fs node that trapezoidal
       integration does not damp, which is the likely cause
     - gear integration is kept for every whole-converter bench
   * - Startup bench at tt (schematic, gear, reltol 1e-3, charge tolerance 0.1 fC) stopped with
       'timestep too small' at 64 ns, during the supply ramp; a charge tolerance of 1 fC stopped the
       staircase at the same instant
     - twenty drivers with their inputs high flip together where the rising logic supply overcomes
       their hold devices, and the single 100 ns ramp segment gave the step control no breakpoint
       to restart from
     - the supply ramps of the whole-converter harness are written in 4 ns segments; the same
       150 ns then runs under every setting tried
   * - Looser integration for speed: trtol restored to 2, 3 or 7 (XSPICE lowers it to 1), reltol
       2e-3, or trapezoidal integration with trtol 7, on the whole converter at tt
     - each stopped with 'timestep too small' at a driver turn-on 3 ns after a clock edge (0.8 us to
       3.3 us into the run), and trtol 7 also at 0.63 us at ss_cold; the failing element is not
       reported by the simulator
     - not used. Gear with reltol 1e-3 and a charge tolerance of 0.1 fC is kept; it roughly halves
       the Newton iterations against the default 0.01 fC and gave the same 16 staircase codes
   * - Power bench at tt with the sequencer on kit cells: 'timestep too small' at 450 ns to 650 ns,
       at clock edges, under every tolerance tried (reltol 1e-4 and 1e-3, charge tolerance, step
       limits, rshunt); the logic alone on kit cells stops as well, at 41 ns with unloaded outputs
       and at 500 ns with 10 fF on each
     - not found; the stops follow the kit flip-flops' clock edges, and a copy with the falling-edge
       register clocked straight from clk ran through 0.7 us
     - open. The power row stands in ``signoff/pending``; the same bench with the co-simulated
       sequencer gives the analog supply's figure
   * - Supply power at tt, with the co-simulated sequencer, over conversions 3 and 4: 3.52 mW from
       avdd, over the 3.5 mW limit before the logic is counted
     - the 27 drivers. The driver bench reads 14 pJ a transition with its load, and a conversion
       makes about 140 driver transitions, so the drivers take about 2 mW against a budget of
       0.35 mW. The slow RC node into the sense inverter and drive stages sized for 1 pF on every
       control, the CMFB phases included, are the cause
     - open. Two smaller drivers were drawn and met every timing figure of the driver bench at the
       four corners and both supply crossings: a cell with a 1 um sense inverter feeding a buffer
       (0.69 mW for the 27 drivers at tt, against 1.55 mW for the old cell on the same bench) and
       the old cell with its sense, drive and output stages scaled to each load and a 74 fF delay
       capacitor (0.94 mW; the power bench then read 2.95 mW in all at tt, run PW1). With either, the
       whole converter stops in simulation (next entry), so the old cell was kept then. The lean
       cell of the entry on lean switch drivers below runs through under the 0.5 ns step cap, and the
       power bench reads 2.529 mW at tt with it (run PW2)
   * - Slow cold corner (ss, -40 C, 3.0 V): the startup bench stops with 'timestep too small' at
       1.19 us, the settling bench finds no operating point, while the staircase runs through
     - the bias lines come up one after another, each charged by a few microamperes into its
       decoupling: vbp, then vcn (5 uA into 2.7 pF, 0.36 V at 640 ns), then vbn and vcp. Until vcn is
       up the n-boosters' folded cascodes are off, the NMOS cascodes of the OTA are dead, and the
       cascode sources and the tail sink to 0 V; the run stopped in that state
     - vbp keeps 1.35 pF and vcn and vcp 0.6 pF each. The startup bench at ss_cold then gave codes
       640 and 383 (step 257, 0 LSB), run directly in ngspice on the working tree of 2026-12-22 23:00
   * - Fast cold corner (ff, -40 C, 3.6 V): the staircase stops with 'timestep too small' at 0.47 us,
       in the first conversion; after the cut above it stopped at 0.39 us, and the 2.45 us slice at
       tt stopped at 0.54 us
     - the n-boosters' fold nodes rise to the booster tail while vbn, the sinks' gate, is still
       charging its 2.7 pF, and fall back fast once it is up. Under a charge tolerance of 0.1 fC the
       step control collapses in that fall; with the default 0.01 fC the same run goes through, at
       83 CPU-s a us instead of about 65 (slice at tt), and 0.03 fC and 0.05 fC still stop
     - vbn keeps one 1.35 pF capacitor: the CMFB now refreshes once a slot, not twice, so half the
       charge reaches it. vbn is then up by about 380 ns at tt and 400 ns at ss_cold, with vcn by
       450 ns and vcp by about 600 ns, and the 1.2 us slices at tt and ff_cold run through at 0.1 fC
   * - Booster loops broken at their outputs in the loop bench: 33 to 36 degrees of margin at tt and
       ss_hot, all crossing at 300 MHz to 380 MHz, against the 45 degree row
     - the folding and mirror nodes of both boosters sat too close to the booster crossover (wide
       two-finger input pairs and 2 um by 1 um mirrors)
     - smaller one-finger input pairs, lower tails (9 uA and 14 uA), short folded cascodes and small
       mirrors put those poles near 1 GHz; the loop bench reads 59 to 62 degrees at the four
       corners, with the booster crossover about five times the main loop's in slots 8 and 9
   * - With those boosters the whole converter stopped with 'timestep too small' at 0.29 us (ff_cold)
       and 0.33 us (tt), before the reset was released, under every tolerance tried (charge
       tolerance 0.01 fC to 0.1 fC, abstol, first-order gear, a node shunt)
     - until vbn is up, the n-booster's tail node floats with its fold nodes near 2 V and falls at
       0.16 V/ns once the sinks win; with only junction capacitance on it the step control collapsed
     - 38 fF of kit MIM from that tail node to avdd. The 0.6 us and 1.2 us slices then run through at
       all four corners, and the booster margin reads 61.7 degrees at tt and 60.6 at ff_cold
   * - Extracted array, first drawing: stage gain error +0.073 % at tt (+0.05 % to +0.09 % at the
       corners), against -0.006 % to -0.026 % for the schematic
     - unequal couplings from neighbouring spines and parallel links: outp to sumn 4.5 fF with outn to
       sump near zero, 23 fF between t2n and t4n against 1.7 fF on the p side
     - a vss shield beside every signal spine and channel track, mirrored p and n routing, and two
       placement rows swapped so that each plate has the same neighbours as its mirror; the largest
       p/n difference fell to 0.24 fF and the error to -0.016 % at tt
   * - Extracted array: stage_gain bench at 179 CPU-s against 33 s on the schematic
     - every transmission gate was drawn as many 4 um fingers, and extraction kept each finger as a
       device, 990 in all against 114
     - each transistor is one finger of the full width from the kit generator (Magic extracts each
       gate rectangle as a device, and the kit refuses gate shapes that are not rectangles); 114
       devices, 52 CPU-s
   * - Reset gap of the OTA reset driver with its input 0.5 ns early: -0.13 ns at ff_cold and -0.34 ns
       at ff, 85 C, 3.0 V / 1.32 V, so the reset began to open before the slot 1 feedback switches
       closed
     - the late_on delay was sized without skew between the logic outputs
     - 260 um of rppd in the late_on path in place of 216 um; the reset gap reads 0.62 ns to 2.17 ns
       at the four corners and both supply crossings
   * - Offset bench, 300 samples at tt: 8 samples gave no figure
     - the bench's check of its operating point found an output or vcmi still moving by 5 mV to 16 mV
       in the 8 ns before the clock
     - the switches that the reset closes at about 8 ns kick vcmi by up to 70 mV, and it rings for
       about 4 ns; the drift was read from 10 ns. The clock now starts at 40 ns and the drift is read
       from 30 ns to 38 ns, with the same bounds
   * - Whole CI on a clean clone of commit 8308843 (run CI3): the staircase at tt and ff_cold and the
       startup bench at ff_cold stop with 'timestep too small' at 0.29 us to 0.34 us, three offset
       samples stop during their conversion, and two stage_gain samples stop at 3.7 ns (node avdd)
     - the 38 fF tail capacitor had been tried only with the schematic array; with the extracted
       array the n-boosters' power-up fall still collapses the step control. The old boosters with
       the extracted array stopped at ss_hot (0.38 us) in the same short test
     - 150 fF of kit MIM on that tail node in place of 38 fF. The signoff decks of CI3 with only
       that change, run directly in ngspice (run R2): the staircase gave all 16 codes ideal at the
       four corners (1067 to 1441 CPU-s), the startup bench 0 LSB at the four corners, the two
       stopped stage_gain samples ran, and the booster margin reads 60.6 to 62.7 degrees
   * - Planted fault booster_n_mirror_diode in CI3: not counted as caught
     - at ff_cold the faulted n-booster loop reads -91 degrees at 100 Hz, so ota_loop stops with its
       reversed-feedback error and gives no gain; the run at tt gave 70.2 dB
     - the loop bench reads a loop's sign at 100 Hz only where its gain there is above 0 dB; a loop
       below 0 dB has no crossing and withholds its kind's figure. The faulted run at ff_cold then
       reads 52.7 dB of gain and no booster margin (run R2)
   * - Offset bench in CI3: every sample failed the bench's operating-point check (vcmi moving 2 to
       3.6 mV in the 8 ns before the clock, against 2 mV)
     - the same late read of the reset kick as in the 300-sample run, made worse by the smaller bias
       decoupling
     - the 40 ns start above; two samples at tt then gave -0.69 LSB and +0.10 LSB with the drift
       read at 0.1 mV
   * - Settling bench at ss_cold: no operating point (gmin and source stepping fail, then the
       transient operating point stops)
     - not isolated: the array's floating plates have no dc path, and KLU and the node shunt were
       added together
     - KLU and 1 Tohm on every node, as in the offset bench; the operating point then converges under
       dynamic gmin stepping and the bench reads 0.0037 LSB at ss_cold, with the other corners within
       0.0001 LSB of their earlier figures (run R2)
   * - Stage gain bench, 30 samples on the extracted array: one sample read gain errors of -0.9 %
       to -1.3 % and an output 0.79 V from vcm in cycle 5, from an offset probe of 0.22 V
     - vcmi sat at 1.53 V in that sample. The replica's tail was 1.25 times wide for its current,
       so a few percent of mismatch between it, its pmos source and the vbn reference put it in
       saturation, and vcmi then rose until the summing nodes carried the difference. Of 400 bias
       samples alone, 11 had vcmi above 1.1 V against 0.91 V nominal, and one 1.70 V
     - the replica runs at 20 uA in four fingers of each device, its tail is 1.5 times wide for its
       current, and the vbn reference leg has two fingers. Of 300 bias samples, vcmi then lies
       between 0.83 V and 0.90 V (0.86 V nominal at tt, 55 mV to 60 mV lower than before at every
       corner), for 25 uA more from avdd
   * - Smaller switch drivers, first cut (a 1 um sense inverter feeding a buffer, 0.69 mW for the
       27 drivers): the whole converter stopped with 'timestep too small' about 5 ns after a falling
       clock edge in 13 of the first 21 offset samples and at three staircase corners; the
       scaled-down cell that replaced it stopped the same way in 8 of 30 offset samples and at all
       four staircase corners
     - not isolated. The stops fall where the strobe drivers turn on; swapping either the strobe
       drivers or all the others back to the old cell let a failing 300 ns slice through, so no one
       driver is the cause
     - not fixed. Tried on the ten failing offset samples of the scaled cell, run to the end: a gmin
       of 10 pS (no change; the four staircase corners stopped at the same instants), 2 fF of wire
       on every internal node of the comparators (9 of 10 ran through), 2 fF on the stacked nodes
       of their SR latches alone (3 of 10), the stacks of the SR latches swapped (7 of 10), six
       units on both strobe drivers (7 of 10), and the default charge tolerance of 0.01 fC (9 of 10,
       at 1.65 times the CPU). The old cell stops too, more rarely: 2 of 30 offset samples with the
       150 fF booster capacitor, both about 4 ns after a falling clock edge
   * - Power bench with the sequencer on kit cells: 'timestep too small' at 0.30 us
     - the kit's model of the 1.2 V devices returns NaN inside a Newton solve when the step control
       has let a step grow to 0.2 ns to 0.25 ns inside a clock edge while a kit flip-flop switches.
       A lone toggling sg13g2_dfrbp_1 stops the same way after 12 us, six of them after 1.05 us;
       an inverter chain runs through
     - the clock and reset edges of the gate-level harness are written in 0.1 ns pieces, whose
       breakpoints keep the step short at every edge. The bench then runs its 4.5 us at reltol 1e-4
       (about 465 CPU-s a simulated us); at reltol 1e-3 it still stops at 0.35 us to 0.41 us, where
       the comparator outputs change mid-slot
   * - With the robust vcmi replica (run SV4, the signoff decks on the working tree): the settling
       bench at ff_cold stops 2.9 ns in, and the staircase at ff_cold at 14.0 us; with the bias of
       before, both ran through
     - the settling stop falls where C7, C8 and the DAC bus are released right after the operating
       point. The staircase stop is of the kind above and was not isolated
     - settling: the release moved from 2 ns to 12 ns; the bench then reads 0.0046, 0.0040, 0.036
       and 0.0004 LSB at tt, ss_cold, ss_hot and ff_cold. The staircase at ff_cold is open
   * - Stage gain bench, sample 20 of 30: cycle 8 of run b left its 0.5 V window
     - the two runs are centred on minus the offset that a probe at zero input reads, and the probe
       read it from the cycle 2 residue over 4, 0.4 mV off for that sample
     - the probe reads the cycle 4 residue over 16; sample 20 then gives +0.029 %. The same change
       to the release of C7 and C8 as in the settling bench stopped 3 samples in 30 instead of one,
       and was not kept
   * - Whole-converter runs that stopped with 'timestep too small' a few nanoseconds after a falling
       clock edge: offset samples 17 and 19 of 30, the staircase at ff_cold at 14.0 us, and stage_gain
       sample 1 of 30 at 3.9 ns (run CI4)
     - after a strobe driver's RC node starts to ramp, the step control doubles the step up to about
       2.1 ns, and that step spans the driver's trip, the strobe edge and both latch decisions.
       Newton fails on it with NaN from the PSP models, and ngspice retries from the NaN iterate down
       to its least step. In stage_gain the operating point also left the SR latches on their
       metastable point, with the strobes held low, and a latch resolved inside one long step
     - a maximum step of 0.5 ns on the tran line of every whole-converter and stage gain bench, and
       the SR latches of both stage gain benches cleared by .ic, as in the offset bench.
       Run D1: all 30 offset samples and all 30 stage_gain samples run (samples 17 and 19 read
       +0.041 and +0.428 LSB), the staircase at ff_cold gives all 16 codes ideal, and an offset
       sample takes 69 s to 104 s with eight runs sharing the cores, against 54 s to 130 s in CI4
   * - Array configuration, array_gain at ss_cold: the bench refused its run, with the upper output of
       cycle 8 0.53 V from vcm, outside the measurement's 0.5 V window (run CI4)
     - not the differential residue but the output common mode, which climbs from 1.61 V in cycle 1
       to 1.77 V in cycle 8 at ss_cold (1.54 V to 1.60 V at tt). The OTA tail sits in triode with
       78 mV across it at the sampling instant, and the summing nodes' common mode, which nothing
       holds during the eight cycles, falls from 0.93 V to 0.87 V; the tail's drain follows it down
       to 34 mV, so the CMFB raises the tail gate from 0.98 V to 1.12 V (vbn 0.90 V), and the output
       common mode rises with it (run D1, the array_gain deck with the common modes saved)
     - the two inputs of both stage gain benches lie 3 mV apart instead of 4 mV, so that cycle 8
       swings 0.19 V a side. array_gain then reads -0.044 % at ss_cold and the stage gain bench
       -0.014 % at the slow, cold, 3.6 V crossing (run D1). The small drain voltage of the tail at
       ss_cold is not changed here
   * - Power bench at reltol 1e-3, for CPU time: with a 0.5 ns step cap it stopped with 'timestep too
       small' at 0.71 us, and with a 0.1 ns cap at 0.35 us, 'node vinp' both times (run D1)
     - the kit's 1.2 V cells, as in the entry above on the power bench; the stops fall between clock
       edges, where the comparator outputs reach the logic
     - not used; the power bench stays at reltol 1e-4 with its 0.1 ns clock pieces and no cap
   * - Staircase at ss, -40 C, 3.6 V / 1.08 V with the 0.5 ns step cap: 'timestep too small' at
       5.31 us, 7 ns after a falling clock edge; with a 0.25 ns cap at 3.91 us (run X4)
     - not isolated. ``set ngdebug`` shows a NaN Newton iterate ('node vinp is nan'), the mechanism of
       the entry above, which a shorter step does not prevent here
     - none in the harness. With the default charge tolerance of 0.01 fC the same deck runs through
       and gives all 16 codes ideal (X4), at about 1.65 times the CPU of 0.1 fC, which CI's budget
       does not allow on every bench; listed under ``crossings``
   * - Skewed staircase (``make ordering-skew``): the post script refused the run with 'unreadable
       value in: ideal_01 = failed', although the log held all 16 codes ideal
     - the deck's ``.meas tran ideal_NN param='N'`` lines fail in ngspice's numparam ('insertnumber:
       fails') in this deck, while the same lines work in the plain staircase; the two skew measures
       failed the same way
     - the measures run from a control section, which echoes the ideal codes and takes the applied
       skews with let
   * - Settling bench with the same 0.5 ns step cap (run CI5): at ss_hot the bench refused its run,
       the held slot 1 residue still moving by 0.0204 LSB against its bound, and the tt figure moved
       from 0.0046 LSB to 0.0087 LSB
     - the settling figures are a few thousandths of an LSB, so the step sequence alone moves them;
       the bench had never stopped, and the cap was added to it only for uniformity
     - the settling bench runs without the cap, as in CI4
   * - Lean switch drivers, first cut (the 1.2 V shifter and delay kept, a minimum sense inverter,
       then one stage for on and one for on_b, each sized to its load): on the driver bench at tt
       the edges took 1.23 ns, on_b followed on by 1.75 ns, break-before-make fell to 1.13 ns and the
       bottom-plate gates left their rails 0.60 ns before the top-plate gates were off
     - on_b is an inverter of on, so the PMOS of each switch turned off one loaded stage after its
       NMOS; the smaller sense gate also took charge off the delay node and shortened the turn-on
       delay
     - every stage is skewed towards the edge that opens a switch (the sense stage trips high, the
       on stage has a strong NMOS, the on_b stage a strong PMOS), so a switch opens fast and closes
       late; the turn-on resistor is 200 um (390 um for the OTA reset) and the bottom-plate turn-off
       resistor 80 um. The driver bench then reads 2.02 ns to 3.46 ns of break-before-make, the
       top plates fully off 0.28 ns to 0.48 ns before a bottom-plate gate leaves its rail, and 3.6
       pJ to 6.4 pJ a transition at the four corners, against about 14 pJ for the cell of 1 pF
       (runs DR5)
   * - Charge tolerance of 1 fC for CPU time, staircase at ss_cold with the lean drivers: 'timestep
       too small' at 6.9 us (run R2); it ran 42 CPU-s a simulated us until then, against 67 with 0.1 fC
     - not isolated
     - not used; the harness keeps 0.1 fC
   * - Step cap of 1 ns instead of 0.5 ns on the converter harness, for CPU time (2.45 us slice of the
       staircase at tt with the lean drivers): 'timestep too small' at 1.90 us (run R4)
     - the mechanism of the 0.5 ns cap's entry: a step long enough to span a strobe driver's trip
       and the latch decision
     - not used; the cap stays at 0.5 ns
   * - Power bench with the lean drivers and no step cap: 'timestep too small' at 34.9 ns, inside the
       supply ramp (avdd near 1.15 V, dvdd near 0.42 V), 'trouble with node vinp' (run PW2)
     - not isolated; with a 0.5 ns or a 0.1 ns cap the same ramp runs through
     - the power bench caps its step at 0.5 ns like the other whole-converter benches
   * - Power bench at settings looser than reltol 1e-4, for CPU time (old drivers, run H1): reltol
       1e-3 stopped at 34.5 ns, 1e-3 with the default charge tolerance at 604 ns, 5e-4 at 405 ns,
       3e-4 at 407 ns, 2e-4 at 607 ns, 1e-4 with trtol 10 at 1.30 us and with trtol 20 at 556 ns;
       clock edges in 0.2 ns pieces ran through with the same codes and 3.5399 mW against 3.5398 mW
       but saved only 4 % (1689 against 1768 CPU-s)
     - every stop falls 3.4 ns to 7.5 ns after a clock edge, where the step has doubled in the quiet
       stretch and one long step crosses the drivers' and comparators' switching (NaN Newton iterate,
       'node vinp is nan'). 87 % of the time points lie within 8.5 ns after an edge and 88 % of the
       time is device evaluation, mostly of the roughly 2,000 devices of the logic on kit cells, so
       looser tolerances save nothing where the time goes
     - not used; the power bench stays at reltol 1e-4
   * - Power bench with the lean drivers and the 0.5 ns step cap at looser tolerances, for CPU time
       (run PW4, directly in ngspice from the harness' netlist of commit 47b7b1a): reltol 1e-3
       stopped at 1.41 us after 368 CPU-s, reltol 3e-4 at 0.51 us, reltol 1e-3 with a 0.2 ns cap at
       0.71 us, each with 'trouble with node vinp'; until its stop reltol 1e-3 ran at about 260 CPU-s
       a simulated us against 390 at reltol 1e-4
     - a NaN Newton iterate of the kind described for H1; the step cap that lets the analog benches
       run through does not prevent it where the kit's 1.2 V cells switch
     - not used; the power bench stays at reltol 1e-4 with the 0.5 ns cap
   * - Planted circuit fault of the sndr row (one C1p square drawn as a dummy) not counted caught in
       CI8: the model bench read sndr 37.24 dB at tt, but exited without a figure at ss_cold and
       ss_hot (slot 1 residue 42.6 mV and 44.0 mV, where the settling bench's check holds it within
       10 % of 50 mV) and at ff_cold (the p side of the sampling network reads a lag of -16 ps and
       the n side 2.52 ns, against 1.26 ns for both without the fault)
     - the checks were tighter than a working but wrongly drawn array allows. With the sides unequal,
       part of the summing nodes' common-mode motion turns into residue (15 % low), and vcmi and the
       top plates move with the input, so the p side alone reads a lead while the mean of the two
       sides, which the model takes, stays at 1.25 ns against 1.26 ns (run F2, the ff_cold deck rerun
       with the plates' phases printed)
     - the slot residue is held within 25 % of its gain (a stuck, reversed or halved network still
       fails), and the sampling lag is checked on the mean of the two sides. The fault then reads
       sndr 37.2 dB to 37.4 dB at the four corners, and the unfaulted design 60.85 dB at ss_cold as
       before (F2)
   * - Logic flow with one 0.5 ns output window for both Liberty corners: the switch and strobe
       outputs closed only to within about 0.02 ns of it, missing by up to 0.017 ns (flow set-up
       runs before F1)
     - a flip-flop's clock-to-output delay at the slow corner is about 2.5 times that at the fast
       one, so one window spends most of the 0.5 ns on the spread between corners
     - the window is placed at each corner after the mean clock arrival, 0.35 ns to 0.85 ns at slow
       and 0.1 ns to 0.6 ns at fast; the flow's two-corner session gets their span and the flow bench
       times each corner alone against its own window (F1: setup slack 0.076 ns, hold 0.084 ns)
   * - Break-before-make of the sub-ADC multiplexer pair inside adc_core (c4_out opening against
       sub_input closing): 1.14 ns at ff_cold and 1.55 ns at tt with every opening control 0.5 ns
       late, every code exact (run BB1), short of the 1.5 ns that "Cyclic ADC architecture" gives
       every transmission gate
     - each driver's drive parameter counts only its switch gates, while the extracted array puts
       129.0 fF and 131.5 fF of wiring capacitance, coupling included, on c4_out and c4_out_b (CI11's
       extracted netlist), several times their gate load, so the late_off opening of c4_out is
       slow; sub_input, outside the array, closes at full speed. The driver bench measures each
       flavour at drive 1 with two tgates and 50 fF, so it cannot see this pair
     - not built: c4_out's driver sized for its wiring, and a bench of adc_core's own drivers at
       their drawn loads. The datasheet claims the 1.5 ns for the driver bench's flavours only, and
       the pair stands under ``bbm_core`` in ``signoff/pending``
