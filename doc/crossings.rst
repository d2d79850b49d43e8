Crossings
=========

The sign-off corners move process, supply, temperature and the passives
together, slow with slow and fast with fast. The specification's ranges also
allow them to cross, so before the corners are closed we run the shortest
bench of each block once at the crossings below. These runs are not part of
CI. The configuration is ``crossings/dauclockref.toml``, and its rows carry
the specification's own limits.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Temperature
     - Supply
     - Resistors and capacitors
   * - ss_cold_lowv
     - ss
     - -40 C
     - 1.62 V
     - high
   * - ff_hot_lowv
     - ff
     - 85 C
     - 1.62 V
     - low
   * - ss_rc_low
     - ss
     - 27 C
     - 1.8 V
     - low
   * - ff_rc_high
     - ff
     - 27 C
     - 1.8 V
     - high

Note that ss_cold_lowv has the same settings as the sign-off corner ss_cold.
It is kept here so that one run judges every crossing.

Run
---

The figures below come from one whole run of ``make crossings`` on
2026-12-24, at commit c1c4dd4 of the design. It netlists the schematics and
runs ``signoff run -j 2 --out build/crossings crossings/dauclockref.toml``.
It took 3 min 50 s of wall time on two cores, of which the benches took
229 s. Every figure is from the schematic netlists. No layout was extracted.

The benches are those of the sign-off run, unchanged:

- clock: the whole macro at code 32, enabled from cold
- comp: the comparator alone, drains driven through 150 kOhm
- stability: the replica loop, broken at the amplifier output
- startup: a 10 us supply ramp, then EN toggled from 40 us

The duty row reads the clock bench, which runs at code 32, so its duty is
untrimmed. The trimmed duty rows of the specification are not run here.

Results
-------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_lowv
     - ff_hot_lowv
     - ss_rc_low
     - ff_rc_high
   * - function_swing
     - at least 90%
     - 99.998%, pass
     - 99.994%, pass
     - 99.997%, pass
     - 99.998%, pass
   * - duty
     - 45 to 55%
     - 50.12%, pass
     - 49.95%, pass
     - 50.07%, pass
     - 50.07%, pass
   * - comparator_skew
     - at most 10 ns
     - 4.46 ns, pass
     - 0.89 ns, pass
     - 1.13 ns, pass
     - 1.43 ns, pass
   * - replica_stability
     - at least 45 deg
     - 74.0 deg, pass
     - 81.1 deg, pass
     - 80.7 deg, pass
     - 66.8 deg, pass
   * - startup_bias
     - at most 50 us
     - no figure, fail
     - 14.68 us, pass
     - no figure, fail
     - no figure, fail
   * - startup_clock
     - at most 50 us
     - no figure, fail
     - 12.10 us, pass
     - no figure, fail
     - no figure, fail
   * - startup_runts
     - at most 0
     - no figure, fail
     - 0, pass
     - no figure, fail
     - no figure, fail

The verdict was SIGNOFF FAIL, for two reasons:

- The spec check failed on the three startup rows, each at three crossings.
- The lock check failed, as expected. The configuration leaves out the locked
  limits file, because that file brings the sign-off corners and every other
  row with it, and signoff fails any configuration of this design's name
  that does not include it. This is listed as crossings_lock on the pending
  list.

Start-up bench stopped after EN fell
------------------------------------

At ss_cold_lowv, ss_rc_low and ff_rc_high ngspice stopped with "Timestep too
small" at 40.40, 40.30 and 40.31 us. The node named was ``xdut.xbias.rm1`` at
ss_cold_lowv and ff_rc_high, and ``xdut.xbias.nr`` at ss_rc_low. A void run
gives no figure, so all three startup rows fail at those crossings.

The saved waveforms show that the first start went normally. By 39.5 us the
clock was running and the tail current was steady (189 nA at ss_cold_lowv,
278 nA at ss_rc_low, 208 nA at ff_rc_high). EN fell at 40 us, CLK went low
at the end of its high phase 0.16 to 0.29 us later, as the EN hold intends,
and the tail current fell below 1 nA within the next 60 ns. The simulator
stopped 70 to 100 ns after that, while the bias was shutting down.

Both nodes are at the top of Rm. NR is the source of the K devices and RM1
the first tap below it. Rm was changed from res_high_po to n-diffusion in
the last design pass, and the kit's model of that resistor puts a diode to
VSS at each end of every unit. Every run warns "IKR too small - model effect
disabled" for those diodes. As the bias turns off, Rm falls to VSS with
almost no current through it, and the likely cause is that ngspice cannot
converge on the n-diffusion diodes near zero bias. Nothing in the waveforms
shows the circuit misbehaving before the stop. The circuit was not changed
for this run. The rows stay open as crossings_startup on the pending list
until the start-up bench runs through at these crossings.

Because ss_cold_lowv equals ss_cold, the sign-off run should be expected to
stop the same way at ss_cold on this netlist.

After the crossings run we made one more run to see whether the stop is
particular to the crossings: the start-up bench alone at tt with the sign-off
configuration (``signoff sim signoff/dauclockref.toml startup --corner tt
--schematic``). It had not finished after 20 min, against 90 s for the whole
ff_hot_lowv run, and we stopped it. It writes its waveform only at the end,
so where it slowed down is not known.

Second run, Rm of plain poly
----------------------------

The start-up failures above came with the n-diffusion Rm. Rm is now built of
plain poly, whose model has no junction diodes, and the replica followers
are W = 1, L = 4. ``make crossings`` was run again, whole, on 2026-12-24
(schematic, 5 min 29 s of wall time on two cores, with a sign-off run
sharing the machine). Every row was met at every crossing:

=================  ==============  ===============  ===================  =================
row                limit           worst            where                range over the four
=================  ==============  ===============  ===================  =================
function_swing     at least 90%    99.993%          ff_hot_lowv          99.993 to 99.998%
duty               45 to 55%       50.13%           ss_cold_lowv         49.94 to 50.13%
comparator_skew    at most 10 ns   6.19 ns          ss_cold_lowv         0.65 to 6.19 ns
replica_stability  at least 45     63.3 deg         ff_rc_high           63.3 to 80.9 deg
startup_bias       at most 50 us   17.3 us          ss_cold_lowv         13.7 to 17.3 us
startup_clock      at most 50 us   15.6 us          ss_cold_lowv         11.2 to 15.6 us
startup_runts      0               0                every crossing       0
=================  ==============  ===============  ===================  =================

The verdict is still SIGNOFF FAIL. The lock check fails as before, and the
pending check fails because the pending rows of signoff/dauclockref.toml,
which has the same name, have no row to stand under in this configuration.
Neither is a figure of the circuit.

Third run, comparator followers of W = 2, L = 1
-----------------------------------------------

After the comparator's followers grew to W = 2, L = 1 and C0 to 44 cells,
``make crossings`` was run again, whole, on 2026-12-25 (schematic, 8 min 6 s
of wall time on two cores, with single-bench runs sharing the machine; the
benches took 486 s). Every row was met at every crossing:

=================  ==============  ===============  ===================  =================
row                limit           worst            where                range over the four
=================  ==============  ===============  ===================  =================
function_swing     at least 90%    99.993%          ff_hot_lowv          99.993 to 99.998%
duty               45 to 55%       50.12%           ss_cold_lowv         50.01 to 50.12%
comparator_skew    at most 10 ns   4.80 ns          ss_cold_lowv         0.62 to 4.80 ns
replica_stability  at least 45     63.3 deg         ff_rc_high           63.3 to 80.9 deg
startup_bias       at most 50 us   17.2 us          ss_cold_lowv         13.7 to 17.2 us
startup_clock      at most 50 us   15.7 us          ss_cold_lowv         11.2 to 15.7 us
startup_runts      0               0                every crossing       0
=================  ==============  ===============  ===================  =================

The verdict is SIGNOFF FAIL, from the pending check alone: the pending
rows of signoff/dauclockref.toml, which has the same name, have no row to
stand under in this configuration. The lock check had nothing to compare in
that run's folder.

Fourth run, gated start and solver settings
-------------------------------------------

After the buffer's gate became a chain of three latches that waits for a
whole COUT high phase, the 32 K units of the beta multiplier became one
instance with m = mult = 32, and the transients moved to the default
truncation tolerance with the KLU solver, ``make crossings`` was run again,
whole, on 2026-12-26 at commit 8f2d7e9 (schematic, 2 min 28 s of wall time
on two cores, with no other run on the machine; the benches took 289 s).
Every row was met at every crossing:

=================  ==============  ===============  ===================  =================
row                limit           worst            where                range over the four
=================  ==============  ===============  ===================  =================
function_swing     at least 90%    99.993%          ff_hot_lowv          99.993 to 99.998%
duty               45 to 55%       50.16%           ff_hot_lowv          49.94 to 50.16%
comparator_skew    at most 10 ns   4.80 ns          ss_cold_lowv         0.61 to 4.80 ns
replica_stability  at least 45     63.3 deg         ff_rc_high           63.3 to 80.9 deg
startup_bias       at most 50 us   17.2 us          ss_cold_lowv         13.7 to 17.2 us
startup_clock      at most 50 us   15.7 us          ss_cold_lowv         11.2 to 15.7 us
startup_runts      0               0                every crossing       0
=================  ==============  ===============  ===================  =================

The verdict is SIGNOFF FAIL, from the lock check, which fails as in the
first two runs (pending row crossings_lock), and the pending check, whose
rows of the same name have no row to stand under here.

Fifth run, lighter drawn core and C0 of 42 cells
------------------------------------------------

After the drawn core's drain and source-node strips moved to li, its
top-plate straps moved over the cells' top contacts and C0 went from 44 to
42 cells (split 7, 7 and 7 a half), ``make crossings`` was run again,
whole, on 2026-12-26 at commit 24447c3 (schematic, 207 s of wall time on
two cores, with no other run on the machine). Every row was met at every
crossing:

=================  ==============  ===============  ===================  =================
row                limit           worst            where                range over the four
=================  ==============  ===============  ===================  =================
function_swing     at least 90%    99.993%          ff_hot_lowv          99.993 to 99.998%
duty               45 to 55%       50.12%           ss_cold_lowv         49.93 to 50.12%
comparator_skew    at most 10 ns   4.80 ns          ss_cold_lowv         0.61 to 4.80 ns
replica_stability  at least 45     63.3 deg         ff_rc_high           63.3 to 80.9 deg
startup_bias       at most 50 us   17.2 us          ss_cold_lowv         13.7 to 17.2 us
startup_clock      at most 50 us   15.6 us          ss_cold_lowv         11.1 to 15.6 us
startup_runts      0               0                every crossing       0
=================  ==============  ===============  ===================  =================

The verdict is SIGNOFF FAIL, from the lock check alone (pending row
crossings_lock). These benches run on the core's schematic; the trimmed
frequency at the crossings of devices and passives runs on the extracted
core in signoff/dauclockref_reach.toml, in CI.
