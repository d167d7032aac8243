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

- **X1**: ``benches/driver.sp`` run directly in ngspice at each corner and at both supply
  crossings, with the final level_up and 0.5 ns of adverse skew on every ordered pair of logic
  inputs, 2026-12-22 (schematic).
- **X2**: ``signoff sim sweeps/crossings.toml comparator --corner slow_mos_fast_passives``,
  2026-12-22, on the design of commit 75a5778 (schematic).

``make crossings`` as a whole has not been run on the present design, so the OTA, settling,
stage gain, startup and staircase rows of the table are empty and the item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 14 12 22 30 10 8

   * - Block
     - Bench
     - Crossing
     - Figure
     - Result
     - Run
   * - level_up
     - driver
     - ss, -40 C, 3.6 V / 1.08 V
     - break-before-make 2.03 ns, top-plate opening first by 0.38 ns, reset gap 2.17 ns
     - met
     - X1
   * - level_up
     - driver
     - ff, 85 C, 3.0 V / 1.32 V
     - break-before-make 1.81 ns, top-plate opening first by 0.21 ns, reset gap 0.62 ns
     - met
     - X1
   * - comparator
     - comparator
     - ss transistors, fast passives, 3.3 V
     - sub-ADC thresholds +-240.8 mV, flash +-484.4 mV, offset -0.005 mV, decision 0.79 ns
     - works
     - X2

Before the OTA reset driver's late_on delay was lengthened, the reset gap read -0.13 ns at ff_cold
and -0.34 ns at the fast, hot, 3.0 V crossing: the reset switch began to open before the slot 1
feedback switches had closed. The lengthened delay (260 um of rppd in place of 216 um) gives the
gaps above, and the break-before-make row is a row of the project's own configuration.
