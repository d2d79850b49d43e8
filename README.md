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
Tcl script; it passes DRC and LVS, and the macro's benches simulate its
extraction wherever the specification asks for the core extracted. Several
rows are not met yet (see Status).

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
| dauclockref_cmarray | xschem/dauclockref_cmarray.sch | C0 of 44 and bit k of 2^k unit cells (1.85 um MIM), half of each group turned over, one low-Vt switch finger a cell on each plate; typed out by tools/cmarray_sch.tcl |
| dauclockref_comp | xschem/dauclockref_comp.sch | NMOS followers (W = 2, L = 1, for offset), two equal halves (DA above DB, DB above DA) setting and resetting a NOR latch |
| dauclockref_buf | xschem/dauclockref_buf.sch | squaring inverters, gate latch of static gates on BG and ENL, set or reset only while the internal clock is low, CLK gate, EN hold (ENL = EN + ENL·CLK) |
| dauclockref_core | spice/dauclockref_core.spice, layout/dauclockref_core.tcl | osc and cmarray; drawn in Magic (`make layout`), extracted with its fingers merged (`make extract`) |
| dauclockref | spice/dauclockref.spice | the macro: VDD VSS EN CODE[5:0] CLK |

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| EN | in | high runs the macro; low stops it once CLK is low, and holds CLK low |
| CODE[5:0] | in | trim code, more code is more capacitance and a lower frequency |
| CLK | out | rail-to-rail clock, held low until the bias is good |

## Results

The figures below are from the schematic core, from the clean-clone run of
`.ci/run` on 2026-12-24 (commit e6ef123, 3782 s wall on 8 cores shared with other work; the verdict of signoff/dauclockref.toml was FAIL only on the cold duty row in mismatch, which is now on the pending list, and signoff/dauclockref_core.toml gave SIGNOFF PASS)
unless a row names a single-bench run (`signoff sim` on the netlists of
the commits just before). The sweep prints an intercept beyond C0 of 36.5,
27.9 and 41.5 units at tt, ss_cold and ff_hot. Rows marked missed are on `signoff/pending`. The corners are tt
(27 C, 1.8 V), ss_cold (ss devices, -40 C, 1.62 V, res and cap high) and
ff_hot (ff devices, 85 C, 1.98 V, res and cap low); trimmed rows find the
code at 27 C and 1.8 V, which was 25, 6 and 56 at tt, ss_cold and ff_hot.

| row | limit | figure | where | status |
|---|---|---|---|---|
| trimmed_frequency | ±1% | +0.12%, -0.38%, +0.22% | tt, ss_cold, ff_hot | met, schematic |
| trimmed_frequency_mismatch | ±1% | -0.50 to +0.40% over 20 samples | tt | met, schematic |
| trimmed_drift | ±5% | +3.54% (ff_hot, -40 C, 1.62 V); -2.98% (ss_cold, 85 C, 1.98 V) | every corner, -40 to 85 C, 1.62 and 1.98 V | met, schematic |
| duty_cycle | 45 to 55% | 49.98 to 50.17% | every corner and point | met, schematic |
| duty_cycle_mismatch | 45 to 55% | 46.8 to 52.2% | tt | met, schematic |
| duty_cycle_mismatch_cold (project) | 45 to 55% | 43.72 to 53.91% (one sample of 20 outside) | ss_cold, -40 C, 1.62 V | missed, schematic |
| supply_current | at most 12 uA | 5.18 uA | tt, code 25 | met, schematic |
| function_typical, f at code 32 | 1.5 to 2.5 MHz | 1.881 MHz (ss_cold 1.559, ff_hot 2.320) | tt | met, schematic |
| function_swing | at least 90% | 99.992% (worst) | ff_hot | met, schematic |
| replica_stability | at least 45 deg | 68.1 deg (tt 73.9, ss_cold 79.6) | ff_hot | met, schematic |
| startup_bias, startup_clock | at most 50 us | 17.3 us, 15.7 us | ss_cold | met, schematic |
| startup_runts (project) | 0 | 0 | every corner | met, schematic |
| restart_after_dip (project) | at most 50 us | 13.7 us | ss_cold | met, schematic |
| cycle_jitter (stretch, estimate) | at most 5 ns | 4.03 ns | ss_cold | met, schematic |
| range_span | at least 25% | 26.77% (tt 27.83%, ss_cold 29.89%) | ff_hot | met, schematic |
| step_size | at most 1.5% | 1.30% at code 0 (tt 1.27%, ff_hot 1.27%) | ss_cold | met, schematic |
| monotonic | 0 reversals | 0 | every corner | met, schematic |
| range_high, range_low | at least 2.5 MHz, at most 1.5 MHz | 2.621 and 1.480 MHz | tt | met, schematic |
| slowramp_runts (project) | 0 | 0 | every corner | met, schematic |
| trimmed_drift_mismatch | ±5% | -0.24 to +5.59% at -40 C, -3.83 to -1.71% at 85 C, over 20 samples | tt | missed, schematic |
| core_function (drawn core, signoff/dauclockref_core.toml) | at least 90% | 99.992% worst (clock at 1.595, 1.403 and 1.845 MHz at code 32 at tt, ss_cold, ff_hot) | every corner, extracted core | met, extracted; SIGNOFF PASS |

The drawn core (layout/dauclockref_core.tcl) measures 27,737 um2
(dauclockref_core.area_um2 in the same run; the area goal is reported, not
judged). Its extraction carries
about 17 fF on each drain and about 55 fF on each source node, so it runs
at 1.595 MHz at tt and code 32 where the schematic runs at 1.881 MHz; the
rows that the specification marks core extracted are therefore still judged
on the schematic core in signoff/dauclockref.toml, and this is on the
pending list. The crossings (`make crossings`, outside CI) met every row at
every crossing; see doc/crossings.rst.

## Commands

Two commands do everything on a fresh machine, from the project's root:

    make run     # the whole macro at tt, code 32: prints its frequency and output swing
    make test    # the tests of the project's own measurement code

`make run` netlists the schematics into build/ and runs the clock bench
through `signoff`, the sign-off command that this project needs
(`signoff help`). `make signoff` runs the macro's sign-off
(signoff/dauclockref.toml), `make layout` draws the core into
build/layout for signoff/dauclockref_core.toml, and `make extract` writes
its extraction, fingers merged, for the macro's benches. The last line of each run is
the verdict, and only SIGNOFF PASS is signed off. `make crossings` runs each
block's shortest bench at the crossings of the specification's ranges, by
hand and outside CI (`doc/crossings.rst`). `bash .ci/run` is what CI
runs: netlists, the layout and its extraction, the tests, both
configurations whole, and the pending list.

The tools come with the machine: ngspice, xschem, Magic, KLayout, netgen,
signoff and the sky130A kit under $PDK_ROOT. `.ci/run` installs tcl and make from Debian's
packages where they are missing.

## Status

Rows not met and parts not built yet are listed, with their best figures and
reasons, in `signoff/pending`, which CI prints. The review of the plan and
the cases found since are in `doc/design_review.rst`, the design failures
met so far in `doc/failures.rst`, the drift sensitivities and budget in
`doc/drift.rst`, and the crossings in `doc/crossings.rst`.

Still open on the analog side: the drift over mismatch samples at -40 C,
the intercept beyond C0 (36.5 units at tt against 10% of the code-0 half
period), the supply term at -40 C (up to 1.8%), the source nodes of the
drawn core (about 55 fF against 49 fF) and the gap between its extraction
and the schematic (1.595 against 1.881 MHz at tt, code 32), which keeps the rows marked core
extracted on the schematic core. The real-number model, the trim logic and
its flow, READY and the datasheet are not built yet.
