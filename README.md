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
| dauclockref_cmarray | xschem/dauclockref_cmarray.sch | C0 of 42 and bit k of 2^k unit cells (1.85 um MIM), half of each group turned over, one low-Vt switch finger a cell on each plate; typed out by tools/cmarray_sch.tcl |
| dauclockref_comp | xschem/dauclockref_comp.sch | NMOS followers (W = 2, L = 1, for offset), two equal halves (DA above DB, DB above DA) setting and resetting a NOR latch |
| dauclockref_buf | xschem/dauclockref_buf.sch | squaring inverters, gate latch of static gates on BG and ENL, set or reset only while the internal clock is low, CLK gate, EN hold (ENL = EN + ENL·CLK) |
| dauclockref_core | spice/dauclockref_core.spice, layout/dauclockref_core.tcl | osc and cmarray; drawn in Magic (`make layout`), extracted with its fingers merged (`make extract`) |
| dauclockref | spice/dauclockref.spice | the macro: VDD VSS EN CODE[5:0] CLK |
| dauclockref_model | model/dauclockref_model.sv | timed real-number model of the macro: half period from the array's units with slope, bend and intercept, leakage of the off bits, temperature and supply drift, start-up delay |
| dauclockref_trim | rtl/dauclockref_trim.sv | trim search for production test on a 16 MHz reference: qualification and READY, six successive-approximation steps and the nearer neighbour, result, done and fail for fusing |

The trim search has a self-checking Icarus testbench and a reset test
(tb/, run by benches/logic.tcl) and goes through the kit's stock OpenROAD
flow on sky130hd (flow/, run by benches/flow.tcl). The datasheet is
doc/datasheet.rst.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| EN | in | high runs the macro; low stops it once CLK is low, and holds CLK low |
| CODE[5:0] | in | trim code, more code is more capacitance and a lower frequency |
| CLK | out | rail-to-rail clock, held low until the bias is good |

READY (clock qualified) comes from the trim search, not from the macro.

## Results

The figures below are from the clean-clone run of `.ci/run` on commit
c63fc3a (2026-12-26, 8 cores, nothing else running), which gave SIGNOFF
PASS for signoff/dauclockref.toml, signoff/dauclockref_core.toml and
signoff/dauclockref_reach.toml and took 1264 s of wall time (9,384 s user
and 100 s system CPU). CI prints each bench's run time; they added up to
9,335 s for the macro (trim 4,067, slow ramp 1,590, model 1,458, sweep
757, jitter 345 s), 522 s for the core and 247 s for the trim reach. A
clean-clone run of 004eb45, which changes only comments and documents
after c63fc3a, pinned to two cores (`taskset -c 0,1`, nothing else
running) gave the same figures to every digit and SIGNOFF PASS for all
three configurations in 4356 s of wall time (8,535 s user and 83 s system
CPU). The last column says
whether a figure comes from the extracted core (the drawn core's
extraction, with the other blocks as schematics), the schematic alone or
the real-number model; the specification asks for the trimmed rows and
duty with the core extracted, and for the rest on transistors. The corners
are tt (27 C, 1.8 V), ss_cold (ss devices, -40 C, 1.62 V, res and cap high)
and ff_hot (ff devices, 85 C, 1.98 V, res and cap low); trimmed rows find
the code at 27 C and 1.8 V, which was 24, 4 and 52 at tt, ss_cold and
ff_hot. The datasheet (doc/datasheet.rst) gives the same run's figures with
their conditions.

| row | limit | figure | where | status |
|---|---|---|---|---|
| trimmed_frequency | ±1% | +0.04%, +0.25%, -0.04% | tt, ss_cold, ff_hot | met, extracted core |
| trimmed_frequency_mismatch | ±1% | -0.29 to +0.40% over 20 samples (codes 13 to 30) | tt | met, extracted core |
| trimmed_drift | ±5% | -4.10% (ff_hot, 85 C, 1.98 V); +3.90% (ff_hot, -40 C, 1.62 V) | every corner, -40 to 85 C, 1.62 and 1.98 V | met, extracted core |
| trimmed_drift_mismatch | ±5% | +1.87 to +4.26% at -40 C (sigma 0.64%), -3.97 to -2.76% at 85 C, over 20 samples | tt | met, extracted core (see drift_sigma on the pending list) |
| duty_cycle | 45 to 55% | 50.03 to 50.14% | every corner and point | met, extracted core |
| duty_cycle_mismatch | 45 to 55% | 48.25 to 51.91% | tt | met, extracted core |
| duty_cycle_mismatch_cold (project) | 45 to 55% | 45.65 to 53.39% | ss_cold, -40 C, 1.62 V | met, extracted core |
| supply_current | at most 12 uA | 5.11 uA | tt, code 24 | met, extracted core |
| function_typical, f at code 32 | 1.5 to 2.5 MHz | 1.883 MHz (ss_cold 1.642, ff_hot 2.202) | tt | met, extracted core |
| function_swing | at least 90% | 99.992% (worst) | ff_hot | met, extracted core |
| core_function (signoff/dauclockref_core.toml) | at least 90% | 99.992% | every corner | met, extracted core |
| trimmed_frequency_reach (signoff/dauclockref_reach.toml) | ±1% | +0.59% (code 2), -0.27% (code 4), -0.01% (code 60) | ff and tt with res and cap high, ss with res and cap low; 27 C, 1.8 V | met, extracted core |
| range_span | at least 25% | 27.89% (tt 28.74%, ss_cold 30.18%) | ff_hot | met, schematic |
| step_size | at most 1.5% | 1.38% at code 0 (tt 1.37%, ss_cold 1.35%) | ff_hot | met, schematic |
| monotonic | 0 reversals | 0 | every corner | met, schematic |
| range_high, range_low | at least 2.5 MHz, at most 1.5 MHz | 2.701 and 1.4950 MHz | tt | met, schematic |
| replica_stability | at least 45 deg | 68.1 deg (tt 73.9, ss_cold 79.6) | ff_hot | met, schematic |
| startup_bias, startup_clock | at most 50 us | 17.1 us, 16.1 us | ss_cold | met, extracted core |
| startup_runts, startup_clk_low (project) | 0 | 0 | every corner | met, extracted core |
| slowramp_runts (project) | 0 | 0; shortest pulse 85.5% of its kind's median (ff_hot, 0.9 ms) | every corner, ramps of 0.9, 1 and 1.1 ms | met, extracted core |
| restart_after_dip (project) | at most 50 us | 14.6 us (tt 10.8, ff_hot 10.3) | ss_cold | met, extracted core |
| enable_runts, enable_clk_low (project) | 0 | 0 | every corner | met, extracted core |
| comparator_skew (project) | at most 10 ns | 4.80 ns (tt 1.23, ff_hot 0.55) | ss_cold | met, schematic |
| cycle_jitter (stretch, estimate from .noise) | at most 5 ns | 3.95 ns (tt 3.05, ff_hot 2.46) | ss_cold | met, schematic |
| model_agreement | at most 1% | 0.45% (code 7) at ff_hot, 85 C, 1.98 V; 0.40, 0.42% at tt and ss_cold (code 7) | every corner | met, model against the extracted core |
| search_result | at most 1 code | 0, 0, 1 (51 against the sweep's 52 at ff_hot) | tt, ss_cold, ff_hot at 27 C, 1.8 V | met, model |
| model_check (project) | ±1% | -0.16, -0.15, -0.16% | code 47; tt, ss_cold, ff_hot at their own points | met, model against the extracted core |
| logic_bench, logic_checks, logic_reset | 0 failures, at least 64 checks, 0 unknown bits | 0 failures in 86 checks, 0 unknown output bits after reset | Icarus, on the model at tt | met, model and RTL |
| flow_routing, flow_derate | 0 violations, 5% | 0, 5.00% | stock OpenROAD flow, sky130hd | met |
| flow setup and hold slack | at least 0 | setup 4.392 ns slow, 4.810 ns fast; hold 0.285 ns slow, 0.102 ns fast | slow and fast | met |

trimmed_drift_mismatch was missed in every run before de1af2f (sample 3
at +5.62% and a sigma of 0.98% at -40 C in the run of d750f5f). In de1af2f
the 32 K units of the beta multiplier became one instance with m = mult =
32, which keeps the statistics but changes every later device's draw, so
the 20 samples are new parts, not a better design; the expected sigma is
still near 1% (pending row drift_sigma).

trimmed_frequency_reach trims the macro at the crossings of device and
passive corners that the sign-off corners leave out. Before the drawn
core's drains and plate straps were lightened and C0 went from 44 to 42
cells, ff devices with high passives reached only 1.9703 MHz at code 0
(-1.48%, the run of that configuration on 48a162a), so no code trimmed
them. In scratch runs of the clock deck at code 0, 27 C and 1.8 V (on
0596818, extracted core, outside signoff), high passives now give 2.0656,
2.0909 and 2.0985 MHz at ff, tt and ss, and code 63 with low passives gives
1.8699 and 1.9655 MHz at ff and ss (Fast devices with high passives could
not trim note in doc/failures.rst).

In the same CI run, the model error at the sweep's best code is -0.08,
+0.19 and -0.32% at tt, ss_cold and ff_hot (27 C, 1.8 V, codes around
2 MHz only; model against the extracted core). The sweep (core's
schematic) gives an intercept beyond C0 of 37.1, 31.1 and 41.0 units
(87.4, 93.6 and 75.6 ns) at tt, ss_cold and ff_hot, and a slope of 2.36,
3.01 and 1.85 ns a unit.
On the extracted core the code range is narrower: span 24.2, 22.5 and
24.7% and an intercept beyond C0 of 59.7, 70.4 and 57.0 units (single
`signoff sim` sweep runs on 0596818, with the extraction listed in place
of the core's schematic; see `signoff/pending`).

The drawn core (layout/dauclockref_core.tcl) measures 20,233 um2
(dauclockref_core.area_um2 in the same run; the area goal is reported,
not judged). In its extraction (`make extract` on 0596818, C0 of 42 cells)
the drains DA and DB carry 6.32 fF each, 1.80 fF of it between them, and
the source nodes SA and SB 61.3 and 62.8 fF, against an aim of about
49 fF. The trim search takes 555 cells and 5,305 um2 of cell area besides
fill and taps in the stock flow (flow bench, same run). The crossings
(`make crossings` on commit 24447c3, outside CI, schematic) run only each
block's shortest bench, and met the rows those judge (swing, untrimmed
duty, comparator skew, replica stability, start-up) at every crossing; no
trimmed row runs there. The trimmed frequency at the crossings of devices
and passives (27 C, 1.8 V) is judged on the extracted core by
trimmed_frequency_reach, met in the table above; see doc/crossings.rst.
Records kept outside CI (`make records`) are in doc/calibration.rst and
the datasheet.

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
hand and outside CI (`doc/crossings.rst`). `make records` runs the
benches kept outside CI (records/dauclockref_records.toml: a CODE change
while running, pin capacitance, and the model's block runs over
temperature and supply) and writes the calibration record on the model,
doc/calibration.rst. `make plots` draws the datasheet's plots from a
sign-off run folder into doc/plots. `bash .ci/run` is what CI
runs: netlists, the layout and its extraction, the tests, the three
configurations whole (the macro, the drawn core, and the trim reach at the
crossings of process and passives, signoff/dauclockref_reach.toml), each
bench's run time (tools/runtimes.tcl), and the pending list, then its wall
and CPU time. Every run of the trim bench
searches its own part (a corner and mismatch sample) at 27 C and 1.8 V in
its own transient and then measures at its own point, so no run reads
what another wrote.

The tools come with the machine: ngspice, xschem, Magic, KLayout, netgen,
Icarus Verilog, Yosys, OpenROAD with its flow scripts ($FLOW_HOME), signoff
and the sky130A kit under $PDK_ROOT. `.ci/run` installs tcl, tcllib, make
and time (the stock flow calls /usr/bin/time) from Debian's packages where
they are missing. `make plots` needs Debian's gnuplot-nox.

## Status

Rows not met and parts not built yet are listed, with their best figures and
reasons, in `signoff/pending`, which CI prints. The review of the plan and
the cases found since are in `doc/design_review.rst`, the design failures
met so far in `doc/failures.rst`, the drift sensitivities and budget in
`doc/drift.rst`, and the crossings in `doc/crossings.rst`.

Still open on the analog side: the spread of the trimmed error at -40 C
over mismatch (sigma 0.64% in the run of c63fc3a, about 1% expected,
against an aim of 0.5%) and the drift that is not centred (+3.3 to
+3.9% at -40 C, -2.7 to -4.1% at 85 C), the untrimmed mismatch (trim codes 13 to
30 over 20 samples at tt, and one of the 20 ss_cold samples below
1.98 MHz at code 0), the intercept beyond C0 (37.1 units at tt on the
schematic, 59.7 on the extracted core, against 10% of the code-0 half
period), the code range of the extracted core (span 22.5 to 24.7% against
25%), the source nodes of the drawn core (61.3 and 62.8 fF against about
49 fF), supply ripple, the settling after a re-enable, and the current
with EN low.
