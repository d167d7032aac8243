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
| level_up, level_down | `cells/level_up.spice`, `cells/level_down.spice` | 1.2 V to 3.3 V shifter and switch driver that turns on through an RC delay and off without it; a late_off flavour opens bottom-plate switches about 1 ns after the top plates, and a late_on flavour holds the OTA reset until the feedback switches have closed; 3.3 V to 1.2 V inverter |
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

- **CI4**: the whole of CI on a clean clone of the landing commit, 2026-12-23 (`HOME=$(mktemp -d)
  CI=true bash .ci/run`, eight cores): four corners, 30 mismatch samples for offset and stage_gain,
  the extracted array in every converter bench;
- **X3**: `make crossings` on the same design, 2026-12-23 (`doc/crossings.rst`);
- **L1**: `signoff run -j 2 signoff/mdac_array.toml` on the working tree just before commit 8308843,
  2026-12-22 (extracted array; the array has not changed since);
- **PW1**: the power bench at tt with the scaled switch drivers that were not kept (see
  `doc/failures.rst`), 2026-12-23;
- **O1**: the offset bench with 300 samples at tt on the design of commit 75a5778, 2026-12-22.

| Row | Limit | Figure | Status | Run |
|---|---|---|---|---|
| staircase | at most 2 LSB, every corner | 0 LSB at tt, ss_cold and ss_hot (all 16 codes ideal); ff_cold stops with a timestep too small at 14.0 us | open at ff_cold | CI4 |
| offset | within 4 LSB at mean and 3 sigma, 30 samples, tt | 28 of 30 samples: mean -0.133 LSB, sigma 0.741 LSB, 3 sigma -2.36 to +2.09 LSB; 2 samples stop in simulation | open | CI4 |
| offset, 300 samples | | 292 of 300 on the earlier design: mean -0.073 LSB, 3 sigma -1.86 to +1.71 LSB; not run on this design | open | O1 |
| gain_error | within 0.1 % at mean and 3 sigma, 30 samples, extracted array | 29 of 30 samples: mean -0.014 %, sigma 0.024 %, 3 sigma -0.085 % to +0.056 %, -0.043 % to +0.032 %; 1 sample stops in simulation 3.9 ns in | open | CI4 |
| array_gain (array configuration) | within 0.1 %, every corner, no mismatch | -0.020 % (tt), -0.036 % (ss_hot), +0.038 % (ff_cold); ss_cold refused (a cycle 8 output outside its window); DRC clean, LVS match, layout fault caught | open at ss_cold | CI4 |
| ota_gain | at least 80 dB, every corner | 103.5 dB (ss_hot) to 106.8 dB (ff_cold) | met | CI4 |
| phase_margin | at least 60 degrees, worst slot network | 86.2 (ff_cold) to 87.1 degrees | met | CI4 |
| cm_phase_margin | at least 45 degrees, worst slot network | 78.3 (ff_cold) to 79.6 degrees | met | CI4 |
| booster_phase_margin | at least 45 degrees, every booster loop | 60.6 (ff_cold) to 64.6 degrees | met | CI4 |
| settling | at most 0.25 LSB, every corner | 0.0046 (tt), 0.0040 (ss_cold), 0.036 (ss_hot), 0.0004 LSB (ff_cold) | met | CI4 |
| startup | at most 1 LSB, every corner | 0 LSB (step 257) at the four corners | met | CI4 |
| sine | at least 56 dB, tt | 59.79 dB (31 points, -1 dBFS) | met | CI4 |
| power | at most 3.5 mW, tt | 3.540 mW (avdd 3.513 mW, dvdd 0.027 mW) with the drivers of 1 pF; 2.95 mW with the smaller drivers that were not kept | open | CI4, PW1 |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs after reset | met | CI4 |
| break_before_make (project row) | at least 1.5 ns, every corner, 0.5 ns of adverse skew | 1.79 ns (ff_cold) to 2.64 ns (ss_hot); 1.81 to 2.64 ns at the four crossings | met | CI4, X3 |
| agreement, sndr, dnl_stretch | | the model is not written | open | |
| flow_setup, flow_hold, flow_violations | | the flow is not set up | open | |

With 0.5 ns of adverse skew the driver bench reads the top-plate switches fully off 0.17 ns (tt) to
0.31 ns (ss_cold) before the first bottom-plate gate leaves its rail, and the closing gap before the
OTA reset opens 0.87 ns (ff_cold) to 2.09 ns (ss_hot) (CI4). The staircase with the same skew
(`make ordering-skew`) stops in simulation at 7.6 us at tt on this design.

Most open rows are simulation stops, not misses: the whole-converter transient stops with 'timestep
too small', without naming a node, a few nanoseconds after a falling clock edge in a few runs in
thirty, and the settings tried against it are listed in `doc/failures.rst`. Smaller switch drivers
that would meet the power row (2.95 mW in PW1) make these stops several times more frequent, so the
drivers of 1 pF stay in the design.

## Simulation cost

Whole-converter benches use gear integration with reltol 1e-3, a charge tolerance of 0.1 fC, abstol
10 pA and vntol 10 uV (`benches/converter.inc`); the gate-level power bench runs at reltol 1e-4 with
its clock and reset edges in 0.1 ns pieces (`benches/converter_gates.inc`). The table gives each
bench's time a run in CI4, from its start to the end of its log, with eight runs sharing the eight
cores; each run is one thread, so this is close to its CPU time.

| Bench | Simulated | Time a run (CI4) | Runs in CI |
|---|---|---|---|
| staircase | 18.45 us | 1617 s (ss_cold), 1453 s (ss_hot), 1555 s (tt), 1327 s (ff_cold) | 4 corners |
| startup | 4.45 us | 363 s (ss_cold), 335 s (ss_hot), 359 s (tt), 391 s (ff_cold) | 4 corners |
| sine | 33.45 us | 2708 s (tt) | tt |
| offset | 1.05 us | 54 to 130 s a sample, 3078 s for 30 | 30 samples at tt |
| power | 4.5 us | 2247 s (tt) | tt |
| stage_gain | two conversions and a probe | 46 to 104 s a sample, 1932 s for 30 | 30 samples at tt |
| settling | 0.95 us | 66 s (ss_cold), 61 s (ss_hot), 57 s (tt), 77 s (ff_cold) | 4 corners |
| ota_loop | AC, seven networks | 94 s (ss_cold), 71 s (ss_hot), 62 s (tt), 88 s (ff_cold) | 4 corners, and 4 more for its fault |
| driver | 265 ns | 66 s (ss_cold), 61 s (ss_hot), 53 s (tt), 58 s (ff_cold) | 4 corners |
| array_gain (array configuration) | two conversions | 199 s for the four corners (L1) | 4 corners |
| DRC, LVS, extraction of the array | | DRC 9 to 215 s, LVS and extraction about 5 s each (L1) | once, and LVS again for the layout fault |
| logic | zero-delay Icarus | 1 s | once, and once for its fault |

CI4 took about 4,400 s of wall time (06:29 to 07:43 on 2026-12-23). cyclic_adc ended SIGNOFF OPEN
(every failing row listed, both faults caught); mdac_array then ended SIGNOFF FAIL, because its
array_gain bench refused its ss_cold run, so CI stopped before printing its CPU time. The runs above
add up to about 303 CPU-minutes, over the 200 that CI is held to (`signoff/pending`). The array_gain
row has since been listed; no clean-clone CI has run with that row.
## Open items

`signoff/pending` lists every row and part of the specification that is not met or not built, with its
reason and best figure. CI prints it.
