Crossings
=========

The corners move both supplies together. The crossings are run once, outside CI, by
``make crossings``: each block's shortest bench at slow -40 C with 3.6 V analog and 1.08 V logic
(the level shifters' worst case), at fast 85 C with 3.0 V and 1.32 V, and with the passives
crossed against the transistors at 3.3 V and 27 C. The supply and temperature crossings are the
signoff corners ss_cold and ff_cold with ``--at``; the passive crossings are the two corners of
``sweeps/crossings.toml``, which also runs the comparator bench. The staircase runs at the first
crossing only.

Runs
----

- **X3**: ``make crossings`` (``signoff sim`` on ``sweeps/crossings.toml``) on the working tree of
  the landing that follows commit 9b51db6, 2026-12-23: the extracted array, every other block its
  schematic. The stage gain bench at the slow, cold, 3.6 V crossing ran before its offset probe
  was moved to cycle 4; run again with the new probe it gave the same miss. The settling bench at
  that crossing ran with the C7, C8 and DAC bus release at 2 ns; at the other three it ran at 12 ns.
- **X4**: the three items that failed in X3, run again on the design of X3 with the benches of
  commit 5468812 (a 0.5 ns step cap on every converter bench, the stage gain inputs 3 mV apart),
  2026-12-23, each by ``signoff sim`` at its crossing. The staircase at the slow, cold, 3.6 V
  crossing was also run from the same deck with a 0.25 ns cap and with the default charge
  tolerance of 0.01 fC in place of the harness' 0.1 fC.
- **X5**: the driver bench alone at the four crossings with the lean drivers (each stage sized to
  its load and skewed towards the opening edge, 50 fF of wire on each output), by ``signoff sim``
  on ``sweeps/crossings.toml`` on the working tree of 2026-12-23 before the landing that follows
  commit 60314cb. The other benches of X3 and X4 were not run again with these drivers.

In X3 the staircase at the slow, cold, 3.6 V crossing and the startup bench with slow transistors
and fast passives stopped with 'timestep too small' while the bias lines came up, and the stage gain
bench at the slow, cold, 3.6 V crossing refused its run. In X4 the startup bench and the stage gain
bench are met. The staircase there now passes power-up but still stops, at 5.3 us with the 0.5 ns
cap and at 3.9 us with a 0.25 ns cap, a few nanoseconds after a falling clock edge, with a NaN in
the Newton iterate. With the default charge tolerance the same deck runs through and gives all 16
codes ideal, so the converter works at that crossing; the stop with the harness' charge tolerance
stands in ``signoff/pending`` under ``crossings``. The opening order of the top plates before the
bottom plates is only 0.003 ns with slow transistors and fast passives.

.. list-table::
   :header-rows: 1
   :widths: 14 12 22 32 10 8

   * - Block
     - Bench
     - Crossing
     - Figure
     - Result
     - Run
   * - level_up
     - driver
     - ss, -40 C, 3.6 V / 1.08 V
     - break-before-make 2.03 ns, top plate first by 0.38 ns, reset gap 2.17 ns
     - met
     - X3
   * - level_up
     - driver
     - ff, 85 C, 3.0 V / 1.32 V
     - break-before-make 1.81 ns, top plate first by 0.21 ns, reset gap 0.62 ns
     - met
     - X3
   * - level_up
     - driver
     - ff transistors, slow passives
     - break-before-make 2.64 ns, top plate first by 0.43 ns, reset gap 1.48 ns
     - met
     - X3
   * - level_up
     - driver
     - ss transistors, fast passives
     - break-before-make 1.94 ns, top plate first by 0.003 ns, reset gap 1.23 ns
     - met, order margin small
     - X3
   * - comparator
     - comparator
     - the four crossings
     - sub-ADC thresholds +-239.4 to +-241.5 mV, flash +-482.9 to +-484.6 mV, decision 0.62 to 0.79 ns
     - works
     - X3
   * - ota
     - ota_loop
     - the four crossings
     - gain 103.2 to 106.6 dB, phase margin 86.0 to 87.6 degrees, cm margin 78.6 to 79.7 degrees,
       booster margin 60.3 to 65.0 degrees
     - met
     - X3
   * - mdac, ota
     - settling
     - the four crossings
     - 0.0027 to 0.0070 LSB
     - met
     - X3
   * - mdac, ota
     - stage_gain
     - ff 85 C 3.0 V, ff transistors with slow passives, ss transistors with fast passives
     - -0.0223 %, -0.0179 %, -0.0225 %
     - met
     - X3
   * - mdac, ota
     - stage_gain
     - ss, -40 C, 3.6 V / 1.08 V
     - -0.0138 % (inputs 3 mV apart; with 4 mV an output of cycle 8 lay 0.54 V from vcm in X3)
     - met
     - X4
   * - converter
     - startup
     - ss -40 C 3.6 V, ff 85 C 3.0 V, ff transistors with slow passives
     - 0 LSB (step 257)
     - met
     - X3
   * - converter
     - startup
     - ss transistors, fast passives
     - 0 LSB (step 257); stopped at 0.29 us in X3
     - met
     - X4
   * - converter
     - staircase
     - ss, -40 C, 3.6 V / 1.08 V
     - all 16 codes ideal with the default charge tolerance (2048 CPU-s); stops at 5.3 us with the
       harness' 0.1 fC (0.33 us in X3)
     - works, stop listed
     - X4
   * - level_up (lean)
     - driver
     - ss, -40 C, 3.6 V / 1.08 V
     - break-before-make 2.92 ns, top plate first by 0.58 ns, reset gap 3.94 ns, 5.98 pJ a transition
     - met
     - X5
   * - level_up (lean)
     - driver
     - ff, 85 C, 3.0 V / 1.32 V
     - break-before-make 2.04 ns, top plate first by 0.22 ns, reset gap 1.52 ns, 3.92 pJ a transition
     - met
     - X5
   * - level_up (lean)
     - driver
     - ff transistors, slow passives
     - break-before-make 3.04 ns, top plate first by 0.59 ns, reset gap 3.16 ns, 5.58 pJ a transition
     - met
     - X5
   * - level_up (lean)
     - driver
     - ss transistors, fast passives
     - break-before-make 2.39 ns, top plate first by 0.10 ns, reset gap 2.11 ns, 4.26 pJ a transition
     - met
     - X5

Before the OTA reset driver's late_on delay was lengthened, the reset gap read -0.13 ns at ff_cold
and -0.34 ns at the fast, hot, 3.0 V crossing: the reset switch began to open before the slot 1
feedback switches had closed. The lengthened delay (260 um of rppd in place of 216 um) gives the
gaps above, and the break-before-make row is a row of the project's own configuration.
