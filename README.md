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
| mdac_array | `cells/mdac_array.spice` | C1 = 4 Cu, C2 = 2 Cu, C3 = C4 = C7 = C8 = Cu a side, Cu = 1200 um2 of cap_cmim; transmission-gate switches scaled with their capacitors; DAC bus; OTA reset switch |
| ota | `cells/ota.spice` (level above `ota_core`, `booster_n`, `booster_p`, `cmfb`) | telescopic cascode, complementary gain boosters, switched-capacitor CMFB |
| bias | `cells/bias.spice` | cascode mirrors from the 10 uA bench current, vcmi replica |
| tgate | `cells/tgate.spice` | transmission gate of 4 um fingers, NMOS and PMOS finger counts as parameters |
| comparator | `cells/comparator.spice` | dynamic latch with input and reference pairs and an SR latch; threshold set by the width ratio |
| level_up, level_down | `cells/level_up.spice`, `cells/level_down.spice` | 1.2 V to 3.3 V shifter and switch driver that turns on through an RC delay and off without it; a late_off flavour opens bottom-plate switches about 1 ns after the top plates, and a late_on flavour holds the OTA reset until the feedback switches have closed; 3.3 V to 1.2 V inverter |
| adc_core | `cells/adc_core.spice` | the analog core one level up: array, OTA, bias, five comparators, sub-ADC multiplexer, 27 drivers, five down-shifters, reference decoupling |
| adc_sequencer | `rtl/adc_sequencer.sv` | slot counter, switch phases, comparator strobes, error correction, output register |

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

The tools are ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Yosys, Tcl 8.6 and the IHP
SG13G2 kit under `$PDK_ROOT`. The project also needs `signoff`, the sign-off command installed on the
machine (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make all` | builds the sequencer into a d_cosim library with Verilator (`build/cosim/`) and into a gate netlist on sg13g2_stdcell with Yosys (`build/gates/`) |
| `make sim` | the main job: one staircase conversion run at tt through the whole converter, printing its 16 codes and the error figure |
| `make test` | the project's own tests: the measurement scripts against known cases, lint and the self-checking logic bench |
| `make sim BENCH=sine CORNER=tt` | any bench at one corner |
| `make signoff` | `signoff run` on every configuration in `signoff/` |
| `.ci/run` | the whole CI: packages, build, `make test`, the open items and `signoff run`, then its wall and CPU time |

The test command is `make test`.

## Results

Every figure below comes from the schematic (cells/*.spice with estimated wire loads, kit models at the
corner); nothing is extracted or modelled yet. The runs are named in the last column:

- **S1**: `signoff run signoff/cyclic_adc.toml -j 5` on the working tree of commit d1559bd, 2026-12-22
  (four corners, 30 mismatch samples for offset and stage_gain);
- **D1**: `benches/driver.sp` at each corner, 2026-12-22, the same circuit run directly in ngspice (the
  bench entered sign-off one commit later, after its transmission gate got its own cell file);
- **W1**: `benches/sine.sp` at tt, 2026-12-22, run directly in ngspice and measured with
  `scripts/sndr.tcl`;
- **CI1**: the whole of CI on a clean clone of commit 1c46cfa, 2026-12-22, which repeated every figure of
  S1 and gave the driver bench's figures under sign-off;
- **P1**: `benches/power.sp` at tt with `benches/converter.inc` (the co-simulated sequencer) in place of
  the gate netlist, 2026-12-22, a diagnostic run that is not part of CI.

| Row | Limit | Figure | Status | Run |
|---|---|---|---|---|
| staircase | at most 2 LSB, every corner | 0 LSB at tt, ss_cold and ss_hot (all 16 codes ideal); ff_cold stops at 0.47 us with a timestep too small | open at ff_cold | S1 |
| offset | within 4 LSB at mean and 3 sigma, 30 samples, tt | mean -0.004 LSB, sigma 0.61 LSB, -1.84 to +1.83 LSB | met | S1 |
| gain_error | within 0.1 % at mean and 3 sigma, 30 samples, extracted array | schematic array: mean -0.003 %, sigma 0.021 %, -0.067 to +0.061 % | met on the schematic; the extracted array is not drawn yet | S1 |
| ota_gain | at least 80 dB, every corner | 111.7 dB (ss_hot) to 115.3 dB (ff_cold) | met | S1 |
| phase_margin | at least 60 degrees, worst slot network | 86.8 (ff_cold) to 89.8 degrees | met | S1 |
| cm_phase_margin | at least 45 degrees, worst slot network | 101.3 (ff_cold) to 109.0 degrees; slot 0 network not yet included | met | S1 |
| booster_phase_margin | at least 45 degrees | not printed: the booster loops are not broken yet | open | S1 |
| settling | at most 0.25 LSB, every corner | 0.0003 LSB (tt), 0.0033 LSB (ss_hot), 0.0003 LSB (ff_cold); no operating point at ss_cold | open at ss_cold | S1 |
| startup | at most 1 LSB, every corner | 0 LSB (step 257) at tt, ss_hot and ff_cold; ss_cold stops at 1.19 us | open at ss_cold | S1 |
| sine | at least 56 dB, tt | 61.9 dB (31 points, -1 dBFS) | met | S1 (W1 the same) |
| power | at most 3.5 mW, tt | the gate-level run stops at 0.45 us; avdd alone with co-simulated logic 3.52 mW | open | S1, P1 |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs after reset | met | S1 |
| break_before_make (project row) | at least 1.5 ns, every corner | 1.79 ns (ff_cold) to 2.64 ns (ss_hot) | met | D1, CI1 |
| agreement, sndr, dnl_stretch | | the model is not written | open | |
| flow_setup, flow_hold, flow_violations | | the flow is not set up | open | |

The driver bench also prints the order gap from a top-plate switch fully off to the first bottom-plate
gate leaving its rail, 0.67 ns (tt) to 0.81 ns (ss_cold), and the closing gap before the OTA reset opens,
0.37 ns (ff_cold) to 1.08 ns (ss_cold), both with no skew between the logic outputs (D1).

## Simulation cost

Whole-converter benches use gear integration with reltol 1e-3, a charge tolerance of 0.1 fC, abstol
10 pA and vntol 10 uV (`benches/converter.inc`); `doc/failures.rst` lists the settings that stopped.
With them the staircase ran at 65 CPU-seconds per simulated microsecond at tt and the sine at 64, both
with five to eight other simulations sharing the eight cores of the machine. The staircase at tt gave
the same 16 ideal codes under the default charge tolerance (124 s/us) and under reltol 1e-4 with the
default tolerances (244 s/us), both run directly in ngspice on 2026-12-22.

| Bench | Simulated | CPU per run | Runs in CI |
|---|---|---|---|
| staircase | 18.45 us | 1200 s at tt | 4 corners |
| startup | 4.45 us | 260 to 300 s at tt | 4 corners |
| sine | 33.45 us | 2144 s | tt |
| offset | 1.03 us | 64 s a sample | 30 samples at tt |
| power | 4.5 us | gate netlist: about 520 s/us until it stops; co-simulated logic: 273 s | tt |
| stage_gain | two conversions | 37 to 42 s a sample | 30 samples at tt |
| settling | 0.95 us | 55 to 72 s; 300 s at ss_cold, where it fails | 4 corners |
| ota_loop | AC, eight networks | about 260 s | 4 corners, and 4 more for its fault |
| driver | 145 ns | 21 s | 4 corners |
| logic | zero-delay Icarus | 1 s | once |

S1 used 11,950 CPU-seconds (199 CPU-minutes) in all, faults included, and 66 minutes of wall time with
five jobs on the eight cores, other simulations running beside it. The whole of CI on a clean clone of
commit 1c46cfa (run CI1, `HOME=$(mktemp -d) CI=true bash .ci/run`, 2026-12-22, eight cores, nothing else
running) took 2,787 s of wall time and 10,789 CPU-seconds (180 CPU-minutes), and ended SIGNOFF OPEN with
both planted faults caught. CI on a clean clone of commit aef2e9b (run CI2, the same command and machine)
ended the same way and took 3,178 s of wall time and 12,159 CPU-seconds (203 CPU-minutes), just over the
200 CPU-minutes that CI is held to, which stands in `signoff/pending`. The sine run alone takes about 36 minutes, so it sets the wall time on a
machine with many cores; on two cores the CPU time sets it, at about 90 minutes. CI prints its own wall
and CPU time on its last line.

## Open items

`signoff/pending` lists every row and part of the specification that is not met or not built, with its
reason and best figure. CI prints it.
