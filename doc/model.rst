Real-number model
=================

``adc_model`` (``rtl/adc_model.sv``) stands in for ``adc_core`` in simulations of the chip. Its
ports are those of ``adc_core`` without the supplies: vinp, vinn, vrefp, vrefn, vcm and ibias are
real inputs, the switch, DAC and strobe controls are logic inputs, and the five comparator outputs
are logic outputs. It is driven by ``adc_sequencer`` exactly as the transistor core is, and it
depends on nothing of the sequencer but its ports. A parameter file gives every figure that
differs between corners, and it is read at time zero by the task ``read_parameters``.

Operation
---------

The model keeps the charge of every MDAC capacitor of each side, taken as top plate minus bottom
plate. The controls of one clock edge arrive over several delta cycles, so the network is solved
once, 10 ps after the first of them. At that point the phase that ends and the phase that starts
are treated as follows.

- A capacitor with both plates driven (top plate on vcmi or on the summing node, bottom plate on
  the input, the DAC bus or the amplifier output) takes the charge of its plates at the end of the
  phase. A capacitor with a floating plate keeps its charge.
- The summing node of each side carries the charges of the capacitors on it and of its own
  parasitic to ground (csump, csumn). In the new phase this gives, for each side,
  v_sum = a + b v_out, where b is the capacitance on the output over all the capacitance on the
  node.
- The amplifier obeys v_out,p - v_out,n = -ota_gain (v_sum,p - v_sum,n - ota_offset), with the
  output common mode held at vcm. The final output is limited to 1.2 V differential, the headroom
  of 0.9 V to 2.1 V a side. The output reaches it by slewing at ota_slew while the linear response
  would be faster, and then settles with ota_tau_1 in slot 1 (the only slot with C1 on the DAC bus)
  and with ota_tau_3 in every other slot, because slots 2, 8 and 9 carry lighter loads than slots
  3 to 7.

Each cycle's residue therefore follows from the capacitors of its own pair and side, including
the reuse of C2 to C4 and of C7, C8, because the pairing comes from the sequencer's controls. With
an ideal amplifier the residue of a cycle is (C_island V_previous - C_dac D V_ref) / C_feedback,
where C_island is the capacitance that carried the previous residue. An OTA offset alone refers to
the input as 1.24 times its value (run M2).

During tracking each side's bottom plates follow the input through a first-order switch whose
time constant is sample_tau + sample_dtau x², where x is the side's swing over its full-scale
0.5 V. The real input is taken as linear between its updates, and the charge is frozen when the top
plates open. Only the even part of the change of the time constant is modelled, because the odd
part cancels between the sides. A full-scale sine then carries HD3 = ωΔτ/4, as budgeted for the
sampling network (run M2).

One Gaussian sample of noise_rms is drawn as each tracking phase starts, and the sample and
input_offset are added to the sampled differential input. The generator is splitmix64 with a
Box-Muller transform, so Verilator and Icarus draw the same sequence from the same seed.

Each comparator latches at its rising strobe and holds its decision until the next one, as its SR
latch does. The sub-ADC sees the input while sub_input is high, the amplifier output while c4_out is
high, and its last level while neither is high. The flash sees the amplifier output. Every threshold
is used as given in volts at the comparator input, so the thresholds hold for the references of the
same parameter file.

Faults
------

The model counts the control states that the core must never see, prints the first ten and keeps the
count in ``faults``. The runner exits with an error on any fault, and the logic bench adds each to
its failures.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Fault
     - Comparator outputs
   * - a bottom plate on two nets, or the DAC bus on a capacitor without exactly one reference
     - follow the network with that plate floating
   * - a summing node on vcmi while the amplifier runs, or overlapping CMFB phases
     - follow the network
   * - the sub-ADC multiplexer on the input and the output together
     - unknown at that strobe

The comparator outputs are also unknown at any strobe while a control is unknown, before the
parameters are read, and while ibias is below 5 µA, half its nominal value.

Not modelled are switch charge injection and the opening order of the switches, comparator
kickback, delay and metastability, the dynamics of the CMFB, tracking from the plate's previous
level (2.5 slots of tracking settle any time constant of a few nanoseconds), and the supplies.

Parameter file
--------------

Plain text, one name and value a line in SI units. A '#' starts a comment. An unknown, repeated or
missing name, a line that is not a name and a number, and a non-physical value (a capacitance, gain,
time constant or slew rate that is not positive, vrefp not above vrefn) are errors.
``tests/cases/model_ideal.params`` holds the ideal values, with Cu = 1.8086 pF (two 24.5 µm
cap_cmim squares at the PDK's nominal density).

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Name
     - Unit
     - Meaning
   * - vrefp, vrefn, vcm
     - V
     - references and common mode as the bench applies them; the runner drives the ports with them
   * - c1p, c1n, c2p, c2n, c3p, c3n, c4p, c4n, c7p, c7n, c8p, c8n
     - F
     - each MDAC capacitor of each side, plate to plate
   * - csump, csumn
     - F
     - parasitic capacitance of each summing node to ground
   * - ota_gain
     - V/V
     - differential DC gain
   * - ota_tau_1, ota_tau_3
     - s
     - closed-loop settling time constant of the residue in slot 1 and in slots 3 to 7
   * - ota_slew
     - V/s
     - differential output slew rate
   * - ota_offset
     - V
     - input-referred differential offset of the amplifier
   * - cmp_sub_high, cmp_sub_low
     - V
     - sub-ADC thresholds, differential at the comparator input (ideally +0.25 and -0.25)
   * - cmp_flash_high, cmp_flash_mid, cmp_flash_low
     - V
     - flash thresholds, differential (ideally +0.5, 0 and -0.5)
   * - sample_tau
     - s
     - time constant of the sampling network at mid-swing
   * - sample_dtau
     - s
     - change of that time constant from mid-swing to a full-scale input
   * - noise_rms
     - V
     - input-referred rms noise of one conversion, an estimate from .noise
   * - input_offset
     - V
     - extra input-referred offset; 0 for agreement runs, the specification's 4 LSB (7.8125 mV) for
       the SNDR record

Runner
------

``make model`` (part of ``make all``) builds ``build/model/adc_model`` with Verilator from the
model, the sequencer and the top ``rtl/adc_model_top.sv``. It runs as::

    build/model/adc_model +params=FILE +record=KIND +out=FILE [+seed=N]

and writes one line a conversion, the applied differential input at the sampling instant and the
code (``input_volts code``), with the two lead conversions left out. The seed (1 by default) sets
the noise sequence and nothing else. The runner exits with an error on a bad parameter file, an
unknown record, a conversion without data_valid within 11 clocks, a record that does not finish,
and any model fault.

.. list-table::
   :header-rows: 1
   :widths: 15 25 60

   * - Record
     - Conversions
     - Input
   * - staircase
     - 2 lead and 16
     - the levels of the transistor staircase bench, the centres of codes 64, 124, ..., 964, each
       applied in slot 5 of the conversion before
   * - sine
     - 2 lead and 4096
     - 0.891 V differential (-1 dBFS), 2007 cycles in 4096 samples at 1 MS/s (490.0 kHz), updated
       every 5 ns
   * - ramp
     - 2 lead and 2^20
     - evenly stepped from 8 LSB below code 0 to 8 LSB above code 1023, one step a conversion

Measurements
------------

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Script
     - Figures
     - No figure when
   * - ``scripts/model_sndr.tcl RECORD``
     - sndr_db from the spectrum of the codes, with every bin but DC and the signal counted as
       noise; amplitude_dbfs of the input
     - the record is not a power of two of at least 64 samples, the input is not a clean sine of an
       odd number of cycles, the codes' gain against the input is outside 0.9 to 1.1 of one code an
       LSB or their phase is more than 0.1 rad off, or a line is not an input and a 10-bit code
   * - ``scripts/dnl.tcl RECORD``
     - dnl_lsb, the largest \|DNL\| over codes 1 to 1022 by code density against the average of
       those codes; dnl_worst_code
     - the input is not an evenly stepped rising ramp, the codes do not run from 0 to 1023, the
       gain of the inner codes is outside 0.9 to 1.1, fewer than 2^20 samples, or a line is not an
       input and a 10-bit code

The ramp passes the ends of the range by 8 LSB, so a record with up to about 8 LSB of offset still
reaches code 0 and code 1023, and the specification's 4 LSB can stay in the ramp as it does in the
sine.

Tests
-----

``make test`` runs ``tests/model_sndr.test`` and ``tests/dnl.test`` on records that they write
themselves, and ``tests/model.test`` on the runner.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Test
     - Cases
   * - model_sndr
     - an ideal 10-bit quantiser at -1 dBFS reads 60.96 dB within 0.2 dB; third harmonics at -20
       and -17 dBc read 20.00 and 16.99 dB within 0.05 dB; half and double gain, flat and reversed
       codes, an even number of cycles, 4000 samples, a noisy input, garbled, fractional, extra and
       out-of-range fields, a missing line, a missing and an empty record give no figure
   * - dnl
     - an ideal quantiser reads at most 0.05 LSB; codes 300 and 700 of 1.3 and 0.8 LSB in both
       orders read 0.3 at the wide code, and of 1.3 and 0.6 LSB read 0.4 at the narrow one, within
       0.05; half and double gain, a ramp short of the ends, too few samples, reversed codes, a
       falling or uneven ramp, garbled, fractional and out-of-range lines and a missing record give no
       figure
   * - model
     - the ideal parameters give the 16 ideal staircase codes and the ideal quantiser's SNDR; an
       input_offset of +4 and -4 LSB moves every code by exactly that; mis-sized C2, C3, C7 and C8
       give the codes of the per-cycle residue equation above; a slow slot 1 or slot 3, slewing and
       a gain of 20 move codes; the same seed repeats the noise and another seed changes it; unknown,
       missing, repeated, garbled and non-physical parameters, an unknown record and missing
       arguments make the runner exit with an error

The logic bench (``tests/logic/adc_sequencer_tb.sv``) runs the sequencer around the model in
Icarus with the ideal parameters and checks every code against the ideal quantiser. It moves the
sub-ADC thresholds by ±200 mV and crosses them to present every zero decision as a bubble.

Runs
----

- **M1**: the runner on the ideal parameters, built by ``make model`` (Verilator 5.046, one
  thread), each record run alone on the shared machine, CPU time from ``/usr/bin/time``.
- **M2**: the runner on the ideal parameters with one change each: ota_offset of +10 mV and
  -10 mV (ramp), and sample_tau of 1 ns with sample_dtau of 4 ns (sine).
- **M3**: the runner's top compiled in Icarus and run beside the Verilator runner on the same
  parameters and seed: a staircase with noise_rms of 2 mV, and a sine with every non-ideal parameter
  set to a hand-picked value (no block bench). Both records came out identical.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Record
     - CPU time
     - Conversions a second
     - Figure (model, ideal parameters, M1)
   * - staircase
     - 4 ms a run, mostly start-up
     - about 4,600 with start-up
     - the 16 ideal codes
   * - sine
     - 0.32 s
     - about 12,800
     - sndr_db 60.89
   * - ramp
     - 11.7 s
     - about 90,000
     - dnl_lsb 0.0010

In M2 the OTA offset of ±10 mV gave a mean input-referred offset of ±6.36 LSB over the ramp, 1.242
times the OTA offset, and the time constant change of 4 ns gave HD3 of -52.2 dBc at -1 dBFS against
-52.2 dBc from ωΔτ/4 scaled by the square of 0.891.
