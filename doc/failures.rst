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
