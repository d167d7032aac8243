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
| bias | `cells/bias.spice` | cascode mirrors from the 10 uA bench current, vcmi replica; one decoupling cell a line, so that the lines are up within about 0.6 us of the supply |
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
| `make layout-png` | redraws `doc/mdac_array.png` with KLayout's Python module |
| `.ci/run` | the whole CI: packages, build, `make test`, the open items and `signoff run`, then its wall and CPU time |

The test command is `make test`.

## Results

The converter benches now simulate the drawn array, extracted by signoff (capacitance only); every
other block is its schematic. The runs are named in the last column:

- **CI3**: the whole of CI on a clean clone of commit 8308843, 2026-12-23 (`HOME=$(mktemp -d) CI=true
  bash .ci/run`, eight cores), four corners, 30 mismatch samples for offset and stage_gain, the
  extracted array in every converter bench;
- **O1**: the offset bench with 300 samples at tt (the command of `make offset-300`) on the design of
  commit 75a5778 (schematic array with estimated wire loads), 2026-12-22;
- **X1**: `benches/driver.sp` run directly in ngspice at the four corners and the two supply crossings,
  2026-12-22 (`doc/crossings.rst`);
- **L1**: `signoff run -j 2 signoff/mdac_array.toml` on the working tree just before commit 8308843,
  2026-12-22 (extracted array);
- **K1**: `benches/staircase_skew.sp` at tt, run directly in ngspice on the design before the last
  booster change (schematic array), 2026-12-22;
- **S1**, **W1**, **P1**: the runs of the first converter landing (commit d1559bd, schematic array),
  kept for the rows that have no newer figure.

| Row | Limit | Figure | Status | Run |
|---|---|---|---|---|
| staircase | at most 2 LSB, every corner | 0 LSB at ss_cold and ss_hot (all 16 codes ideal); tt and ff_cold stop with a timestep too small at 0.34 us and 0.29 us | open at tt and ff_cold | CI3 |
| offset | within 4 LSB at mean and 3 sigma, 30 samples, tt | no figure: every sample fails the bench's operating-point check; 300 samples on the earlier design: mean -0.073 LSB, 3 sigma -1.86 to +1.71 LSB (292 samples) | open | CI3, O1 |
| gain_error | within 0.1 % at mean and 3 sigma, 30 samples, extracted array | 27 of 30 samples: mean -0.008 %, sigma 0.026 %, -0.040 % to +0.032 %; 2 samples stop in the offset probe | open | CI3 |
| array_gain (array configuration) | within 0.1 %, every corner, no mismatch | -0.0183 % (tt), -0.0220 % (ss_cold), -0.0218 % (ss_hot), -0.0172 % (ff_cold); DRC clean, LVS match, layout fault caught | met | L1 |
| ota_gain | at least 80 dB, every corner | 102.8 dB (ss_hot) to 106.1 dB (ff_cold) | met | CI3 |
| phase_margin | at least 60 degrees, worst slot network | 86.2 (ff_cold) to 87.2 degrees | met | CI3 |
| cm_phase_margin | at least 45 degrees, worst slot network | 69.4 (ff_cold) to 74.0 degrees, the slot 0 network the worst | met | CI3 |
| booster_phase_margin | at least 45 degrees, every booster loop | 60.6 (ff_cold) to 63.3 degrees | met | CI3 |
| settling | at most 0.25 LSB, every corner | 0.0042 LSB (tt), 0.035 LSB (ss_hot), 0.00015 LSB (ff_cold); ss_cold stops with a timestep too small | open at ss_cold | CI3 |
| startup | at most 1 LSB, every corner | 0 LSB (step 257) at tt, ss_cold and ss_hot; ff_cold stops at 0.29 us | open at ff_cold | CI3 |
| sine | at least 56 dB, tt | 60.15 dB (31 points, -1 dBFS) | met | CI3 |
| power | at most 3.5 mW, tt | the gate-level run stops at 0.4 us; avdd alone with co-simulated logic 3.52 mW on the first landing | open | CI3, P1 |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs after reset | met | CI3 |
| break_before_make (project row) | at least 1.5 ns, every corner, 0.5 ns of adverse skew | 1.79 ns (ff_cold) to 2.64 ns (ss_hot); 2.03 ns and 1.81 ns at the two supply crossings | met | CI3, X1 |
| agreement, sndr, dnl_stretch | | the model is not written | open | |
| flow_setup, flow_hold, flow_violations | | the flow is not set up | open | |

With 0.5 ns of adverse skew the driver bench reads the top-plate switches fully off 0.17 ns (tt) to
0.31 ns (ss_cold) before the first bottom-plate gate leaves its rail, and the closing gap before the
OTA reset opens 0.87 ns (ff_cold) to 2.09 ns (ss_hot) (CI3). The staircase with the same skew gave all
16 codes ideal at tt (K1), though its own measures of the applied skew failed in that run.

## Simulation cost

Whole-converter benches use gear integration with reltol 1e-3, a charge tolerance of 0.1 fC, abstol
10 pA and vntol 10 uV (`benches/converter.inc`); `doc/failures.rst` lists the settings that stopped.
The staircase ran at 56 CPU-seconds per simulated microsecond at tt and 60 at ff_cold (schematic array,
run directly in ngspice with other simulations sharing the cores); the targets are 50 at tt and 100 at
the slow corners.

The table gives each run's time in CI3, from its start to the end of its log, with eight runs
sharing the eight cores; each run is one thread, so this is close to its CPU time.

| Bench | Simulated | Time per run (CI3) | Runs in CI |
|---|---|---|---|
| staircase | 18.45 us | 1300 s at ss_cold, 1210 s at ss_hot (70 and 66 s/us); tt and ff_cold stopped within 20 s | 4 corners |
| startup | 4.45 us | 316 to 343 s; ff_cold stopped within 14 s | 4 corners |
| sine | 33.45 us | 2081 s (62 s/us) | tt |
| offset | 1.03 us | 36 to 95 s a sample, 2456 s for 30 | 30 samples at tt |
| power | 4.5 us | 98 s until it stops | tt |
| stage_gain | two conversions, extracted array | 42 to 65 s a sample, 1529 s for 30 | 30 samples at tt |
| settling | 0.95 us | 62 to 88 s; 390 s at ss_cold, where it stops | 4 corners |
| ota_loop | AC, seven networks | 49 to 79 s | 4 corners, and 4 more for its fault |
| driver | 265 ns | 49 to 61 s | 4 corners |
| array_gain (array configuration) | two conversions | 199 s for the four corners (L1) | 4 corners |
| DRC, LVS, extraction of the array | | DRC 9 to 215 s, LVS and extraction about 5 s each | once, and LVS again for the layout fault |
| logic | zero-delay Icarus | 1 s | once |

CI3 took 2,880 s of wall time (01:05 to 01:53 on 2026-12-23) and ended SIGNOFF FAIL on cyclic_adc:
the failing rows above were not yet in `signoff/pending`, and the booster fault was not counted as
caught because its faulted run at ff_cold stops with a reversed-feedback error instead of giving a
gain. CI stops at the first failing configuration, so the array's configuration did not run in CI3 and
CI did not print its CPU time. The array's figures come from **L1**, `signoff run -j 2
signoff/mdac_array.toml` on the working tree just before commit 8308843, 2026-12-22 (5.5 CPU-minutes).
## Open items

`signoff/pending` lists every row and part of the specification that is not met or not built, with its
reason and best figure. CI prints it.
