cusp-recycle cyclic ADC
=======================

A 10-bit, 1 MS/s differential analog-to-digital converter for a microcontroller on IHP SG13G2. One
multiplying DAC (MDAC) around one gain-boosted telescopic OTA resolves 1.5 bits in each of eight
100 ns cycles, a 2-bit flash resolves the last residue, and digital error correction assembles the
code. The MDAC reuses its 4:2:1:1 feedback capacitors as the next cycle's sampling capacitors, so the
feedback factor stays at 1/2, the first two cycles carry no sampling load, and the OTA offset is
stored on the reused capacitors and reaches the input only about 1.24 times. The converter needs no
trim. Every analog device is a thick-oxide sg13_hv transistor on the 3.3 V supply. The sequencer and
correction logic runs on sg13g2_stdcell at 1.2 V.

The IP is delivered as the analog core ``adc_core`` (hand-written SPICE, ``cells/``), its sequencer
``adc_sequencer`` (SystemVerilog, ``rtl/``), the drawn capacitor array ``mdac_array`` (Magic script,
``scripts/mdac_array.tcl``) and a real-number SystemVerilog model for chip-level simulation
(``rtl/adc_model.sv``).

Block diagram
-------------

::

                 vrefp vrefn vcm                         ibias
                   |     |    |                            |
   vinp ---+----[ mdac_array: C1 to C4, C7, C8 ]==[ ota ]--+-- bias (mirrors, vcmi replica)
   vinn ---+         | top plates     | bottom plates   |
           |         +----------------+-----------------+---> flash comparators (3)
           +--> sub-ADC multiplexer ---> sub-ADC comparators (2)        |
                          ^                    |                        |
                          |               level_down (5)          level_down
       27 switch drivers (level_up) <---------+------------------------+
                          ^                    v
                     adc_sequencer (1.2 V): slots, strobes, correction ---> data[9:0], data_valid

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 62

   * - Pin
     - Direction
     - Level
     - Function
   * - vinp, vinn
     - in
     - analog
     - input, 2.0 Vpp differential around vcm
   * - vrefp, vrefn
     - in
     - analog
     - references, 2.0 V and 1.0 V (1.0 V differential)
   * - vcm
     - in
     - analog
     - common mode of the input, the references and the OTA outputs, 1.5 V
   * - ibias
     - in
     - analog
     - bias current, 10 uA into the pin
   * - clk
     - in
     - 1.2 V
     - conversion clock, 10 MHz, 50 % duty
   * - rst_n
     - in
     - 1.2 V
     - asynchronous reset, active low; the first rising clock edge after release starts a conversion
   * - data[9:0]
     - out
     - 1.2 V
     - code, offset binary; the transition from 511 to 512 lies at zero differential input
   * - data_valid
     - out
     - 1.2 V
     - high for one clock each time a result is loaded, every 10 clocks
   * - avdd, dvdd, vss
     - supply
     -
     - 3.3 V analog, 1.2 V logic, one ground

Every net between adc_core and adc_sequencer joins ports of the same name, with two exceptions.
adc_core's c7_out is driven by the sequencer's c78_top_cmi, since C7 samples the amplifier output
whenever its top plate is on vcmi. adc_core's dacp, dacz and dacm take the sequencer's one-hot
dac[2], dac[1] and dac[0] (the positive side's DAC bus on vrefp, vcm and vrefn).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Minimum
     - Typical
     - Maximum
   * - avdd
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - dvdd
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Junction temperature
     - -40 C
     - 27 C
     - 85 C
   * - Clock frequency (conversion rate clock / 10)
     -
     - 10 MHz
     -
   * - Input range, differential
     - -1.0 V
     -
     - +1.0 V
   * - Source impedance of references, common mode and input (benches)
     -
     - 50 ohm
     -

Conversion timing
-----------------

A conversion takes ten clock periods (slots). The input is tracked on C1 to C4 in slots 8, 9 and the
first half of slot 0 and sampled at the falling clock edge in slot 0, the top plates opening before
the input switches. The sub-ADC resolves 1.5 bits of the sampled input just after that edge and of
the residues of slots 1 to 7 at mid-slot, slots 1 to 8 each amplify one residue, and the flash
resolves the eighth residue at mid-slot 9. The code is loaded into the output register, with
data_valid high for one clock, at the start of the next conversion, about ten clock periods after
its sampling edge. The switch drivers inside adc_core open a capacitor's bottom-plate switches after
its top-plate switches. In the driver bench each driver flavour (drive 1, two tgates and 50 fF) gives
at least 1.5 ns of break-before-make with 0.5 ns of adverse skew, at every corner. In adc_core with
the drawn array, the sub-ADC multiplexer pair (c4_out opening against sub_input closing) falls short
of 1.5 ns at ff_cold: 1.14 ns, against 1.55 ns at tt, with every opening control 0.5 ns late and
every code exact (run BB1 of the README, outside CI).

Performance
-----------

Every figure below comes from a run named in the last column: CI8 is the whole of CI on a clean
clone of commit e5ff2d5 (2026-12-24), whose figures CI10 on the final commit c5877b1 repeated
exactly, CI7 the same on commit 41c2d9d, whose array and array bench are unchanged (CI10 repeated
them too), and O2 the 300-sample offset run. Transistor figures simulate every analog block as its
schematic with the drawn array extracted (capacitance only); model figures take every parameter from
block benches run at the same corner. The noise in the model is an estimate from .noise, since
ngspice has no periodic noise analysis.

.. list-table::
   :header-rows: 1
   :widths: 30 18 26 14 12

   * - Quantity
     - Limit
     - Figure
     - Source
     - Run
   * - Staircase code error at 16 levels, end points removed
     - at most 2 LSB, every corner
     - 0 LSB at tt, ss_cold, ss_hot and ff_cold (all 16 codes ideal)
     - transistors, extracted array
     - CI8
   * - Model against transistors on the same 16 levels
     - at most 1 LSB, every corner
     - 0 LSB at the four corners
     - model and transistors
     - CI8
   * - Offset, no trim, mean and 3 sigma of 30 samples
     - within 4 LSB, tt
     - mean +0.052 LSB, sigma 0.752 LSB, 3 sigma -2.20 to +2.31 LSB
     - transistors, extracted array
     - CI8
   * - Offset, 300 samples (outside CI)
     - 
     - 3 sigma -2.35 to +2.28 LSB, on the earlier drivers sized for 1 pF
     - transistors, extracted array
     - O2
   * - Stage gain error of 2, mean and 3 sigma of 30 samples, worst of cycles 1 to 8
     - within 0.1 %, tt
     - 3 sigma -0.086 % to +0.050 %
     - transistors, extracted array
     - CI8
   * - Stage gain error of the array alone, no mismatch
     - within 0.1 %, every corner
     - -0.0208 % (tt), -0.0441 % (ss_cold), -0.0505 % (ss_hot), +0.0373 % (ff_cold)
     - extracted array
     - CI7
   * - OTA DC gain
     - at least 80 dB, every corner
     - 103.5 dB (ss_hot) to 106.8 dB (ff_cold)
     - transistors, extracted array
     - CI8
   * - Phase margin, differential loop, feedback factor 1/2, worst slot network
     - at least 60 degrees, every corner
     - 86.2 (ff_cold) to 87.1 degrees
     - transistors, extracted array
     - CI8
   * - Phase margin, common-mode loop, worst slot network
     - at least 45 degrees, every corner
     - 78.3 (ff_cold) to 79.6 degrees
     - transistors, extracted array
     - CI8
   * - Phase margin, gain-boosting loops, worst booster and network
     - at least 45 degrees, every corner
     - 60.6 (ff_cold) to 64.6 degrees
     - transistors, extracted array
     - CI8
   * - Residue settling error at the end of a slot, input-referred
     - at most 0.25 LSB, every corner
     - 0.0046 (tt), 0.0044 (ss_cold), 0.045 (ss_hot), 0.0003 LSB (ff_cold)
     - transistors, extracted array
     - CI8
   * - Code step error of conversions 3 and 4 after power-up
     - at most 1 LSB, every corner
     - 0 LSB at the four corners
     - transistors, extracted array
     - CI8
   * - SNDR, 31-point coherent sine near 490 kHz at -1 dBFS
     - at least 56 dB, tt
     - 60.35 dB
     - transistors, extracted array
     - CI8
   * - SNDR, 4096-point sine at 490.0 kHz, -1 dBFS, 4 LSB of offset
     - at least 56 dB (59 dB stretch), every corner
     - 60.85 (tt), 60.85 (ss_cold), 60.81 (ss_hot), 60.87 dB (ff_cold)
     - model, parameters from block benches at the corner
     - CI8
   * - DNL, code density over 2^20 ramp samples
     - at most 0.5 LSB (stretch), every corner
     - 0.035 (tt), 0.033 (ss_cold), 0.045 (ss_hot), 0.046 LSB (ff_cold)
     - model, parameters from block benches at the corner
     - CI8
   * - Total power with comparators, level shifters and logic
     - at most 3.5 mW, tt
     - 2.551 mW (avdd 2.503 mW, dvdd 0.048 mW)
     - transistors, extracted array, routed logic on kit cells
     - CI8
   * - Break-before-make of each driver flavour in the driver bench (drive 1, two tgates and 50 fF),
       0.5 ns of adverse skew
     - at least 1.5 ns, every corner
     - 2.02 ns (ff_cold) to 3.46 ns (ss_hot)
     - transistors, driver bench
     - CI8
   * - Logic bench around the model, unknown outputs after reset
     - 0 and 0
     - 0 failures, 0 unknown outputs
     - Icarus, zero delay
     - CI8
   * - Routed logic: setup slack, hold slack, violations
     - at least 0 ns, at least 0 ns, 0
     - 0.076 ns (slow), 0.084 ns (fast), 0
     - routed layout of the logic
     - CI8

Curves
------

The plots are drawn by ``scripts/datasheet_plots.py`` (``make datasheet-plots``) from the CI8 run.

.. figure:: staircase.png

   Staircase transfer at the four corners and its error after end-point removal (transistors,
   extracted array), with the model's codes against the transistors' (CI8).

.. figure:: spectrum.png

   Spectra of the 31-point transistor sine at tt and of the model's 4096-point sine at ss_hot, the
   corner of least model SNDR, with the specification's 4 LSB of offset (CI8).

.. figure:: loop_gain.png

   Differential loop gain of every amplifying slot network at ff_cold, the corner of least phase
   margin (transistors, extracted array, CI8).

.. figure:: mdac_array.png

   The drawn MDAC array: an 8 by 5 common-centroid core of both sides' units in a ring of dummies,
   with the switches in a column beside it, 612 by 525 um.

Real-number model
-----------------

``rtl/adc_model.sv`` has adc_core's ports, with the analog ones as real inputs, and runs with the
same ``rtl/adc_sequencer.sv``. It keeps the charge on every capacitor of each side and takes each
cycle's residue from its own capacitors, with finite OTA gain, slewing and settling, the offsets,
the comparator thresholds, the sampling time constant and noise. Its parameters are listed in
``doc/model.rst``; the model bench and the staircase bench fill them from block benches at the
corner of the run. The model converts about 12,800 conversions a second on a sine record and
about 90,000 on a ramp, against about 0.018 conversions a second for the transistor staircase at tt.

Changes from the reference design
---------------------------------

The reference design is Lin et al., "Low-Power and Wide-Bandwidth Cyclic ADC With Capacitor and Opamp
Reuse Techniques for CMOS Image Sensor Application", Section II.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Item
     - Reference design
     - This design
     - Reason
   * - Process and devices
     - 0.18 um image-sensor process, 1.8 V input pair
     - SG13G2, sg13_hv devices only
     - no thin-oxide gate may sit on a 3.3 V node
   * - Conversion rate
     - 14 MS/s
     - 1 MS/s, ten 100 ns slots
     - the speed of thick-oxide devices, and the rate that the microcontroller needs
   * - Input range
     - 2.4 Vpp differential
     - 2.0 Vpp differential
     - headroom of the telescopic stack at 3.0 V
   * - Front end
     - X1 to X8 switched-capacitor PGA
     - none; the input is sampled directly on the array
     - later work
   * - Extra sampling capacitors C5 and C6
     - used to lengthen sampling
     - not used
     - C1 to C4 are free in slots 8 and 9, so they track the input for 2.5 slots
   * - Booster level shifting
     - switched-capacitor level shifters, n-type boosters
     - complementary boosters without level shifters
     - simpler, with enough headroom at 3.0 V
   * - Switch drivers
     - clock generator with non-overlapping phases
     - one 1.2 V to 3.3 V driver a switch group, turning on through an RC delay and off at once
     - break-before-make and the opening order sit inside the analog core, independent of the routed
       logic

Later work
----------

The reference design's X1 to X8 switched-capacitor PGA front end and a layout of the whole converter
(only the MDAC capacitor array is drawn today) are later work.
