# dauclockref

dauclockref is a trimmed 2 MHz always-on clock reference for a SKY130
microcontroller, built as one hard macro from the kit's 1.8 V devices. A
source-coupled multivibrator with symmetrical loads sets the period. A
subthreshold PTAT beta multiplier sets its tail current, and a replica loop
holds the load's drop at the bias current times a res_high_po reference, so
the swing is a resistor ratio times n·VT and the frequency follows
1/(R_sw·C). Rm is plain poly, whose higher temperature coefficient cancels
part of R_sw's.
A 6-bit MIM array trims the timing capacitance once, at 27 C and 1.8 V. A
comparator and a buffer turn the drain swing into a rail-to-rail CLK.

Every block is a transistor schematic, and the whole macro runs at every
corner. The core (multivibrator and trim array) is also drawn in Magic by a
Tcl script; it passes DRC and LVS, and its extraction runs the clock bench
in its own configuration. Several rows are not met yet (see Status).

## Block diagram

```
                 +----------------------- ENL (EN, taken at CLK low) -------+
                 |                                                          |
                 v                                                          |
  EN ------> +--------+  NB   +---------+  VBP  +--------------------+  DA,DB  +------+ COUT +-----+
             |  bias  |------>| replica |------>| core               |-------->| comp |----->| buf |--> CLK
             | K = 32 |------------------------>| osc + cmarray      |         +------+      +-----+
             +--------+  BG (start switch)      +--------------------+                        ^
                 |                                        ^                                    |
                 +-------------------- BG (CLK held low until the bias is good) ---------------+
                                                          |
  CODE[5:0] ----------------------------------------------+
```

| block | file | contents |
|---|---|---|
| dauclockref_bias | xschem/dauclockref_bias.sch | beta multiplier, K = 32 as separate units with a cascode, Rm of 10 plain-poly units, sensing start-up with a MIM hold capacitor, EN shutdown, bias-good flag, cascode bias NC |
| dauclockref_replica | xschem/dauclockref_replica.sch | replica load at I_B, R_sw of 18 res_high_po units, followers and OTA driving VBP, cascoded sinks |
| dauclockref_osc | xschem/dauclockref_osc.sch | cross-coupled pair (W = 12, L = 0.3), symmetrical loads, cascoded tails of I_B/2, start switch on SA with its dummy on SB |
| dauclockref_cmarray | xschem/dauclockref_cmarray.sch | C0 of 46 and bit k of 2^k unit cells (1.85 um MIM), half of each group turned over, one low-Vt switch finger a cell on each plate; typed out by tools/cmarray_sch.tcl |
| dauclockref_comp | xschem/dauclockref_comp.sch | NMOS followers, two equal halves (DA above DB, DB above DA) setting and resetting a NOR latch |
| dauclockref_buf | xschem/dauclockref_buf.sch | squaring inverters, gate latch of static gates on BG and ENL, set or reset only while the internal clock is low, CLK gate, EN hold (ENL = EN + ENL·CLK) |
| dauclockref_core | spice/dauclockref_core.spice, layout/dauclockref_core.tcl | osc and cmarray; drawn in Magic (`make layout`) |
| dauclockref | spice/dauclockref.spice | the macro: VDD VSS EN CODE[5:0] CLK |

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| EN | in | high runs the macro; low stops it once CLK is low, and holds CLK low |
| CODE[5:0] | in | trim code, more code is more capacitance and a lower frequency |
| CLK | out | rail-to-rail clock, held low until the bias is good |

## Results

All figures below come from one run of `.ci/run` on a clean clone
(`signoff run signoff/dauclockref.toml`, 2026-12-24, 855 s wall on 8 cores),
simulated on the schematic netlists with estimated wire loads; no layout is
drawn or extracted yet. Rows marked missed are on `signoff/pending`. The
corners are tt (27 C, 1.8 V), ss_cold (ss devices, -40 C, 1.62 V) and ff_hot
(ff devices, 85 C, 1.98 V); trimmed rows find the code at 27 C and 1.8 V.

| row | limit | figure | where | status |
|---|---|---|---|---|
| function_typical, f at code 32 | 1.5 to 2.5 MHz | 1.858 MHz | tt | met, schematic |
| function_swing | at least 90% | 102.1% (worst) | ss_cold | met, schematic |
| trimmed_frequency | ±1% | +0.04% (code 24), +0.24% (code 5), -0.005% (code 61) | tt, ss_cold, ff_hot | met, schematic |
| trimmed_frequency_mismatch | ±1% | +0.48% worst of 20 samples | tt | met, schematic |
| trimmed_drift | ±5% | +12.5% | ss_cold, -40 C, 1.62 V | missed, schematic |
| trimmed_drift_mismatch | ±5% | +12.0% worst sample | tt, -40 C | missed, schematic |
| range_high, f(0) | at least 2.5 MHz | 2.624 MHz (ss_cold 2.419, ff_hot 3.063) | tt | met, schematic |
| range_low, f(63) | at most 1.5 MHz | 1.459 MHz (ss_cold 1.233, ff_hot 1.873) | tt | met, schematic |
| range_span | at least 25% | 24.1% (tt 28.5%, ss_cold 32.5%) | ff_hot | missed, schematic |
| step_size | at most 1.5% | 1.69% (tt 1.38%, ff_hot 1.14%) | ss_cold | missed, schematic |
| monotonic | 0 reversals | 0 | every corner | met, schematic |
| supply_current | at most 12 uA | 4.80 uA | tt, code 24 | met, schematic |
| startup_bias | at most 50 us | 19.2 us | ss_cold | met, schematic |
| startup_clock | at most 50 us | 17.4 us | ss_cold | met, schematic |
| duty_cycle | 45 to 55% | 45.7% | ss_cold, -40 C, 1.62 V | met, schematic |
| duty_cycle_mismatch | 45 to 55% | 47.2% | tt | met, schematic |
| replica_stability | at least 45 deg | 67.2 deg | ff_hot | met, schematic |
| cycle_jitter (stretch, estimate) | at most 5 ns | 2.73 ns | ss_cold | met, schematic |
| restart_after_dip (project) | at most 50 us | 14.9 us | ss_cold | met, schematic |
| enable_runts, enable_clk_low (project) | 0 | 0, 0 | every corner | met, schematic |
| startup_runts, startup_clk_low (project) | 0 | 0, 0 | every corner | met, schematic |

The clock bench of the same run prints w = 6.88 and an estimated t_sw (the
90 to 10% fall of the drain) of 47 ns at tt. A 5 us transient of the whole
macro takes about 3 s in one ngspice thread (`make run`: 21 s for 35 us,
including netlisting). The model, trim logic and flow rows are not built
yet; the sign-off verdict is SIGNOFF OPEN, which is not signed off.

## Commands

Two commands do everything on a fresh machine, from the project's root:

    make run     # the whole macro at tt, code 32: prints its frequency and output swing
    make test    # the tests of the project's own measurement code

`make run` netlists the schematics into build/ and runs the clock bench
through `signoff`, the sign-off command that this project needs
(`signoff help`). `make signoff` runs the whole sign-off. Its last line is
the verdict, and only SIGNOFF PASS is signed off. `make crossings` runs each
block's shortest bench at the crossings of the specification's ranges, by
hand and outside CI (`doc/crossings.rst`). `bash .ci/run` is what CI
runs: netlists, the tests, the whole sign-off, and the pending list.

The tools come with the machine: ngspice, xschem, signoff and the
sky130A kit under $PDK_ROOT. `.ci/run` installs tcl and make from Debian's
packages where they are missing.

## Status

Rows not met and parts not built yet are listed, with their best figures and
reasons, in `signoff/pending`, which CI prints. The review of the plan and
the cases found since are in `doc/design_review.rst`, and the design failures
met so far in `doc/failures.rst`, including a second design pass on the
corners that did not land because it lost duty in mismatch.
