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
| adc_sequencer | `rtl/adc_sequencer.sv` | slot counter, switch phases from registers (the CMFB phases alternate once a slot), comparator strobes, error correction, output register |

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

## Building and testing

The tools are ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Yosys, Magic, Tcl 8.6 and the IHP
SG13G2 kit under `$PDK_ROOT`. The project also needs `signoff`, the sign-off command installed on the
machine (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make all` | builds the sequencer into a d_cosim library with Verilator (`build/cosim/`) and into a gate netlist on sg13g2_stdcell with Yosys (`build/gates/`), and draws the array with Magic (`build/layout/mdac_array.gds`) |
| `make sim` | the main job: one staircase conversion run at tt through the whole converter, printing its 16 codes and the error figure |
| `make test` | the project's own tests: the measurement scripts against known cases, lint and the self-checking logic bench |
| `make sim BENCH=sine CORNER=tt` | any bench at one corner |
| `make signoff` | `signoff run` on every configuration in `signoff/`: `cyclic_adc.toml` (kind models, the whole converter with the extracted array) and `mdac_array.toml` (kind analog: DRC, LVS, extraction and the array's own gain row) |
| `make crossings` | once, outside CI: each block's shortest bench at the supply, temperature and passive crossings (`doc/crossings.rst`) |
| `make offset-300` | once, outside CI: the offset bench with 300 fixed-seed samples |
| `make ordering-skew` | once, outside CI: the staircase at tt with every opening control 0.5 ns to 1.0 ns late against the closing ones |
| `make layout-png` | redraws `doc/mdac_array.png` with KLayout's Python module |
| `.ci/run` | the whole CI: packages, build, `make test`, the open items and `signoff run`, then its wall and CPU time |

The test command is `make test`.

## Results

The converter benches simulate the drawn array, extracted by signoff (capacitance only); every other
block is its schematic. The runs are named in the last column:

- **CI6**: the whole of CI on a clean clone of commit 5c542ec, 2026-12-23 (`HOME=$(mktemp -d)
  CI=true bash .ci/run`, eight cores): four corners, 30 mismatch samples for offset and stage_gain,
  the extracted array in every converter bench;
- **CI5**: the same on commit 5468812, the same day; it differs from CI6 only in the settling bench,
  whose step cap made it refuse its ss_hot run (`doc/failures.rst`), so CI stopped before the
  array configuration;
- **D1**: single benches by `signoff sim` on the working tree before commit 5468812, 2026-12-23
  (array_gain at the four corners, the array_gain deck with its common modes saved, the power
  bench trials);
- **X3**, **X4**: `make crossings` and the rerun of its three failed items (`doc/crossings.rst`);
- **K1**: `make ordering-skew` on commit 5468812, 2026-12-23;
- **PW1**: the power bench at tt with the scaled switch drivers that were not kept (`doc/failures.rst`),
  2026-12-23;
- **O2**: `make offset-300` (300 fixed-seed samples at tt) on commit 5c542ec, 2026-12-23.

| Row | Limit | Figure | Status | Run |
|---|---|---|---|---|
| staircase | at most 2 LSB, every corner | 0 LSB at the four corners (all 16 codes ideal) | met | CI6 |
| offset | within 4 LSB at mean and 3 sigma, 30 samples, tt | mean -0.107 LSB, sigma 0.724 LSB, 3 sigma -2.28 to +2.06 LSB | met | CI6 |
| offset, 300 samples (once, outside CI) | | all 300 samples: mean -0.031 LSB, sigma 0.772 LSB, 3 sigma -2.35 to +2.28 LSB, extremes -2.14 and +2.21 LSB | within the limit | O2 |
| gain_error | within 0.1 % at mean and 3 sigma, 30 samples, extracted array | mean -0.018 %, sigma 0.023 %, 3 sigma -0.086 % to +0.050 % | met | CI6 |
| array_gain (array configuration) | within 0.1 %, every corner, no mismatch | -0.0208 % (tt), -0.0441 % (ss_cold), -0.0505 % (ss_hot), +0.0373 % (ff_cold); DRC clean, LVS match, layout fault caught | met | CI6 |
| array_gain_budget (stretch) | within 0.02 % | missed at every corner, largest -0.0505 % (ss_hot) | stretch | CI6 |
| ota_gain | at least 80 dB, every corner | 103.5 dB (ss_hot) to 106.8 dB (ff_cold) | met | CI6 |
| phase_margin | at least 60 degrees, worst slot network | 86.2 (ff_cold) to 87.1 degrees | met | CI6 |
| cm_phase_margin | at least 45 degrees, worst slot network | 78.3 (ff_cold) to 79.6 degrees | met | CI6 |
| booster_phase_margin | at least 45 degrees, every booster loop | 60.6 (ff_cold) to 64.6 degrees | met | CI6 |
| settling | at most 0.25 LSB, every corner | 0.0046 (tt), 0.0040 (ss_cold), 0.036 (ss_hot), 0.0004 LSB (ff_cold) | met | CI6 |
| startup | at most 1 LSB, every corner | 0 LSB (step 257) at the four corners | met | CI6 |
| sine | at least 56 dB, tt | 61.34 dB (31 points, -1 dBFS) | met | CI6 |
| power | at most 3.5 mW, tt | 3.540 mW with the drivers of 1 pF; 2.95 mW with the smaller drivers that were not kept | open | CI6, PW1 |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs after reset | met | CI6 |
| break_before_make (project row) | at least 1.5 ns, every corner, 0.5 ns of adverse skew | 1.79 ns (ff_cold) to 2.64 ns (ss_hot); 1.81 to 2.64 ns at the four crossings | met | CI6, X3 |
| agreement, sndr, dnl_stretch | | the model is not written | open | |
| flow_setup, flow_hold, flow_violations | | the flow is not set up | open | |

With 0.5 ns of adverse skew the driver bench reads the top-plate switches fully off 0.17 ns (tt) to
0.31 ns (ss_cold) before the first bottom-plate gate leaves its rail, and the closing gap before the
OTA reset opens 0.87 ns (ff_cold) to 2.09 ns (ss_hot) (CI6). The staircase with
every opening control late (`make ordering-skew`) gives all 16 codes ideal at tt, but the skews that
it prints leave a top plate opening only 0.39 ns after a bottom plate, short of the 0.5 ns that the
check asks (K1, `signoff/pending`).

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
The table gives each bench's time a run in CI6, from its start to the end of its log, with up to
eight runs sharing the eight cores; each run is one thread, so this is close to its CPU time.

| Bench | Simulated | Time a run (CI6) | Runs in CI |
|---|---|---|---|
| staircase | 18.45 us | 1441 s (tt), 1467 s (ss_cold), 1374 s (ss_hot), 1534 s (ff_cold) | 4 corners |
| startup | 4.45 us | 339 s (tt), 317 s (ss_cold), 304 s (ss_hot), 368 s (ff_cold) | 4 corners |
| sine | 33.45 us | 2837 s (tt); 2279 s in CI5 | tt |
| offset | 1.05 us | 72 to 118 s a sample, 2516 s for 30 | 30 samples at tt |
| power | 4.5 us | 1807 s (tt); 1567 s in CI5 | tt |
| stage_gain | two conversions and a probe | 67 to 92 s a sample, 2255 s for 30 | 30 samples at tt |
| settling | 0.95 us | 62 s (tt), 51 s (ss_cold), 42 s (ss_hot), 50 s (ff_cold) | 4 corners |
| ota_loop | AC, seven networks | 57 s (tt), 81 s (ss_cold), 60 s (ss_hot), 86 s (ff_cold) | 4 corners, and 4 more for its fault (67 to 93 s) |
| driver | 265 ns | 44 s (tt), 44 s (ss_cold), 38 s (ss_hot), 41 s (ff_cold) | 4 corners |
| array_gain (array configuration) | two conversions | 80 s (tt), 118 s (ss_cold), 78 s (ss_hot), 87 s (ff_cold) | 4 corners |
| DRC, LVS, extraction of the array | | 20 s, 5 s, 5 s | once, and LVS again for the layout fault |
| logic | zero-delay Icarus | 28 s | once, and once for its fault |

CI6 took 4,365 s of wall time (15:04 to 16:17 on 2026-12-23) and printed 297.3 CPU-minutes of user
time and 0.6 of system time, about 298 CPU-minutes, over the 200 that CI is held to
(`signoff/pending`). cyclic_adc ended SIGNOFF OPEN (every failing row listed, both faults caught)
and mdac_array SIGNOFF PASS. For its last 50 minutes a 300-sample offset run shared the machine with
six runs, so the sine and power times above are longer than in CI5, where nothing else ran; CI5's
runs of the same benches add up to 264 CPU-minutes before its stop. The largest items of CI6 are the
four staircases (97 minutes), the sine (47), the 30 offset samples (42), the 30 stage_gain samples
(38), the power bench (30) and the four startup runs (22).
## Open items

`signoff/pending` lists every row and part of the specification that is not met or not built, with its
reason and best figure. CI prints it.
