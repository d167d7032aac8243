Design review
=============

The architecture was reviewed before design work by reviewers who had no part in it and saw only the
specification and the plan. Each finding below was shown with a failing case. The table keeps the case,
its severity, the fix taken into the plan, and the bench or run that covers it. Where that bench does not
exist yet, the row says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Phase margin read on a 4 pF load reads 60 degrees while the lightest network (slots 8 and 9,
       about 1.2 pF a side) has about 28 degrees
     - blocking
     - ota_loop runs the slot 1, 2, 3 to 7 and 8 to 9 networks and reports the worst; booster
       unity-gain frequency at least three times the lightest-load crossover
     - ota_loop bench at every corner
   * - AC bench with SC-CMFB and floating summing nodes has no DC operating point, so the outputs
       sit at a rail
     - blocking
     - DC paths through 1 GH inductors, gain read at 100 Hz, no figure when an output operating point
       lies outside 1.2 V to 1.8 V
     - ota_loop bench
   * - A stuck, reversed or half-gain converter passes end-point-corrected rows
     - blocking
     - every whole-converter bench proves conversion before it prints a figure (rising codes and
       end-point gain 0.9 to 1.1 in the staircase; a 32.5 LSB step in the offset bench; codes checked
       in the power and startup benches)
     - ``tests/endpoint_fit.test`` (flat, reversed, half-gain and low-gain cases refused);
       ``tests/offset.test`` (stuck, half-gain, swapped and dead converters refused); power and
       startup benches check their codes
   * - Startup inputs of plus and minus 0.25 V sit on code transitions
     - blocking
     - inputs of plus and minus 128.5 LSB, ideal step 257
     - startup bench, conversions 3 and 4, at every corner
   * - PMOS switches of the next phase close before NMOS switches of the last one open
     - serious
     - drivers turn on through about 3 ns of delay and off without it, and drive both gates of a
       transmission gate from one node
     - driver bench at every corner, row break_before_make of the project's configuration
   * - A full-scale sine clips with the offset, and a model without offset misses it
     - serious
     - every SNDR record at -1 dBFS, the model's record with the specification's 4 LSB offset
     - model bench at every corner: 60.81 dB (ss_hot) to 60.87 dB with the 4 LSB offset (run CI8 of
       the README)
   * - Stage-gain budget has no room for unequal layout coupling
     - serious
     - Cu of 1200 um2, C3/C4 and C7/C8 routed identically, mean below 0.02 %
     - stage_gain bench on the extracted array (gain_error row, 30 samples) and the array's own
       array_gain row at the four corners
   * - Offset budget lies inside the spread of a 30-sample estimate
     - serious
     - input pair and PMOS loads of at least 100 um2 each
     - offset bench, 30 samples in CI (3 sigma -2.28 to +2.06 LSB, run CI6), and 300 samples once by
       ``make offset-300`` (3 sigma -2.35 to +2.28 LSB, run O2 of the README)
   * - The CPU budget left out the model's block benches, faults and gate-level power
     - serious
     - a timed slice first, short benches for faults, the sine bench with its own time limit
     - CPU time of every bench and of the whole CI recorded in the README
   * - Benches measure during start-up conversions
     - serious
     - two lead conversions before the first measured one
     - staircase, startup, sine and power benches discard conversions 1 and 2; the offset bench
       starts from a checked operating point
   * - DNL from 4096 sine points cannot resolve 0.5 LSB
     - serious (stretch)
     - code density over at least 2^20 model samples of a slow ramp
     - ``scripts/dnl.tcl`` and its tests (an ideal quantiser reads at most 0.05 LSB, a planted
       0.3 LSB code 0.3 within 0.05); the model bench at every corner, 0.033 LSB to 0.046 LSB over
       2^20 ramp samples (CI8)
   * - data_valid pulses only on a changed code
     - minor
     - one pulse for every loaded result
     - logic bench, DC input case
   * - Sampling-network budget mis-derived
     - minor
     - 0.4 ns of time-constant variation allowed at ss_cold; input switches of 16/32 um for each unit
     - tracking bench, not written yet (``signoff/pending``)

Second round
------------

A second reading of the plan found six more faults, each with a failing case.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Slow, cold, 3.6 V analog with 1.08 V logic is never run, and a shifter with 30 % margin at
       ss_cold does not flip there
     - serious
     - the crossings include ss at -40 C with 3.6 V and 1.08 V, and ff at 85 C with 3.0 V and 1.32 V.
       The shifter flips at both; the OTA reset driver's late_on delay was lengthened, because with
       its input 0.5 ns early the reset began to open before the slot 1 feedback switches closed at
       ff_cold and at ff 85 C 3.0 V
     - driver bench at both crossings and the four corners; ``make crossings`` with its table in
       ``doc/crossings.rst`` (runs X3 and X4; the staircase at the slow, cold, 3.6 V crossing gives
       all 16 codes ideal with the default charge tolerance and stops in simulation with the
       harness' 0.1 fC, ``signoff/pending``)
   * - The DAC switch of C1 opening with its summing-node switch leaves up to 100 fC, 3.6 LSB at
       the input, that depends on D1
     - serious
     - at every slot edge the top-plate switches open before the bottom-plate switches, by the
       late_off flavour of the drivers inside adc_core (input, output, DAC bus and DAC select
       switches)
     - driver bench with 0.5 ns of adverse skew on every ordered pair at every corner (each pair's
       gap printed); the staircase with every opening control late at tt (``make ordering-skew``,
       run K1) gives all 16 codes ideal, but the top plates open only 0.39 ns after the bottom plates
       there, short of the 0.5 ns asked (``signoff/pending``)
   * - Routed logic outputs 3 ns apart pass both slack rows and sample signal-dependent charge
     - serious
     - switch outputs from flip-flops: the CMFB phases are now two registers that alternate each
       slot, and c12_top_cmi is one falling-edge register. The strobes, c34_top_cmi and track change
       at both clock edges, which no single-edge register can give, so each is a double-edge
       register, the XOR of a rising-edge and a falling-edge flip-flop of which only one changes at
       an edge. The flow's SDC holds every switch and strobe output to a 0.5 ns window after the
       mean clock arrival, from each edge that moves it, at the slow and the fast corner
     - logic bench (edge checks of every registered output); the flow bench, whose slack rows
       include the window paths of both corners (README, Logic flow). The double-edge outputs
       pass one gate after their flip-flops (``signoff/pending``)
   * - Unequal coupling to C1 or C7 misses 0.1 % of gain in cycles that a C3-over-C4 figure never
       sees
     - serious
     - the stage_gain figure is the signed gain error of largest magnitude over cycles 1 to 8, with
       inputs that keep every cycle out of clipping
     - stage_gain bench on the extracted array (gain_error row, 30 samples) and the array_gain row
       of the array's own configuration.
       The 30 samples also showed a fault of the vcmi replica, whose tail had too little margin
       against mismatch; it was mended in the bias cell
   * - The common-mode loop in slot 0, the lightest load, can oscillate before every conversion
     - serious
     - the common-mode margin also covers the slot 0 network: outputs shorted, inputs at vcmi, the
       top plates of C7 and C8 floating
     - ota_loop, cm_phase_margin row; slot 0 is the worst network at every corner run
   * - A gain-boosting loop with 15 degrees of margin rings inside the slot and passes every row
     - serious
     - each booster loop is broken at its output, differential and common mode, in every slot
       network, and its margin is printed as booster_phase_margin_deg
     - ota_loop, booster_phase_margin row

Third round
-----------

A reading of the second landing and its clean-clone CI found five more items.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The switch drivers spend most of their energy on themselves: about 14 pJ a transition with
       stages sized for 1 pF against about 0.2 pF of real load, and the power row reads 3.540 mW
     - serious
     - level_up keeps its shifter and RC delay, then a minimum sense inverter and two output stages
       sized to each control's load by a drive parameter and skewed towards the opening edge; the
       strobes take a one-output variant (level_up_strobe). The driver bench carries the real
       heaviest loads (two tgates and 50 fF of wire on each output) in place of 150 fF and a 1 pF
       case
     - driver bench at the four corners (3.6 pJ to 6.4 pJ a transition, runs DR5) and the four
       crossings (X5); power row, 2.529 mW at tt against 3.540 mW before (CI7, CI6)
   * - The opening order rests on an RC racing a transistor delay
     - serious
     - not built: the handshake between a bottom-plate driver and its top-plate partners. The lean
       drivers read the top plates fully off 0.28 ns to 0.48 ns before a bottom-plate gate leaves its
       rail at the corners and 0.10 ns to 0.59 ns at the crossings
     - driver bench (DR5, X5); listed under ``ordering_skew`` in ``signoff/pending``
   * - The falling sub-ADC strobe kicks the residue where no bench reads it
     - risk
     - not built: a reading of the residue at the end of a slot after the strobe has fallen
     - listed under ``strobe_kick`` in ``signoff/pending``
   * - Whole-converter runs stop when one long step crosses a strobe driver's trip
     - serious
     - a 0.5 ns step cap on every whole-converter and stage gain bench, the power bench included,
       and SR latches cleared by .ic; a 1 ns cap and a 1 fC charge tolerance both stop the staircase
       (``doc/failures.rst``)
     - every converter bench at each of its corners in CI7; the staircase at ss_cold at reltol 1e-4
       with the default tolerances gives the same 16 codes as the harness' settings (runs R3, R1)
   * - CI's time nears the 120-minute landing limit
     - risk
     - the lean drivers; the power bench at looser settings was tried, without and with the step
       cap, and stops (runs H1, PW4)
     - CI10, with the model bench, the agreement steps, the flow and the routed power netlist added:
       3,532 s of wall time and about 233 CPU-minutes, against 3,579 s and 257 in CI7, still over the
       200 CPU-minutes that CI is held to (listed under ``ci_cpu_budget``)

Fourth round
------------

A reading of the datasheet against the switch loads inside adc_core found one more item.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The driver bench reads each flavour at drive 1 with two tgates and 50 fF, never adc_core's
       drivers on the drawn array's wiring
     - risk
     - not built; the datasheet claims break-before-make for the bench's flavours only
     - listed under ``bbm_core`` in ``signoff/pending``
