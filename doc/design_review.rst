Design review
=============

The plan was reviewed by reading and arithmetic before any design work, and
a second reading added four cases (C1 to C4). This table keeps each finding
with the fix taken and the bench or run that covers it. Rows and benches are
those of ``signoff/dauclockref.toml``. Figures are from the schematic, in the
clean-clone CI run of 2026-12-24 before the core was drawn, unless a row
names a single-bench run.
Anything not yet built is on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Period equation off by about 4x: with grounded Cs the state flips long
       before the ramp covers the drain swing.
     - blocks
     - Period taken as C times a ramp span of about 2 n VT (w - 2 ln w) over
       I, plus t_sw. Sizes were then set by simulation. The model fits its
       slope, bend and intercept from the macro's periods at codes 0, 31
       and 63 and its bit weights from the array alone, and prints its error
       at code 47 (model.check_error_pct).
     - function_typical; model_agreement
   * - R2
     - Loads cannot hold a swing of a few n VT.
     - blocks
     - The replica servoes the load's drop at I_B to I_B times R_sw, 18
       res_high_po units against Rm's 10 plain-poly units, so w follows
       ln(32) times that resistance ratio; the clock bench prints it (6.18
       at tt, extracted core, `signoff sim` of the clock bench on
       2026-12-26).
     - function_swing, replica_stability, clock.w
   * - R3
     - t_sw acts as fixed capacitance and compresses the range.
     - blocks
     - Range judged on frequency at both ends. Still open: the drain fall
       takes about 47 ns at tt (clock.tsw_ns), far above 5% of the code-0
       half period, and C0 was cut to keep the span.
     - range_span, range_high, range_low, step_size
   * - R4
     - Model within 1% can still pick the wrong code at ff.
     - blocks
     - The model bench prints its error at the transistor sweep's best code
       (model.best_error_pct) beside the worst over all codes, and runs the
       search logic on the model against that best code.
     - search_result, model_agreement
   * - R5
     - Equal switch residues make the MSB carry the largest step.
     - margin
     - Switch width scales with the bit weight (0.84 um a unit), so the off
       residue scales too. The sweep prints both carries.
     - step_size, monotonic, sweep.step_15_16_pct, sweep.step_31_32_pct
   * - R6
     - Comparator input stack does not fit at ss_cold.
     - blocks
     - NMOS followers from the drains ahead of an NMOS pair; the first stage
       has a tail of I_B.
     - function_swing at ss_cold; duty_cycle
   * - R7
     - Drift budget full, and bias mismatch drift not run.
     - blocks
     - K = 32 unit NMOS of 90 um2 each (W = 30, L = 3), drawn as one
       instance with m = mult = 32 so that the kit's mismatch sees one
       device of 32 units; mirror PMOS of 160 um2 (W = 8, L = 20); Rm of
       plain poly, whose steeper coefficient cancels part of R_sw's. The
       mismatch drift is still open (drift_sigma on the pending list).
     - trimmed_drift, trimmed_drift_mismatch
   * - R8
     - Jitter estimate divided by the drain slope.
     - margin
     - Jitter referred to the source ramp, plus the comparator's noise over
       its input slope, labelled as an estimate.
     - cycle_jitter (stretch)
   * - R9
     - Off-switch leakage at ff_hot missing from step and drift.
     - margin
     - Switches sit between each plate and its source, so an off plate is
       isolated and a leaking switch moves no charge from the timing node.
       The model has a leakage term for each off unit, 2 Ioff/I from the
       array's off current at the run's point (model.leak_ppm).
     - step_size at ff_hot; model_agreement
   * - R10
     - Search counts before the clock is valid and has no fail flag.
     - blocks
     - The search waits for 16 periods of 6 to 11 reference cycles (1.45 to
       2.67 MHz) with a timeout of 1,024 cycles, counts in a saturating
       counter, and raises fail on a timeout or a count under 512. The logic
       bench covers EN rising with start, a stuck oscillator (EN low, VDD at
       0), a clock lost in a search, and parts just outside both ends.
     - logic_bench, logic_checks
   * - R11
     - The multivibrator sits at its balanced point in ngspice.
     - blocks
     - A start switch holds SA at VDD until the bias is good, with a matched
       dummy on SB. The trim, sweep and enable benches start at the operating
       point with SA set low for the first step only. Windows skip the first
       period and are sized from the slowest period.
     - startup_clock; every transient bench
   * - R12
     - A failed operating point silently becomes a transient one.
     - margin
     - ``optran 1 1 1 0 10u 0`` (the form that turns the transient operating
       point off), and every measuring bench compares the bias diode's
       current, which the tails copy, over its first and last period and
       fails beyond 0.5%.
     - every transient bench
   * - R13
     - EN gates CLK asynchronously; CLK passes the unsettled start.
     - margin
     - ENL = EN + ENL.CLK in the buffer, CLK gated by BG and ENL. READY
       comes from the search logic: high after 16 periods in range, low
       after 12 reference cycles with no edge.
     - startup_runts, startup_clk_low, enable_runts, enable_clk_low
   * - C1
     - Grounded Cs makes the on side carry 2 I on average, against a load set
       for I.
     - blocks
     - Fixed. The timing capacitance floats between SA and SB, so the on side
       carries exactly 2 I through the half period, and the replica runs its
       load at I_B = 2 I. Floating plates between series capacitors failed
       (see the failures note), so the switches sit on both plates instead.
     - function_typical, trimmed rows
   * - C2
     - A part just outside the range fuses a code with a 1.25% error and no
       fail flag.
     - blocks
     - Fixed. The search raises fail when the winning count differs from
       1,024 by more than 9, and the logic bench has a part just outside
       each end of the range.
     - logic_bench
   * - C3
     - After a dip to 0.4 V for 1 ms with EN high, the hold capacitor gives
       no kick and the bias may not restart.
     - blocks
     - Handled by the start-up branch, which senses the bias current: a weak
       pull-up on ST against a mirror sink keeps the kick on until I_B flows,
       whatever the capacitor holds.
     - restart_after_dip
   * - C4
     - EN falling while CLK is high stops the comparator and leaves CLK high.
     - blocks
     - Fixed. The bias, replica and start switch take ENL, which follows EN
       only once CLK is low, so the high phase finishes before anything
       stops.
     - enable_runts, enable_clk_low

Review of the first cut
-----------------------

The first cut was reviewed from its netlists, its waveforms at tt and one
clean-clone CI run. The fixes below are on the schematic, and figures are
from the clean-clone CI run named in the README unless a row names a
single run. The rows that the specification marks core extracted (trimmed
frequency, drift and duty) are judged on the drawn core's extraction; the
rest, the code range among them, on the schematic. Each figure below says
which.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - The pair (W = 4, L = 1) sat in moderate inversion, so the ramp per
       unit fell 11% from 27 to -40 C, and 72 to 82 ns of intercept beyond
       C0 scaled with nothing.
     - blocks
     - Partly fixed. The pair is W = 12, L = 0.3 (W/L = 40), at gm/I_D
       times VT of 0.66 to 0.71 (Trimmed drift note). The shortest-channel
       W = 6, L = 0.15 drifted and spread more. The sweep prints slope and
       intercept per corner; the intercept beyond C0 is still 37.4
       units at tt on the schematic and about 60 on the extracted core,
       well above 10% of the code-0 half period, because the larger gate
       and the wiring load the drains.
     - sweep.slope_ns, sweep.intercept_*; trimmed_drift; range_span
   * - D2
     - The un-cascoded sinks copied I_B with up to 20% error that followed
       the supply, 4% of frequency at ss, -40 C.
     - blocks
     - Fixed. Tails, replica sinks and the K side of the beta
       multiplier are cascoded from the bias line NC, and the replica
       followers are W = 1, L = 4 so that the amplifier keeps its Vds at
       1.62 V and 85 C. On the extracted core, between 1.62 and 1.98 V the
       trimmed frequency moves at most 0.55% end to end (ss_cold, 85 C),
       0.43% at 27 C and 0.32% at -40 C, so within ±0.28% of its middle at
       every temperature of every corner (clean-clone run of 534211e; the
       schematic core had moved up to 1.8%).
     - trimmed_drift at 1.62 and 1.98 V
   * - D3
     - Offsets of 4 um2 replica devices against PTAT drops gave a sigma of
       1.31% at -40 C after trim.
     - blocks
     - Open. Single-run mismatch studies put most of the spread in the
       loads and the pair, not in the replica amplifier; larger loads did
       not narrow it and 100 um2 replica devices made the loop ring or start
       slowly. On the extracted core the sigma at -40 C over the 20 samples
       was 1.00% against 0.5%, with one sample at +5.64% (clean-clone run
       of 534211e), and 0.65% on the new draw of de1af2f (pending row
       drift_sigma).
     - trimmed_drift_mismatch
   * - D4
     - C0 plates and unit cells moved apart across cap corners, and
       switches of different widths fell into different model bins.
     - blocks
     - Fixed. C0 is 42 unit cells and bit k is 2^k cells, every cell with
       its own low-Vt switch finger, the fingers of a column one device
       binned per finger (wnflag = 1). A half is split evenly over its
       columns (C0 as 7, 7 and 7), because 5, 10, 40 and 42 fingers fall
       outside every bin in the simulator's HSPICE mode.
     - range_span, step_size, monotonic
   * - D5
     - Every bottom plate sat on the SB side.
     - margin
     - Fixed in the schematic and the layout: each bit of two or more cells,
       and C0, has half its cells turned over, and the drawn matrix mirrors
       each bit through its centre. The source nodes still carry 62.9 and
       64.6 fF in the extraction, above the 49 fF aim (one plate track a
       column, and the pair's and switches' wiring).
     - duty_cycle; lvs of the drawn core; core_layout (pending)
   * - D6
     - Duty at ss, -40 C, 1.62 V passes by only 0.75%, because COUT rises and
       falls through different paths, and mismatch is sampled only at 27 C.
     - margin
     - Fixed. The comparator is two equal halves, one for each direction,
       that set and reset a NOR latch, so both edges of COUT take the same
       path. Each half's mirror is 1.5:1, so both halves are released near
       balance and one always releases before the other sets. Mismatch is
       also sampled at ss, -40 C, 1.62 V, where followers of W = 1, L = 0.5
       left one sample of 20 at 43.7%; at W = 2, L = 1 the 20 samples on
       the extracted core span 48.09 to 53.02% (signoff sim, trim bench).
     - duty_cycle, duty_cycle_mismatch, duty_cycle_mismatch_cold,
       comparator_skew
   * - D7
     - On a slow supply ramp, bias good releases CLK in the middle of a high
       phase.
     - blocks
     - Fixed. BG and ENL reach the CLK gate through a latch of static gates
       that is set or reset only while the internal clock is low, and BG low
       clears it at once, so CLK starts and stops with whole high phases.
       Where the oscillator started after the latch was set, its own
       first half period, 72% of the median in one slow ramp at ss_cold,
       reached CLK; the gate now waits for a whole COUT high phase first
       (F6).
     - slowramp_runts, startup_runts, enable_runts
   * - D8
     - The swing figure counts overshoot.
     - margin
     - Fixed. function_swing is the lowest settled high level minus the
       highest settled low level, each the median of the later part of a
       phase, as a share of VDD.
     - function_swing

Review of the drawn core
------------------------

The drawn core was reviewed from a clean-clone CI run, its netlists,
picture and extraction, and runs on the extracted core outside CI. Only
E7 has a fix so far; the others stand on ``signoff/pending`` or are
covered by rows still missed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - The crossings configuration carries the locked configuration's
       name, so its lock check fails.
     - record
     - Open (pending row crossings_lock).
     - make crossings
   * - E2
     - Mismatch moves the untrimmed frequency with a sigma of about 5.5%,
       and slow parts cannot trim.
     - blocks
     - Open (pending row untrimmed_mismatch). The calibration record on
       the model gives the share of parts that end outside 1% at this
       sigma and at 1.5%.
     - trimmed_frequency_mismatch; calibration record
   * - E3
     - The same offsets change with temperature: sigma 1.0% at -40 C.
     - blocks
     - Open (pending row drift_sigma). The row was met in the clean-clone
       run of de1af2f on a new draw of samples (sigma 0.65%), not by a
       design change.
     - trimmed_drift_mismatch
   * - E4
     - The drawn core's code range misses 25%, and the slow corner trims at
       code 0.
     - blocks
     - Open (pending row extracted_range).
     - range rows on the schematic core
   * - E5
     - Duty at ss, -40 C, 1.62 V leaves 45% in one sample of 50.
     - margin
     - Open (pending row duty_cold_margin). The project row samples 20.
     - duty_cycle_mismatch_cold
   * - E6
     - Supply ripple moves single periods by 1.5%.
     - margin
     - Open (pending row supply_ripple).
     - none yet
   * - E7
     - The stepped sweep reads settling, not steps.
     - blocks
     - Partly fixed. The sweep, trim and model benches step the code in a
       running transient and read each code once two successive periods
       agree within 0.02% (0.05% in the model bench), with a bound of 16
       periods (40 from the operating point), and VBP is kept clear of the
       code lines in the drawn core. No row compares stepped and separate
       transients yet (pending row stepped_agreement).
     - step_size, monotonic, range_span; trimmed rows
   * - E8
     - At ff with res and cap high, code 0 gives 1.973 MHz on the drawn
       core, so no code trims within 1%.
     - blocks
     - Fixed. Drain and source-node strips on li, top-plate straps over
       the cells' top contacts, C0 from 44 to 42 cells.
     - trimmed_frequency_reach (signoff/dauclockref_reach.toml)

Review of the model, logic and datasheet
----------------------------------------

The model, trim search, flow and datasheet were reviewed from a
clean-clone CI run, the netlists, signoff/ and the pending list, a
self-checking Icarus bench of the search outside the project, and
clock-bench runs on solver settings. Figures below name their run; the
sign-off figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - The trim bench's runs shared a part record beside their run
       folders, so one run's figure hung on another's.
     - blocks
     - Fixed. Every trim run searches its own part at 27 C and 1.8 V in its
       own transient and measures at its own point in a fresh ngspice, which
       reads the same deck and so draws the same mismatch sample. The record
       code is gone.
     - trim bench; tests/trimbench.test runs the bench whole against a
       stand-in simulator and finds nothing written outside its run folder
   * - F2
     - CI took 88 minutes on 8 cores and did not finish on 2.
     - blocks
     - Transients run at the default truncation tolerance with the KLU
       solver and a 2 ns step limit; the stepped benches keep trtol = 1 in
       their own decks, because a halt and resume at the default tolerance
       scatters the next periods by 0.1%. The slow ramp ends 20 periods
       after the first CLK edge, the model bench reads only what each row
       needs, and identical parallel units outside the core are one
       instance with m and mult. CI prints each bench's run time.
     - the clean-clone runs on 8 and on 2 cores named in the README
   * - F3
     - The search ended with done on a clock that stopped in its last
       window.
     - blocks
     - Fixed. The search fails when READY falls during any settle or count,
       from the first step to the last.
     - logic_bench (READY lost in the last count at 70% and 95%, in the
       second settle and count, and with EN back high)
   * - F4
     - search_result could not fail at ss_cold, where a failed search and
       the sweep's best code both read 0.
     - blocks
     - Fixed. A search that ends without done, where the sweep's best code
       lies within ±1% of 2 MHz, is a miss whatever code it leaves.
     - search_result
   * - F5
     - With EN low the comparator's latch inputs float and draw 0.9 uA at
       ff_hot.
     - margin
     - Open (pending row en_low_current); the datasheet names the path.
     - none yet
   * - F6
     - A slow supply ramp could pass the oscillator's short first half
       period (D7).
     - blocks
     - Fixed. The buffer's gate opens only after a whole COUT high phase
       seen with the bias good, so the first CLK pulse is a later, whole
       high phase whatever the phase at which the oscillator starts. The
       slow ramp runs at 0.9, 1.0 and 1.1 ms at every corner.
     - slowramp_runts
   * - F7
     - After a short EN low the bias overshoots and CLK runs slow for about
       8 us.
     - margin
     - Open (pending row reenable_settling).
     - none yet
   * - F8
     - The drawn core's drift is not centred: +3.3% at -40 C and -3.7 to
       -4.3% at 85 C at every corner.
     - blocks
     - Open (pending rows drift_centre and drift_sigma).
     - trimmed_drift, trimmed_drift_mismatch
   * - F9
     - The crossings were last run on netlists three changes old.
     - record
     - Fixed. ``make crossings`` is run on the final netlists of each
       change and doc/crossings.rst names the commit.
     - make crossings
   * - F10
     - The datasheet and this table stated things the runs no longer
       showed.
     - record
     - Fixed. The datasheet's runt line and Limitations follow the pending
       list, the CODE pin capacitance is given with the switches on and
       off, and the EN-low line names the comparator's floating latch
       inputs. R2 and R7 describe the current circuit, and every open
       finding has a pending row.
     - signoff/pending; datasheet run
   * - F11
     - README and datasheet claimed more than the runs held: crossings,
       every row met, a stepped step, re-enable.
     - record
     - Fixed. Each sentence says what ran; the step is gone; CLK stays low
       21.3 us at ss_cold.
     - datasheet run
