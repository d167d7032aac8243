# cusp-recycle cyclic ADC

A 10-bit, 1 MS/s differential cyclic ADC for a microcontroller on IHP SG13G2. One MDAC around one
gain-boosted telescopic OTA resolves 1.5 bits in each of eight 100 ns slots, a 2-bit flash resolves the last
residue, and digital error correction assembles the code. The MDAC reuses its 4:2:1:1 feedback capacitors
as the next cycle's sampling capacitors (Lin et al., "Low-Power and Wide-Bandwidth Cyclic ADC With Capacitor
and Opamp Reuse Techniques for CMOS Image Sensor Application", IEEE Sensors Journal, 2009, Section II-D), so
the feedback factor stays at 1/2, cycles 1 and 2 carry no sampling load, and the OTA offset is stored on the
reused capacitors. Every analog device is sg13_hv on the 3.3 V supply; the sequencer and correction logic is
synthesisable SystemVerilog for sg13g2_stdcell at 1.2 V.

```
             vrefp vrefn vcm                      ibias
               |     |    |                         |
 vinp ---+--[ mdac_array: C1..C4, C7, C8 ]==[ ota ]--+-- bias (mirrors, vcmi replica)
 vinn ---+       | top plates   | bottom plates  |
         |       +--------------+----------------+---> flash comparators (3)
         +--> sub-ADC mux ---> sub-ADC comparators (2)          |
                      ^               |                         |
                      |          level_down (5)           level_down
   27 switch drivers (level_up) <----+---------------------------+
                      ^               v
                 adc_sequencer (1.2 V): slots, strobes, correction --> data[9:0], data_valid
```

The datasheet is `doc/datasheet.rst`.

## Blocks

| Block | Source | Content |
|---|---|---|
| mdac_array | `cells/mdac_array.spice`, drawn by `scripts/mdac_array.tcl` | C1 = 4 Cu, C2 = 2 Cu, C3 = C4 = C7 = C8 = Cu a side, Cu = 1200 um2 of cap_cmim; transmission-gate switches scaled with their capacitors; DAC bus; OTA reset switch. Drawn as an 8 by 5 common-centroid core of both sides' units in a ring of 30 dummies, summing-node plates on the MIM top plate, every signal spine and channel track between vss shields, the switches in a column beside it (612 by 525 um, `doc/mdac_array.png`) |
| ota | `cells/ota.spice` (level above `ota_core`, `booster_n`, `booster_p`, `cmfb`) | telescopic cascode, complementary gain boosters with their folding and mirror poles near 1 GHz, switched-capacitor CMFB refreshed once a slot |
| bias | `cells/bias.spice` | cascode mirrors from the 10 uA bench current; vcmi replica at 20 uA with its tail 1.5 times wide for its current, so that mismatch cannot lift it out of triode; one decoupling cell a line, so that the lines are up within about 0.6 us of the supply |
| tgate | `cells/tgate.spice` | transmission gate of 4 um fingers, NMOS and PMOS finger counts as parameters |
| comparator | `cells/comparator.spice` | dynamic latch with input and reference pairs and an SR latch; threshold set by the width ratio |
| level_up, level_up_strobe, level_down | `cells/level_up.spice`, `cells/level_up_strobe.spice`, `cells/level_down.spice` | 1.2 V to 3.3 V shifter and switch driver that turns on through an RC delay and off without it, with its two output stages sized to the load by a drive parameter and skewed so that a switch opens fast and closes late (10 devices); a late_off flavour opens bottom-plate switches about 1 ns after the top plates, and a late_on flavour holds the OTA reset until the feedback switches have closed; a strobe variant with one output (8 devices); 3.3 V to 1.2 V inverter |
| adc_core | `cells/adc_core.spice` | the analog core one level up: array, OTA, bias, five comparators, sub-ADC multiplexer, 27 drivers, five down-shifters, reference decoupling |
| adc_sequencer | `rtl/adc_sequencer.sv` | slot counter, switch phases from registers (the CMFB phases alternate once a slot; the strobes, c34_top_cmi and track are double-edge registers), comparator strobes, error correction, output register |
| adc_model | `rtl/adc_model.sv`, runner top `rtl/adc_model_top.sv` | real-number model of adc_core for the chip's simulations and the long records: charge kept on each capacitor of each side, finite OTA gain, slewing and settling, offsets, comparator thresholds, sampling time constant and noise, all from a parameter file (`doc/model.rst`) |

## Ports of adc_core with its sequencer

| Port | Direction | Level | Description |
|---|---|---|---|
| vinp, vinn | in | analog | 2.0 Vpp differential around vcm |
| vrefp, vrefn | in | analog | 2.0 V and 1.0 V |
| vcm | in | analog | 1.5 V |
| ibias | in | analog | 10 uA into the pin |
| clk | in | 1.2 V | 10 MHz, 50 % duty |
| rst_n | in | 1.2 V | asynchronous reset, active low; the first rising edge after release starts a conversion |
| data[9:0] | out | 1.2 V | offset binary; the 511 to 512 transition lies at zero differential input |
| data_valid | out | 1.2 V | high for one clock every 10 clocks, when a result is loaded |
| avdd, dvdd, vss | supply | | 3.3 V (3.0 to 3.6), 1.2 V (1.08 to 1.32), ground |

Every net between adc_core and adc_sequencer joins ports of the same name, with two exceptions.
adc_core's c7_out is driven by the sequencer's c78_top_cmi, since C7 samples the amplifier output
whenever its top plate is on vcmi. adc_core's dacp, dacz and dacm take the sequencer's one-hot
dac[2], dac[1] and dac[0] (the positive side's DAC bus on vrefp, vcm and vrefn).

## Building and testing

The tools are ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Yosys, OpenROAD, KLayout, Magic,
Tcl 8.6, OpenROAD-flow-scripts under `$FLOW_HOME` (its `flow` folder, with the ihp-sg13g2 platform) and the IHP
SG13G2 kit under `$PDK_ROOT`. The project also needs `signoff`, the sign-off command installed on the
machine (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make all` | builds the sequencer into a d_cosim library with Verilator (`build/cosim/`), takes it through the kit's OpenROAD flow (`make flow`, `build/flow/`), converts the routed netlist into SPICE for the power bench (`build/gates/`), and draws the array with Magic (`build/layout/mdac_array.gds`), and builds the model's runner with Verilator (`build/model/adc_model`) |
| `make flow` | the sequencer alone through the OpenROAD flow (`scripts/flow.sh`), on two cores |
| `make sim` | the main job: one staircase conversion run at tt through the whole converter, printing its 16 codes and the error figure |
| `make test` | the project's own tests: the measurement scripts, the flow's report parser and the netlist converter against known cases, lint, the self-checking logic bench around the model, and the model's runner |
| `build/model/adc_model +params=FILE +record=KIND +out=FILE` | a staircase, sine or ramp record of the model (`doc/model.rst`); `scripts/model_sndr.tcl` and `scripts/dnl.tcl` read the sine and ramp records |
| `make sim BENCH=sine CORNER=tt` | any bench at one corner |
| `make signoff` | `signoff run` on every configuration in `signoff/`: `cyclic_adc.toml` (kind models, the whole converter with the extracted array) and `mdac_array.toml` (kind analog: DRC, LVS, extraction and the array's own gain row) |
| `make crossings` | once, outside CI: each block's shortest bench at the supply, temperature and passive crossings (`doc/crossings.rst`) |
| `make offset-300` | once, outside CI: the offset bench with 300 fixed-seed samples |
| `make ordering-skew` | once, outside CI: the staircase at tt with every opening control 0.5 ns to 1.0 ns late against the closing ones |
| `make layout-png` | redraws `doc/mdac_array.png` with KLayout's Python module |
| `make datasheet-plots` | redraws the datasheet's curves (`doc/staircase.png`, `doc/spectrum.png`, `doc/loop_gain.png`) from the last `signoff run` of cyclic_adc; needs matplotlib |
| `.ci/run` | the whole CI: packages, build, `make test`, the open items and `signoff run`, then its wall and CPU time |

The test command is `make test`.

## Model parameters

The real-number model takes every parameter from the corner at which it runs. `scripts/model_params.tcl`
reads the capacitors from the netlist that signoff hands a command or post (the extracted array in this
configuration) and runs four short block benches, `benches/model_*.sp`, through the corner's model header
and netlist, each with ngspice on one thread in its own folder. The `model` bench and the staircase bench's
post step both run it, so the two use the same parameters at a corner.

| Parameter | From | Method |
|---|---|---|
| c1p to c8n | netlist | cap_cmim area and edge terms of the corner's capacitor section at its temperature, plus the extracted coupling between the capacitor's own two plates |
| csump, csumn | netlist | extracted capacitance of the summing-node net to every other net, without the switch junctions and the OTA's input |
| ota_gain, ota_offset | `model_ota.sp` | DC sweep of the OTA on a 5 pF load, with its CMFB node held through 1 GH at the switched-capacitor level and its input set by a weak servo. The gain is read from outputs 0.4 V apart |
| ota_tau_1, ota_tau_3 | `model_settling.sp` | array, OTA, bias and comparators with the switch gates driven at the drivers' tt delays, 25 mV in and every decision at zero. The time from 10 % to 1 % of the slot's step, over ln 10 |
| ota_slew | `model_settling.sp` | 0.46 V in, the slope between 20 % and 50 % of the 0.92 V step of slot 1 |
| cmp_sub_high to cmp_flash_low | `model_comparator.sp` | six halvings of a 200 mV window around each ideal threshold, one strobe each through the strobe drivers, so 3.1 mV of resolution |
| sample_tau, sample_dtau | `model_sample.sp` | phase lag at 1 MHz of the capacitor-weighted voltage across C1 to C4 against the 50 ohm source, at mid-swing and with the sides at +0.5 V and -0.5 V. sample_dtau is the mean of the two sides' change |
| noise_rms | `model_sample.sp`, `model_ota.sp` | an estimate from .noise, the sampled kT/C of the tracking network (source resistors noiseless) and the OTA's input density over 10 MHz to 100 MHz, taken over each cycle's noise bandwidth 1/(4 tau) at a feedback factor of 1/2 and referred to the input |
| vrefp, vrefn, vcm | | the bench's sources, 2.0 V, 1.0 V and 1.5 V |
| input_offset | | 0 for the staircase and ramp records, the specification's 4 LSB (7.8125 mV) for the sine record |

The staircase bench's post reads the transistor codes from its own log, makes the model's staircase record
at the same corner and prints agreement_lsb, the largest code difference over the 16 levels. signoff writes
no header file for a deck's post, so the post takes the corner's models, options and parameters from the
top of the run's deck (`run.sp`).

## Logic flow

`scripts/flow.sh` takes `rtl/adc_sequencer.sv` through the stock OpenROAD-flow-scripts flow for the
ihp-sg13g2 platform, with the settings of `flow/config.mk` and the constraints of
`flow/adc_sequencer.sdc`. The flow repairs the slow (1.08 V, 125 C) and the fast (1.32 V, -40 C)
Liberty corners of sg13g2_stdcell in one session, with a 5 % early and late derate on every cell and
net, at the benches' 10 MHz clock with 50 % duty. The floorplan is held at 55 % utilization, which
gives a die of 127.8 um square with the platform's power ring. The clock tree keeps the Liberty
fanout limit of 8, and the port delays are set again once the tree is built, because they count
from the mean clock arrival at the registers.

| Ports | Constraint |
|---|---|
| sub_high, sub_low, flash_high, flash_mid, flash_low | valid at most 45 ns after the falling edge (the decision window); changing at the earliest 0.5 ns after either edge, since the comparators clear once the strobe falls |
| rst_n | asynchronous: at most 10 ns to every register, no hold check |
| switch and strobe outputs | a 0.5 ns window after the mean clock arrival, from each edge that moves the output, late and early: 0.35 ns to 0.85 ns at slow and 0.1 ns to 0.6 ns at fast; 30 fF load |
| data[9:0], data_valid | at most 20 ns after the rising edge; 10 fF load |

The drivers in adc_core rely on the controls lying within 0.5 ns of each other. The window opens later
at the slow corner, because a flip-flop's clock-to-output delay there is more than twice that of the
fast corner, and one window for both corners would spend the 0.5 ns on that spread. The flow's
two-corner session cannot place a window per corner, so it is given their span (0.1 ns to 0.85 ns),
and the flow bench then times each corner alone, on the routed parasitics, against its own window.
The strobes, c34_top_cmi and track change at both clock edges. Each is the XOR of a rising-edge and a
falling-edge flip-flop, of which only one changes at an edge, and each edge is timed to its own window.
The crossed pairings (a rising-edge flip-flop against the falling edge's window and the reverse) are
false paths.

The flow bench (`scripts/flow_check.sh`) runs `scripts/flow_timing.tcl` in OpenROAD once for each
corner and reads the reports with `scripts/flow_figures.tcl`:

| Figure | Definition |
|---|---|
| flow.setup_slack_ns | worst setup slack of either corner, window paths included |
| flow.hold_slack_ns | worst hold slack of either corner, window paths included |
| flow.violations | violations left by the detailed router, antenna violations, and at each corner the max slew, capacitance and fanout violations, the unconstrained endpoints, and every edge of a switch or strobe output that is not timed to its window both late and early |

A report that is missing or has a line it cannot read gives no figure, and so does a window that is not
0.5 ns wide or whose paths do not set the worst slacks. The router's count is read from its report and
checked against the last count in its log.

The power bench simulates the routed netlist, with its clock tree, port, fanout and repair buffers, and
the tree's dummy loads, whose outputs are left open. `scripts/gates_spice.tcl` converts the flow's
final netlist with every instance (`6_final_cells.v`) and orders the subcircuit's pins as the ports of
`rtl/adc_sequencer.sv`. The fill cells (sg13g2_fill_1 and sg13g2_fill_2) have no devices, so they
are counted in the header of the SPICE netlist and left out, and any other cell without devices
stops the conversion. The platform has no tap cells, and the flow places no decap cells.

## Results

The converter benches simulate the drawn array, extracted by signoff (capacitance only); every other
block is its schematic. The Source column says which, and the runs are named in the last column:

- **CI11**: the whole of CI on a clean clone of commit 504d431, 2026-12-24, the same way (eight
  cores, nothing else running); its circuits, decks and logic are those of CI10, and only the
  agreement step's record reader and the documents changed: green, both configurations SIGNOFF
  PASS, every figure the same as in CI10;
- **CI10**: the whole of CI on a clean clone of commit c5877b1, 2026-12-24 (`HOME=$(mktemp -d)
  CI=true bash .ci/run`, eight cores, nothing else running): green, cyclic_adc SIGNOFF PASS with its
  three faults caught and mdac_array SIGNOFF PASS; every figure of cyclic_adc is the same as in CI8;
- **CI8**: the same on commit e5ff2d5, 2026-12-24 (`HOME=$(mktemp -d)
  CI=true bash .ci/run`, eight cores, nothing else running): four corners, 30 mismatch samples for
  offset and stage_gain, the extracted array in every converter bench, the lean switch drivers, the
  model bench and the staircase's agreement step, the flow bench and the power bench on the routed
  netlist. cyclic_adc ended SIGNOFF FAIL on the model fault, which was not counted caught (below),
  so CI stopped before the array configuration;
- **CI7**: the same on commit 41c2d9d, 2026-12-23, before the model and the flow;
- **CI6**: the same on commit 5c542ec, the same day, with the switch drivers sized for 1 pF;
- **CI5**: the same on commit 5468812, the same day; it differs from CI6 only in the settling bench,
  whose step cap made it refuse its ss_hot run (`doc/failures.rst`), so CI stopped before the
  array configuration;
- **DR5**: the driver bench at the four corners by `signoff sim` on the working tree before commit
  41c2d9d (the figures CI7 then reproduced);
- **R1**, **R3**: the staircase at ss_cold with the lean drivers, run directly in ngspice from the
  harness' netlist on the same tree: R1 with the harness' settings (gear, reltol 1e-3, 0.1 fC, 10 pA,
  10 uV, 0.5 ns cap), R3 with reltol 1e-4 and the simulator's default tolerances under the same cap;
- **R2**, **R4**: the same ss_cold staircase with a charge tolerance of 1 fC, and the tt slice of L1
  with a 1 ns step cap, both tried for CPU time;
- **L1**: a 2.45 us slice of the staircase at tt, the same way, with the drivers sized for 1 pF, with
  the lean drivers, and with ideal delay elements in place of every driver;
- **H1**: power bench trials at looser tolerances on commit 60314cb (drivers sized for 1 pF), by
  `signoff sim` and directly in ngspice;
- **D1**: single benches by `signoff sim` on the working tree before commit 5468812, 2026-12-23
  (array_gain at the four corners, the array_gain deck with its common modes saved);
- **PW1**: the power bench at tt with the scaled switch drivers of an earlier design that were not
  kept (`doc/failures.rst`), 2026-12-23;
- **PW2**: the power bench at tt with the lean drivers and the 0.5 ns cap, run directly in ngspice;
- **X3**, **X4**, **X5**: `make crossings`, the rerun of its three failed items, and the driver bench
  alone at the four crossings with the lean drivers (`doc/crossings.rst`);
- **K1**: `make ordering-skew` on commit 5468812, 2026-12-23, with the drivers sized for 1 pF;
- **O2**: `make offset-300` (300 fixed-seed samples at tt) on commit 5c542ec, 2026-12-23, with the
  drivers sized for 1 pF;
- **P1**: `scripts/model_params.tcl` at the four corners on the working tree over commit 47b7b1a,
  2026-12-24, from the header and netlist that signoff hands the model bench, and the model
  bench by `signoff sim` at the four corners with a stand-in in place of the model runner, so that only
  the parameters are figures of this design;
- **F1**: `make flow` and `signoff sim signoff/cyclic_adc.toml flow` on the working tree after commit
  eaae1ec, 2026-12-24, three times with the same routed netlist;
- **S2**: `signoff sim signoff/cyclic_adc.toml staircase --corner tt` on commit eaae1ec, the
  sequencer's double-edge registers in the d_cosim library, 2026-12-24;
- **PW3**: `signoff sim signoff/cyclic_adc.toml power --corner tt` on the working tree after commit
  eaae1ec, with the routed netlist of F1, 2026-12-24;
- **PW4**: the power bench at looser tolerances under the 0.5 ns cap, run directly in ngspice from
  the harness' netlist of commit 47b7b1a, 2026-12-24 (`doc/failures.rst`);
- **M1**: the model's runner alone on its ideal parameters (`doc/model.rst`);
- **F2**: the model bench by `signoff sim` at the four corners on a copy of the working tree after
  commit c6ef126 with the model fault's patch applied and the array drawn again, and at ss_cold
  without it, 2026-12-24;
- **BB1**: break-before-make of every pair of controls in the whole converter at ff_cold and tt:
  adc_core with the drawn array extracted (capacitance only), run by adc_sequencer, each control
  through a kit buffer (sg13g2_buf_2 on dvdd) with 20 fF of wire, every control edge that opens a
  switch 0.5 ns late, a 0.3 V differential input, references and vcm through 50 ohm, each device's
  threshold judged against the voltages of the nodes that it joins. It ran directly in ngspice on
  the circuit of CI10 (adc_core, the array and the sequencer are unchanged to commit 12444d4) from
  a deck that is not in the repository, and was not run again.

| Row | Limit | Figure | Source | Status | Run |
|---|---|---|---|---|---|
| staircase | at most 2 LSB, every corner | 0 LSB at the four corners (all 16 codes ideal); the same 16 codes at ss_cold with reltol 1e-4 and default tolerances | schematic, extracted array | met | CI8, R3 |
| offset | within 4 LSB at mean and 3 sigma, 30 samples, tt | mean +0.052 LSB, sigma 0.752 LSB, 3 sigma -2.20 to +2.31 LSB | schematic, extracted array | met | CI8 |
| offset, 300 samples (once, outside CI) | | drivers sized for 1 pF: all 300 samples, mean -0.031 LSB, sigma 0.772 LSB, 3 sigma -2.35 to +2.28 LSB, extremes -2.14 and +2.21 LSB; not run again with the lean drivers | schematic, extracted array | within the limit | O2 |
| gain_error | within 0.1 % at mean and 3 sigma, 30 samples, extracted array | mean -0.018 %, sigma 0.023 %, 3 sigma -0.086 % to +0.050 % | schematic, extracted array | met | CI8 |
| array_gain (array configuration) | within 0.1 %, every corner, no mismatch | -0.0208 % (tt), -0.0441 % (ss_cold), -0.0505 % (ss_hot), +0.0373 % (ff_cold); DRC clean, LVS match, layout fault caught | extracted array | met | CI10, CI7 |
| array_gain_budget (stretch) | within 0.02 % | missed at every corner, largest -0.0505 % (ss_hot) | extracted array | stretch | CI10, CI7 |
| ota_gain | at least 80 dB, every corner | 103.5 dB (ss_hot) to 106.8 dB (ff_cold) | schematic, extracted array | met | CI8 |
| phase_margin | at least 60 degrees, worst slot network | 86.2 (ff_cold) to 87.1 degrees | schematic, extracted array | met | CI8 |
| cm_phase_margin | at least 45 degrees, worst slot network | 78.3 (ff_cold) to 79.6 degrees | schematic, extracted array | met | CI8 |
| booster_phase_margin | at least 45 degrees, every booster loop | 60.6 (ff_cold) to 64.6 degrees | schematic, extracted array | met | CI8 |
| settling | at most 0.25 LSB, every corner | 0.0046 (tt), 0.0044 (ss_cold), 0.045 (ss_hot), 0.0003 LSB (ff_cold) | schematic, extracted array | met | CI8 |
| startup | at most 1 LSB, every corner | 0 LSB (step 257) at the four corners | schematic, extracted array | met | CI8 |
| sine | at least 56 dB, tt | 60.35 dB (31 points, -1 dBFS) | schematic, extracted array | met | CI8 |
| power | at most 3.5 mW, tt | 2.551 mW (avdd 2.503 mW, dvdd 0.048 mW) with the routed netlist, codes 700 and 300; 2.529 mW (dvdd 0.027 mW) with the earlier Yosys netlist, and 3.540 mW with the drivers sized for 1 pF | schematic, extracted array, routed logic netlist | met | CI8, CI7, CI6 |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs after reset, the bench running the sequencer around the model | model (zero-delay logic bench) | met | CI8 |
| break_before_make (project row) | at least 1.5 ns, every corner, 0.5 ns of adverse skew, each driver flavour in the driver bench (drive 1, two tgates and 50 fF) | 2.02 ns (ff_cold) to 3.46 ns (ss_hot); 2.04 ns to 3.04 ns at the four crossings | schematic | met | CI8, X5 |
| agreement | at most 1 LSB, every corner | 0 LSB at the four corners (model and transistors give the same 16 codes) | model against schematic with extracted array | met | CI8 |
| sndr | at least 56 dB, every corner (model) | 60.85 (tt), 60.85 (ss_cold), 60.81 (ss_hot), 60.87 dB (ff_cold), 4096 points at -1 dBFS with 4 LSB of offset; the stretch of 59 dB is met too | model | met | CI8 |
| dnl_stretch | at most 0.5 LSB (model, stretch) | 0.035 (tt), 0.033 (ss_cold), 0.045 (ss_hot), 0.046 LSB (ff_cold), code density over 2^20 ramp samples | model | met | CI8 |
| model fault (mdac_array_c1p_square_dummy) | sndr must fail | 37.24 dB (tt), 37.37 dB (ss_cold), 37.33 dB (ss_hot), 37.20 dB (ff_cold) once the parameter benches' checks accept a working array with unequal sides; in CI8 they refused its readings at three corners and signoff did not count it caught | model, parameters from the faulted extracted array | caught | CI10, F2, CI8 |
| flow_setup, flow_hold, flow_violations | slack at least 0 at slow and fast with a 5 % derate, no violation | setup slack 0.076 ns (slow, the falling-edge window of track), hold slack 0.084 ns (fast, the window of c3_out), no violation; the controls change 0.437 ns to 0.774 ns after the mean clock arrival at slow and 0.184 ns to 0.322 ns at fast | routed layout of the logic | met | CI8, F1 |

The block benches give the model these parameters (P1, extracted array, every other block its
schematic). The OTA gain of the DC sweep lies within 0.6 dB of the ota_loop row's figures at ss_hot
and ff_cold. cmp_flash_mid reads 1.6 mV at every corner because the mid threshold lies on the 3.1 mV
grid of the search between 0 and 3.1 mV. The time constants are those of the whole slot network,
switches included. At ss_hot ota_tau_1 is 9.88 ns, over the 8 ns that the Budgets table of "Cyclic
ADC architecture" gives cycle 1, while the settling row reads 0.045 LSB there (CI8).

| Parameter | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| ota_gain | 106.2 dB | 106.9 dB | 104.1 dB | 107.4 dB |
| ota_tau_1 | 7.80 ns | 7.82 ns | 9.88 ns | 6.20 ns |
| ota_tau_3 | 9.63 ns | 9.42 ns | 11.64 ns | 7.90 ns |
| ota_slew | 53 V/us | 43 V/us | 46 V/us | 64 V/us |
| sample_tau | 1.674 ns | 1.996 ns | 2.417 ns | 1.260 ns |
| sample_dtau | +8.8 ps | -33.8 ps | -40.3 ps | -3.7 ps |
| noise_rms (estimate from .noise) | 35.8 uV | 30.5 uV | 38.6 uV | 32.1 uV |
| cmp_sub_high, cmp_sub_low | +/-245.3 mV | +/-254.7 mV | +/-251.6 mV | +/-242.2 mV |
| cmp_flash_high, cmp_flash_low | +/-482.8 mV | +/-492.2 mV | +/-485.9 mV | +/-482.8 mV |
| c1p | 7.252 pF | 7.970 pF | 7.974 pF | 6.530 pF |
| csump, csumn | 233 fF, 235 fF | the same | the same | the same |

With 0.5 ns of adverse skew the driver bench reads the top-plate switches fully off 0.28 ns (ff_cold)
to 0.48 ns (ss_cold) before the first bottom-plate gate leaves its rail, and the closing gap before
the OTA reset opens 1.95 ns (ff_cold) to 3.63 ns (ss_hot) (CI7, the same drivers as CI8). A transition of the bottom-plate
driver with its load costs 3.6 pJ (ss_hot) to 6.4 pJ (ff_cold), 4.8 pJ at tt, against about 14 pJ
for the drivers sized for 1 pF. The staircase with every opening control late (`make
ordering-skew`) gave all 16 codes ideal at tt on the earlier drivers (K1), but the skews that it
prints left a top plate opening only 0.39 ns after a bottom plate, short of the 0.5 ns that the
check asks, and it was not run again (`signoff/pending`).

Every whole-converter and stage gain bench caps its step at 0.5 ns. Without the cap the step
control let one step of about 2 ns span a strobe driver's trip and both latch decisions, Newton
failed with NaN from the device models, and a few runs in thirty stopped with 'timestep too small'.
With the cap every offset and stage_gain sample and every corner runs through. One stop of the same
kind is left, outside CI: the staircase at the slow, cold, 3.6 V / 1.08 V crossing stops at 5.3 us
with the harness' charge tolerance of 0.1 fC and runs through, all 16 codes ideal, with the default
0.01 fC (X4).

At ss_cold the OTA's output common mode climbs from 1.61 V in cycle 1 to 1.77 V in cycle 8 of the
stage gain bench, because the tail sits in triode with 34 mV to 78 mV across it while the summing
nodes' common mode falls over the eight cycles (D1, `doc/failures.rst`). The rows are met with it;
the stage gain benches set their inputs 3 mV apart so that cycle 8 stays inside the measurement's
window.

## Simulation cost

Whole-converter benches use gear integration with reltol 1e-3, a charge tolerance of 0.1 fC, abstol
10 pA, vntol 10 uV and a 0.5 ns step cap (`benches/converter.inc`); the gate-level power bench runs
at reltol 1e-4 with its clock and reset edges in 0.1 ns pieces and the same 0.5 ns cap (`benches/converter_gates.inc`, `benches/power.sp`).
The table gives each bench's time a run in CI8, from its start to the end of its log, with up to
eight runs sharing the eight cores; each run is one thread, so this is close to its CPU time.

| Bench | Simulated | Time a run (CI8) | Runs in CI |
|---|---|---|---|
| staircase | 18.45 us, then the agreement step | 984 s (tt), 1053 s (ss_cold), 949 s (ss_hot), 1081 s (ff_cold), and 17 s to 29 s for the agreement step after each; 1087 s to 1234 s in CI7 | 4 corners |
| startup | 4.45 us | 226 s (tt), 232 s (ss_cold), 206 s (ss_hot), 240 s (ff_cold) | 4 corners |
| sine | 33.45 us | 1998 s (tt); 2135 s in CI7 | tt |
| offset | 1.05 us | 54 to 75 s a sample, 1922 s for 30 | 30 samples at tt |
| power | 4.5 us | 2365 s (tt) with the routed netlist; 2197 s alone (PW3), 1753 s with the Yosys netlist (CI7) | tt |
| stage_gain | two conversions and a probe | 61 to 77 s a sample, 2072 s for 30 | 30 samples at tt |
| model | block benches, then 4096 sine and 2^20 ramp conversions of the model | 34 s (tt), 47 s (ss_cold), 37 s (ss_hot), 36 s (ff_cold) | 4 corners, and 4 more for its fault |
| settling | 0.95 us | 40 s (tt), 39 s (ss_cold), 41 s (ss_hot), 49 s (ff_cold) | 4 corners |
| ota_loop | AC, seven networks | 54 s (tt), 82 s (ss_cold), 63 s (ss_hot), 85 s (ff_cold) | 4 corners, and 4 more for its fault |
| driver | 265 ns | 30 s (tt), 33 s (ss_cold), 29 s (ss_hot), 28 s (ff_cold) | 4 corners |
| flow | two OpenROAD timing sessions and the parser | 1 s | once |
| logic | zero-delay Icarus, the sequencer around the model | 7 s | once, and once for its fault |
| array_gain (array configuration) | two conversions | 90 s (tt), 123 s (ss_cold), 92 s (ss_hot), 96 s (ff_cold) in CI7 | 4 corners |
| DRC, LVS, extraction of the array | | 19 s, 6 s, 6 s in CI7 | once, and LVS again for the layout fault |

CI10, on the final commit, took 3,532 s of wall time (01:59 to 02:59 on 2026-12-24) and printed
232.4 CPU-minutes of user time and 0.9 of system time, about 233 CPU-minutes, with both
configurations run (its staircases 909 s to 986 s a corner, sine 1846 s, power 2195 s, offset 1723 s
and stage_gain 1940 s for 30 samples each). It is still over the 200 that CI is held to.

CI11, on commit 504d431 with the same circuits, decks and logic as CI10, took 4,909 s of wall time
(16:54 to 18:16 on 2026-12-24, nothing else running) and printed 333.6 CPU-minutes of user time and
1.3 of system time, about 335 CPU-minutes, with every figure the same as in CI10. Each bench took
1.4 to 1.5 times its CI10 time (staircases 1,238 s to 1,501 s a corner, sine 2,844 s, power
3,109 s), and the driver bench at tt, run alone by `signoff sim` in CI11's clone after it, took
36 CPU-s against about 30 s a run in CI8, so the machine ran slower that day; the cause was not
isolated.

CI8 took 3,664 s of wall time (00:41 to 01:42 on 2026-12-24) and printed 242.7 CPU-minutes of user
time and 0.8 of system time, about 243.5 CPU-minutes, still over the 200 that CI is held to
(`signoff/pending`), and it stopped before the array configuration (about 7 CPU-minutes in CI7).
Against CI7 (257 CPU-minutes, 3,579 s) it added the model bench, the staircase's agreement steps,
the model fault, the logic flow and the routed netlist in the power bench, and it still came out
lower: the logic bench now runs in 7 s in place of about 22 s, and the converter benches took 5 % to
16 % less time than in CI7 with unchanged analog circuits (the staircases 68 minutes in place of 78),
a difference whose cause was not isolated. The largest
items are the four staircases (68 minutes), the power bench (39), the 30 stage_gain samples (35,
no drivers in them), the sine (33), the 30 offset samples (32) and the startup runs (15). The power
bench spends its time in the devices of the logic on kit cells, at reltol 1e-4 because every looser
setting tried stops, with or without the step cap (H1, PW4). Signoff started the sine and the power
bench about 19 minutes into the run, so those two set its end. Run alone, a 2.45 us slice of the
staircase at tt costs 113 CPU-s with the lean drivers against 164 with the drivers sized for 1 pF,
and 76 with ideal delay elements in place of every driver (L1). The staircase at ss_cold with reltol
1e-4 and the default tolerances gives the same 16 codes as the harness' settings, at 2.9 times the
CPU (3,598 s against 1,233 s, R3 and R1).

The model's runner converts about 4,600 conversions a second on the staircase record with its
start-up, 12,800 on the sine record and 90,000 on the ramp (M1). The transistor staircase at tt
converts 18 conversions in 984 s (CI8), about 0.018 a second, so the model is about 250,000 times
faster on the same 16 levels.

The logic flow adds 82 to 98 CPU-s to `make all` (77 s to 93 s of wall time on one or two cores,
F1). The routed netlist has 323 cells, where the Yosys netlist of the earlier sequencer had 179 (the
clock tree with its dummy loads, and the port, fanout and repair buffers make most of the
difference), so the power bench costs 2,197 CPU-s alone in place of 1,753 (PW3).

## Open items

`signoff/pending` lists every row and part of the specification that is not met or not built, with its
reason and best figure. CI prints it.
