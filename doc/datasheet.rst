dauclockref datasheet
=====================

dauclockref is a 2.000 MHz always-on clock reference for SKY130
microcontrollers, one hard macro of the kit's 1.8 V devices. A
source-coupled multivibrator with symmetrical loads sets the period from
a MIM timing capacitance and a tail current that follows VT/Rm, and a
replica loop holds the load swing at a resistor ratio times n VT. A 6-bit
binary MIM array trims the frequency once, at 27 C and 1.8 V, and the
code is fused. It draws about 5 uA (5.11 uA at tt, extracted core; see
Electrical characteristics).

Block diagram
-------------

::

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

The trim search (rtl/dauclockref_trim.sv) runs in production test on a
16 MHz reference and is not part of the macro. It also gives READY.

Pins
----

==========  =========  ==================================================  ===============
pin         direction  function                                            capacitance
==========  =========  ==================================================  ===============
VDD, VSS    supply     1.62 to 1.98 V
EN          in         high runs the macro; low stops it once CLK is       1.2 fF
                       low, and holds CLK low
CODE[5:0]   in         trim code, binary; more code is more capacitance    74 to 75 fF
                       and a lower frequency                               (CODE[0]), 147
                                                                           to 178 fF
                                                                           (CODE[5])
CLK         out        rail-to-rail clock, held low until the bias is      drives one
                       good, whole high phases only                        clkbuf_4 input
                                                                           and 50 fF
==========  =========  ==================================================  ===============

Input capacitances are from the pincap record at tt, 1.8 V, 27 C, the
macro enabled, at 1 MHz, with the code pins low (switches off, the lower
figure) and high (switches on, the higher figure). EN and the off-state
figures are from `make records` of 2026-12-25, the on-state figures from a
`signoff sim` of the pincap bench of the records configuration on
2026-12-26, on the bench and netlists of commit b754ad7 (before the
buffer's gate and the merged K units, which the code pins do not reach);
both on the extracted core. The code pins drive the array's
switch gates and their wiring directly, so the driver of CODE must be
sized for the on-state figure.

Operating conditions
--------------------

=====================  ===============  =========================================
condition              range            note
=====================  ===============  =========================================
supply VDD             1.62 to 1.98 V   fed through 10 Ohm in every testbench
temperature            -40 to 85 C
CLK load               see note         one sky130_fd_sc_hd__clkbuf_4 input and
                                        50 fF of wire
EN and CODE drive      see note         sky130_fd_sc_hd inverters
trim point             27 C, 1.8 V      the code found there is fused
=====================  ===============  =========================================

Electrical characteristics
--------------------------

All figures are from one run: the clean-clone run of ``.ci/run`` on commit
c63fc3a (2026-12-26, eight cores), whose verdicts were SIGNOFF PASS for
signoff/dauclockref.toml, signoff/dauclockref_core.toml and
signoff/dauclockref_reach.toml. The last column says
where each figure comes from: the extracted core (the drawn core's
extraction, the other blocks as schematics), the schematic alone, or the
real-number model. Rows marked missed are not met yet (see Limitations).
Corners: tt (27 C, 1.8 V), ss_cold (ss devices, -40 C, 1.62 V, resistors
and MIM high) and ff_hot (ff devices, 85 C, 1.98 V, resistors and MIM
low). Trimmed figures use the code found at 27 C and 1.8 V: 24 at tt, 4 at
ss_cold and 52 at ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 22 30 26 12 10

   * - parameter
     - conditions
     - figure
     - limit
     - from
   * - frequency after trim
     - 27 C, 1.8 V; tt, ss_cold, ff_hot
     - 2.0009, 2.0050, 1.9993 MHz (+0.04, +0.25, -0.04%)
     - 2.000 MHz ±1%
     - extracted core
   * - frequency after trim, mismatch
     - 27 C, 1.8 V; 20 samples at tt
     - -0.29 to +0.40% (sigma 0.20%); codes 13 to 30
     - ±1%
     - extracted core
   * - frequency after trim, crossings
     - 27 C, 1.8 V; ff and tt devices with resistors and MIM high, ss
       devices with them low
     - +0.59, -0.27, -0.01% (codes 2, 4 and 60)
     - 2.000 MHz ±1%
     - extracted core
   * - frequency over temperature and supply
     - -40, 27, 85 C; 1.62 and 1.98 V; every corner, code kept
     - -4.10% (ff_hot, 85 C, 1.98 V) to +3.90% (ff_hot, -40 C, 1.62 V)
     - ±5%
     - extracted core
   * - frequency over temperature, mismatch
     - -40 and 85 C, 1.8 V; 20 samples at tt
     - +1.87 to +4.26% at -40 C (sigma 0.64%), -3.97 to -2.76% at 85 C
     - ±5%
     - extracted core
   * - supply current
     - tt, 27 C, 1.8 V, code 24
     - 5.11 uA (8.31 uA at ff_hot, 85 C, 1.98 V)
     - at most 12 uA
     - extracted core
   * - duty cycle
     - every corner, temperature and supply above
     - 50.03 to 50.14%
     - 45 to 55%
     - extracted core
   * - duty cycle, mismatch
     - 27 C, 1.8 V, 20 samples at tt; -40 C, 1.62 V, 20 samples at ss_cold
     - 48.25 to 51.91%; 45.65 to 53.39%
     - 45 to 55%
     - extracted core
   * - frequency at code 32, untrimmed
     - tt (ss_cold, ff_hot)
     - 1.883 MHz (1.642, 2.202 MHz)
     - 1.5 to 2.5 MHz at tt
     - extracted core
   * - CLK swing
     - every corner, code 32
     - 99.99% of VDD at least
     - at least 90%
     - extracted core
   * - frequency at code 0 and 63
     - tt
     - 2.701 and 1.495 MHz
     - at least 2.5, at most 1.5 MHz
     - schematic
   * - trim span, largest step
     - every corner
     - span 28.74, 30.18, 27.89%; step 1.37, 1.35, 1.38% (code 0)
       at tt, ss_cold, ff_hot
     - at least 25%, at most 1.5%
     - schematic
   * - steps against the code
     - every corner
     - 0 reversals
     - 0
     - schematic
   * - start-up: bias good, first CLK edge
     - supply ramp with EN high; tt, ss_cold, ff_hot
     - 14.0, 17.1, 12.2 us; 11.9, 16.1, 10.0 us
     - at most 50 us
     - extracted core
   * - restart after a supply dip
     - dip to 0.4 V for 1 ms with EN high
     - 14.6 us worst (ss_cold; tt 10.8, ff_hot 10.3)
     - at most 50 us
     - extracted core
   * - supply current, EN low
     - tt, ss_cold, ff_hot; last microsecond of the enable bench's run
       with EN low
     - 0.019, 0.002, 0.873 uA
     - none
     - extracted core
   * - runt pulses
     - start-up, EN toggled, supply ramps of 0.9, 1 and 1.1 ms; every
       corner
     - 0 at every corner; shortest pulse in the first 26 us after a
       ramp's first edge 85.5% of its kind's median (ff_hot, 0.9 ms)
     - 0
     - extracted core
   * - replica loop phase margin
     - tt, ss_cold, ff_hot
     - 73.9, 79.6, 68.1 deg
     - at least 45 deg
     - schematic
   * - comparator rise-fall skew
     - every corner
     - 4.80 ns worst (ss_cold)
     - at most 10 ns
     - schematic
   * - cycle jitter, estimate from noise
     - every corner
     - 3.95 ns worst (ss_cold)
     - at most 5 ns (stretch)
     - schematic
   * - model error, 64 codes
     - each corner's own point (64 codes); at 27 C, 1.8 V, the sweep's
       best code
     - worst 0.40% (code 7) at tt, 0.42% (code 7) at ss_cold, -40 C,
       1.62 V and 0.45% (code 7) at ff_hot, 85 C, 1.98 V; at the best
       code at 27 C, 1.8 V (codes around 2 MHz only) -0.08, +0.19,
       -0.32%
     - at most 1%
     - model against the extracted core
   * - search on the model
     - 27 C, 1.8 V; codes from the sweep's best code
     - 0, 0, 1 codes (24, 4, 51 against 24, 4, 52)
     - at most 1 code
     - model

Trimming and fusing
-------------------

The macro is trimmed once, at 27 C and 1.8 V, by dauclockref_trim on the
tester's 16 MHz reference clock:

1. Reset the search (rst_n low, then high) and raise start with EN. The
   search sets CODE to 32.
2. The search waits for 16 CLK periods in a row of 6 to 11 reference
   cycles (1.45 to 2.67 MHz). READY then rises. If none come within 1,024
   reference cycles, fail rises.
3. Six successive-approximation steps from the MSB follow, then one step
   on the neighbouring code. Each waits 64 reference cycles after the code
   change and counts CLK edges over 8,192 reference cycles (512 us), where
   2 MHz gives 1,024 counts (0.1% a count).
4. The code whose count is nearer 1,024 is driven on CODE and given on
   result with done. fail rises instead if the winning count is more than
   9 from 1,024 (the part is outside the trim range), if a count falls
   under 512, or if READY falls during any settle or count (the clock
   stopped or ran out of range).

Fuse result when done is high. A part with fail high is rejected.

============  =========  ===========================================================
port          direction  function
============  =========  ===========================================================
clk_ref       in         16 MHz reference clock
rst_n         in         asynchronous reset, low active, released synchronously
start         in         starts a search on its rising edge, synchronous to clk_ref
osc_clk       in         CLK of the macro, through a two-stage synchroniser
code[5:0]     out        drives CODE during the search and holds the result after it
result[5:0]   out        code for fusing
done, fail    out        result valid, or part rejected
ready         out        high after 16 periods in range, low after 12 reference
                         cycles with no CLK edge; its fall during a search
                         raises fail
============  =========  ===========================================================

CODE change while running
-------------------------

CODE is meant to be fused, but the search changes it while CLK runs. The
codestep bench of the records configuration (extracted core) steps CODE
from 31 to 32, back to 31, to 0, from 0 to 63 and from 63 to 0 with CLK
running, and reads twenty periods after each change. The tt and ff_hot
columns are from `make records` on 2026-12-25, the ss_cold column from a
`signoff sim` run of the same bench on commit 289ce68 (the records run
had stopped there on a bench fault since mended).

=========================  ==========  ==========  ==========
at each change             tt          ss_cold     ff_hot
=========================  ==========  ==========  ==========
CLK pulses under 80% of    0           1           0
the narrower settled
half period
first period after 31 to   +13.6%      -1.1%       +55.7%
32, against the new
settled period
largest deviation of one   +76.4%      +78.3%      +55.7%
period                     (63 to 0)   (31 to 0)   (31 to 32)
periods until two agree    5           7           5
within 0.02%
=========================  ==========  ==========  ==========

The period under way when the code changes takes the old capacitance for
part of its swing and the new one for the rest, and the replica loop takes
a few periods to bring VBP back, so the first one or two periods after a
change are off by up to about 80% of the new period. At tt and ff_hot no
pulse is shorter than 80% of the narrower settled half period. At ss_cold
the step from 32 back to 31 gives one low pulse of 231 ns against a
settled half period of 314 ns (74%), and a first period 13% short: a
consumer clocked by CLK must allow a period 13% short at a code change
(not met as a record; on the pending list as code_step_pulse). The search
waits 64 reference cycles (about 8 CLK periods) after each code change
before it counts, and a count over 8,192 reference cycles (about 1,024
periods) sees the first periods' error divided by about 1,000.

Area
----

The macro is not drawn whole yet. Its core, the multivibrator with the
trim array, is drawn in Magic (layout/dauclockref_core.tcl) and measures
20,233 um2 (dauclockref_core.area_um2 of signoff/dauclockref_core.toml in the run
named under Electrical characteristics). The
bias, replica, comparator and buffer are schematics only, so the macro's
whole area is not known yet.

The trim search is production-test logic and not part of the macro. In the
kit's stock OpenROAD flow on sky130hd it takes 555 cells and
5,305 um2 of cell area besides fill and taps (flow bench, same run).

Curves
------

The plots are generated by tools/plots.tcl (``make plots RUN=...``) from
the run named under Electrical characteristics (the clean-clone run of
c63fc3a; each caption gives its verdict and date), and the layout picture
from the drawn core's GDS as `make layout` draws it. Curves of the trim
bench and the start-up bench are on the extracted core, the sweep on the
core's schematic.

.. image:: plots/freq_code.png

Untrimmed frequency against code at each corner (core's schematic).

.. image:: plots/trim_temp.png

Trimmed frequency against temperature at both supply ends for each
corner, trimmed at 27 C and 1.8 V (codes 24, 4 and 52).

.. image:: plots/startup.png

Start-up at tt: supply ramp over 10 us with EN rising at 5 us, bias
current and CLK; then EN low at 40 us, high for 0.5 us at 43 us, low for
1.5 us and high again at 45 us. After that
re-enable the bias current overshoots to about 5.0 uA (4.4 uA at the
first start), and CLK runs whole but slow phases of 1.0 to 2.1 us
(settled: 265 ns) from 48.8 to 54.6 us before it settles; the first start
from the supply ramp shows no such phases.

.. image:: plots/duty_temp.png

Duty cycle against temperature at both supply ends, trimmed code kept.

.. image:: plots/core_layout.png

The drawn core (multivibrator and trim array).

Limitations
-----------

Every locked row was met in the run above. The rows of the specification
listed below (the code range on the drawn core, and trimming at ss_cold
over mismatch) are not met by the drawn core or by every part. They, the
aims that the project sets beyond the specification, and the parts not
built yet are listed with their figures in signoff/pending. Those a user
of the macro meets:

- Untrimmed mismatch: the trim codes of the 20 samples at tt run from 13
  to 30 around the nominal 24, and the nominal ss_cold part trims at
  code 4: of the 20 mismatch samples at ss_cold, one stays below
  1.98 MHz at code 0 (1.929 MHz, trim bench at 27 C and 1.8 V). Such
  parts cannot be trimmed to ±1%, and the search raises fail on them. On
  the model, 37.5% of ss_cold parts with a 5.5% sigma ended outside ±1%
  when the nominal part trimmed at code 0 (Calibration record, before C0
  went from 44 to 42 cells).
- Drift over mismatch: the trimmed error at -40 C of the 20 samples at tt
  has a sigma of 0.64% on a mean of +3.34% (extracted core). That run's
  samples all lie within ±5%, but the sigma expected from the devices is
  near 1%, so a part beyond +5% at -40 C is possible until the drift is
  centred and the spread narrowed.
- Cold duty over mismatch: at ss, -40 C, 1.62 V the 20 samples span 45.65
  to 53.39%. The design review (E5) reports 44.09% for one sample of 50,
  before the drawn core's drains were lightened; no run of 50 samples was
  made here.
- Code range of the extracted core: span 24.2, 22.5 and 24.7% at tt,
  ss_cold and ff_hot against 25%, and f(63) at tt 1.539 MHz against
  1.5 MHz (single sweep runs with the core's extraction listed, on
  commit 0596818); the range rows above are judged on the core's
  schematic.
- The source nodes of the drawn core carry 61.3 and 62.8 fF against about
  49 fF (`make extract` on 0596818, extracted), and the intercept beyond
  C0 is 59.7 units at tt on the extracted core (the same single sweep
  runs), which narrows the range.
- Supply ripple of 20 mV at 100 kHz moves single periods by up to 1.5%
  (the design review's run, E6: tt, code 19, extracted core, before C0
  went from 44 to 42 cells); no ripple bench was run here.
- After EN returns from a 1.5 us low, at tt the bias overshoots and CLK
  runs slow phases until its settled period 9.6 us later (start-up plot;
  5.2 us at ff_hot). At ss_cold CLK stays low for 21.3 us, longer than the
  16.1 us of the first start (start-up bench, same run, extracted core).
- With EN low the macro still draws 0.87 uA at ff_hot (0.02 uA at tt).
  The current flows through the comparator's NOR latch: with NB at 0 V its
  set and reset inputs lose their pull-downs and float, and at 85 C
  leakage holds one near 0.5 V, so the latch conducts from rail to rail
  (failure note "Disabled comparator still leaks at ff_hot"). The inputs
  are not yet held while the macro is off. The specification sets no limit
  on this current.
- The trim search fails a part when READY falls during a settle or a
  count, and READY can fall after a single period above 687.5 ns. With the
  search's own code steps at 27 C and 1.8 V the longest period was
  657.7 ns at ss_cold (at code 32, where the search starts) and 552.0 ns
  at tt (code-step bench run outside CI, extracted core), so a slow part
  that can still be trimmed runs within about 3% of that limit.
