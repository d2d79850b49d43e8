Design failures
===============

Each entry is a failure met while building the first cut, with its cause and
the fix that was made. Figures are from schematic simulations of the bench
and corner named, run while the block was being built.

Trim array lost its range after an enable
-----------------------------------------

The first array put each unit as two MIMs in series with an NMOS switch
between their bottom plates. At tt, f(0)/f(63) came out at 1.30 against 1.70
for ideal capacitors. The middle plates had no DC path, so the enable pulled
them up with the sources to about 1 V, where the NMOS switches had only
0.8 V of gate drive and about 0.75 V of threshold. A PMOS middle switch fared
no better: at a DC start its plates sat at VDD, the first source swing pushed
them above VDD, and the off units turned on, so f no longer moved with the
code.

Fix: each bit now has a transmission gate on both plates, between SA and its
plate and between SB and its plate, with the unit MIMs floating between the
two plates. No plate floats while its bit is on, and an off plate is coupled
to the sources only through the switch's own capacitance.

Narrow bit-0 switches made the carries uneven
---------------------------------------------

With 0.42 um per unit of switch width, the step from code 15 to 16 at ss_cold
was 3.3% and from 31 to 32 2.3%, against a mean step of 1.1%. The narrow
devices of the low bits had a higher threshold than the wide ones of the high
bits, and at ss_cold the sources sit near 0.8 V, where both halves of a
transmission gate are close to threshold.

Fix: 0.84 um of width per unit in every bit. The 15 to 16 carry at ss_cold is
now 1.56%, still over the 1.5% step limit, and stays on the pending list.

EN latch went metastable on a CLK edge
--------------------------------------

The first buffer held EN in a transmission-gate latch that was transparent
while CLK was low. At ff_hot, code 63, ENL fell to 0.95 V on a CLK rising edge
and stayed there for several microseconds, which stopped the bias. The latch
closes on the same edge that ENL gates, and its weak output inverter lost to
the coupling from the NAND3 and the clock edge.

Fix: ENL = EN + ENL.CLK, an OAI gate with an inverter. EN high forces ENL high
whatever CLK does, so nothing races while the macro runs, and EN low takes
effect only once CLK is low. The ENL inverter is 2/1 um.

Trapezoidal ringing on CLK
--------------------------

With ngspice's default trapezoidal integration, CLK and the latch nodes rang
by about 20 mV from one time step to the next at ff_hot. All simulations now
use Gear integration (method=gear in the configuration's options).

Bias good came before the bias current
--------------------------------------

The start-up node ST was held at VSS while EN was low. On enable, BG =
NOR(ST, ENB) went high at once, about 2 us before any bias current flowed,
and released the start switch early.

Fix: ST is held at VDD while EN is low (XPST), and the kick device is gated by
EN (XKEN), so BG stays low until the mirror sink has pulled ST down.

Supply current of 17 uA while disabled
--------------------------------------

The start switch held SA at VSS while EN was low. M1, with its gate on the
diode-loaded DB, then conducted from the diode load of DA through the start
switch, so the disabled macro drew 17.4 uA at tt (enable bench).

Fix: the start switch is a PMOS that holds SA at VDD, which turns M1 off. The
comparator inputs are swapped at the top level, so that the held state gives
CLK low and the first edge after the start is a rising edge that ends a long
low phase. The disabled current is now 3.5 nA at tt.

A faster replica amplifier rippled VBP
--------------------------------------

Raising the replica OTA tail to about 0.27 uA, to slew VBP faster after an
enable, left 85 mV of ripple at the oscillation frequency on VBP. The drains
couple into VBP through the load gates, the faster loop answered, and f fell
by 6%. The tail is back at about 0.05 uA. VBP then needs about 8 us to settle
after an enable, which the start-up budget covers.

Kit model bin refused at ss
---------------------------

The start-up pull-up was first four PMOS of W = 0.42 um, L = 20 um. At ss the
kit's bin for that size has a negative Pclm, and ngspice stops. The pull-up is
now W = 0.6 um.

Every operating point was a transient one
-----------------------------------------

With `optran 0 0 0 100n 10u 0` ngspice skips the Newton iteration, gmin and
source stepping, and goes straight to a 10 us transient for every operating
point. Each took about 5 s, and the floating nodes of the array ended in
whatever state the pseudo-transient left them. ngspice's optran.c shows that
a step size of 0 switches the transient operating point off, so the
configuration uses `optran 1 1 1 0 10u 0`: ordinary iteration with gmin and
source stepping, and a failed operating point stops the run.

Clock bench judged an unsettled start
-------------------------------------

In the first whole sign-off run the clock bench failed at ss_cold. Its window
opened at 14 us and the transient ended at 25 us, but the bias there settles
only after about 19 us (startup_bias), so the tail current still moved by
more than 0.5% across the window and the bench refused the result.

Fix: the clock bench runs to 35 us and opens its window at 24 us.

Frequency depended on the time step
-----------------------------------

At code 32, tt, the measured frequency was 1.8301 MHz with a 0.5 ns step
limit, 1.8303 MHz at 1 ns, 1.8311 MHz at 2 ns, 1.851 MHz at 10 ns and
2.076 MHz at 50 ns. Tighter reltol or trtol did not help. Every bench that
measures frequency therefore limits the step to 2 ns (0.05% high). The restart
bench, which only compares periods to 5%, uses 10 ns.

Second design pass
------------------

The notes below come from the second pass on the first cut (weak-inversion
pair, cascoded sinks, unit-cell array). Its first clean-clone run missed
duty_cycle_mismatch, a row that the first cut meets, so it did not land
then. It landed with the third pass, together with the comparator of two
equal halves and the changes in the notes after these.

Duty in mismatch fell to 43.5%
------------------------------

In that pass the 20 mismatch samples at tt, 27 C gave duty from 43.45 to
50.33% (trim bench, schematic), against 47.2% worst for the first cut. The
pass had cut the comparator followers to W = 1, L = 0.5 to lighten the
drains, and their offset moves the crossing on the drain edges. The trimmed
error in the same samples stayed within -0.50 to +0.47%. Fix: the
comparator of two equal halves setting and resetting a latch (below). With
it, and the followers still at W = 1, L = 0.5, 16 samples at tt, 27 C gave
duty from 49.3 to 51.4% in single runs at code 32 (schematic), so the
offset that had moved the duty was in the first-cut comparator's unequal
paths rather than in the followers.

A cell per switch made the macro six times slower
-------------------------------------------------

The first unit-cell array gave every unit capacitor its own four switch
transistors, C0 included, which is 516 switches. A 22 us clock-bench transient
at tt then took 81 s against about 13 s before, so a whole sign-off run would
have taken about an hour. Tying C0 straight to SA and SB (49 s) was still too
slow, and its frequency came out 13% lower than with the switched C0, so C0
no longer tracked the bits.

Fix, in that pass: every cell keeps one switch finger of its own, but the fingers of a bit
(and of C0) are one multi-finger device, and the cells of a bit share their
two plates. `wnflag=1` in the simulator options bins a finger by its own
width, so a 32-finger switch draws exactly 32 times a one-finger switch (one nfet
operating point at Vgs = 0.6 V gave the same current to five places). The 22 us run
takes 21 s.

I_B moved with the supply through the bias mirror
-------------------------------------------------

With the tails and replica sinks cascoded, the trimmed frequency still moved
by -1.9% from 1.62 to 1.98 V at tt, 27 C. An operating point showed I_B rising
2.8% over the same range, which w = I_B R_sw/(n VT) turns into -0.85 times as
much frequency. The K units' drains sit at VDD minus the PMOS diode's
1.2 V, so their Vds followed the supply while the unit diode's did not.

Fix, in that pass: an NMOS cascode (XKC, gate NC) holds the K units' common drain near
0.3 V. I_B then moved 1.3%. A second cascode on the output PMOS, with its
gate on PB, cut that to 0.05% but left the output PMOS at 0.15 V of Vds. That version, with a wider
PMOS mirror, rose 8% from 27 to -40 C at tt against 4.6% without the second
cascode (single clock-bench runs), so it was taken out again.

Large replica devices made its loop ring, then start slowly
-----------------------------------------------------------

With the replica followers, amplifier pair, mirror and sinks at 100 um2 each
(W = L = 10), the followers see a pole near 250 kHz, and the broken-loop run
gave 15 degrees of phase margin at ff_hot with the 10 um MIM on VBA. A 30 um
MIM (about 1.8 pF) brought it to 63 degrees, but the amplifier's 50 nA tail
then slewed VBA for about 20 us after each enable. The clock ran fast while
VBP settled, and the startup bench counted 76 pulses at ff_hot shorter than
80% of the median. Sinks at 0.4 I_B shortened the slew to a few us but cut
the phase margin to 34 degrees at ff_hot, and still left 8 to 16 short pulses.

Fix, in that pass: the amplifier, followers and compensation went back to their
first-cut sizes, with the cascoded sinks kept. Phase margin is 70, 74 and 78
degrees at ff_hot, tt and ss_cold, and the startup bench counts no short
pulse at any corner (`signoff sim`, stability and startup benches,
schematic). The larger replica devices that the mismatch budget wants need a
faster follower stage first, and stay open.

Comparator latch waited for the other half
------------------------------------------

The first comparator of two equal halves set and reset a NAND latch on the
rising output of each half, which comes through its PMOS mirror. On the
comparator bench at tt (schematic) COUT rose 24.7 ns and fell 16.0 ns after
the drain crossing, a difference of 9.0 ns. A NAND latch follows one input
alone on one edge only. On the other edge its output also waits for the
other half to release, and a half released (its output falling through the
input device, 20.7 ns to the inverter threshold) more slowly than it set
(16.6 ns through the mirror).

Fix: each half sets on its falling output, through an inverter with a low
threshold (NMOS 1/0.5 um, PMOS 0.42/1 um), into a NOR latch. A half now
releases well before the other one sets, and the difference on the same
bench is 0.5 ns at tt, 2.0 ns at ss_cold and 0.2 ns at ff_hot.

Jitter bench stalled on the comparator latch
--------------------------------------------

The jitter bench found the comparator's trip point with a dc sweep of the
input difference. With the latch in the comparator, every point near the
trip, where neither half has tripped and the latch has two solutions, went
through gmin stepping, and the tt run had not finished after several
minutes.

Fix: the trip point is taken on a 20 us ramp of the input difference, where
the set half's output O1 crosses half the supply, and the noise is read at
O1 rather than at COUT.

Clock gate opened before the clock fell
---------------------------------------

With the new clock gate, the startup bench at ss_cold (schematic) counted one
runt, a 2 ns CLK pulse at the first start. Before the oscillator runs, both
comparator halves sit at balance and COUT is high. When COUT first fell, the
gate latch opened on C1B, one inverter ahead of C1, so GL rose while C1 was
still high.

Fix: the latch is clocked by C1N, an inverter taken from C1, so it opens only
after C1 has fallen. The same bench then counted no runts.

Comparator halves both set at balance
-------------------------------------

On the slow supply ramp at ss_cold (schematic), CLK fell, rose again for
2 ns and fell, at a supply of 1.31 V. With a 1:1 mirror each half sits at
its inverter's threshold when the drains are equal, and at low supply the
balanced level falls below it, so both halves set the latch at once near a
crossing and a small ripple on the drains could set it again after it had
been reset. A second run with other saved vectors did not show the glitch,
so it was marginal rather than gone.

Fix: each half's mirror output is 1.5 times its diode (W = 3 against 2 um,
L = 2 um), so both halves are released while the drains are within about
10 mV of each other. The half that is set always releases before the other
one sets, and the latch holds its state through a slow or noisy crossing.
The comparator delay grew from 34 to 51 ns at tt on the comparator bench,
equally on both edges.

Trim bench refused a start from the operating point
---------------------------------------------------

With the new comparator the trim bench stopped at its first search point at
ss, 27 C and 1.8 V: the tail current moved by 0.53% across the measuring
window, against a limit of 0.5%. It settles after the start with a time
constant of about 1.5 us whatever the comparator, but the lighter drains
start it about 2.5 times further from its final value (244.3 against
241.8 nA two periods in, final 240.0 nA).

Fix: the benches that start at the operating point now settle for 4.5 us
before the first measured period instead of 3 us.

Disabled comparator drew current through a floating node
--------------------------------------------------------

With the two-half comparator, the enable bench at tt (schematic) read
0.81 uA of supply current 6 us after EN fell, against 3.5 nA before. With NB
at 0 V the halves' outputs float, and O2 crept up through the middle of its
inverter's input range, so the inverter conducted from rail to rail.

Fix: the NMOS of each output inverter returns through a device gated by NB,
so the inverter cannot conduct while the bias is off. The same bench then
read 30 nA in the high-phase case and 3.4 nA in the low-phase case. While
running, the same devices limit the inverters' crossbar current.

Disabled comparator still leaks at ff_hot
-----------------------------------------

The enable bench at ff_hot (schematic) reads 1.09 uA of supply current 6 us
after EN falls in a high phase, against 0.32 uA with the first-cut
comparator and buffer. With NB at 0 V and O1 at VDD, the set inverter's
output S has no driver left, and at 85 C the leakage of the NB-gated device
holds it at about 0.5 V, so the NOR latch conducts from rail to rail. An off
PMOS (W = 0.42, L = 0.15 um) from S to VDD, meant to hold S high by its
leakage, was tried and removed: it pulled S up too slowly and the bench read
27 uA in the low-phase case, and it added 0.3 uA to the running current at
ff_hot. This is still open. It needs a driven level on S and R while the
bias is off, which the comparator's pins do not give today.

Tail segments came out 7 um wide
--------------------------------

The first LVS of the drawn core (layout, `signoff extract
signoff/dauclockref_core.toml`) read XTA and XTB at W = 14 um against 15 um
in the schematic. The layout script split each tail into two segments with
an integer division in Tcl, so 15/2 gave 7.

Fix: segment widths are divided as real numbers, and each tail is now four
segments of 3.75 um in ABBA order.

Second layout run drew over the first
-------------------------------------

After that fix, LVS found the gate nets NB, NC, DA and DB shorted to VSS. A
stray 3 um tail segment sat across the lower row's tap strip. Magic had
loaded the previous run's dauclockref_core.mag from build/layout and added
the new devices to it. The kit's device generator also put several new
instances away from the box corner they were drawn at.

Fix: `make layout` empties build/layout before it starts Magic. Every
generated instance is moved to its corner after it is drawn, and the script
stops if one lands anywhere else.

Via enclosures failed the kit's KLayout deck
--------------------------------------------

The first DRC run (`signoff run signoff/dauclockref_core.toml --only drawn`)
failed 10 rules, mostly via.5a, m2.5 and via2.5 (several hundred cuts each).
Via contacts drawn at Magic's minimum size leave 0.055 um of metal on each
side of a via1 cut and 0.04 um around a via2 cut, while the KLayout deck
wants 0.085 um on two adjacent edges. Contact cuts also crowded at the guard
ring corners (licon.2), and on the L = 0.15 um devices the drain jumper came
within 0.1 um of the source via (met2.2).

Fix: via1 contacts are 0.32 um and via2 contacts 0.37 um square, the ring's
contacts stop 0.9 um short of each corner, and on a narrow pitch the drain
jumper steps 0.12 um to the right. Both decks then reported no errors.

Dummy ring had active cells in its top and bottom rows
------------------------------------------------------

The printed matrix plan of the first DRC-clean layout showed the unit cells
shifted up by one row, so the top ring row held C0 and bit cells and the
bottom active row was empty. The row order was counted from 0 instead of
from the first row inside the ring.

Fix: the active rows start at row 1.

Source nodes carry more than 49 fF
----------------------------------

The extracted core must keep the parasitic capacitance on SA and on SB under
about 49 fF each. The first layout that matched (layout, `signoff extract
signoff/dauclockref_core.toml`, summed over every capacitor on the node in
build/extracted/dauclockref_core.spice) had 121 fF on SA and 138 fF on SB.
The source nodes ran on metal3 tracks along the full switch rows to spines
on the far right, beside the A0 and B0 tracks and beside each other.

Joining each switch row's drains with one strap to a metal2 link at the left
edge, and keeping the plate tracks 3 um below it, gave 62 and 64 fF. A
minimum-width metal2 strap gave 59.8 and 61.4 fF. Drawing the switch fingers
with their strips on li alone (the generator's viasrc 0 and viadrn 0), with
metal1 only where a strip is tapped, gave 55.9 and 57.5 fF, which is where
the first cut stands. A metal4 strap (66 fF) and moving the SB link 1 um
further out (58.4 fF on SB) measured worse.

Most of it is the switches themselves: each source node touches 234 drain
fingers of 0.42 um (117 in the NMOS row, 117 in the PMOS row). Scratch Magic
extractions of one 16-finger switch drawn by the kit's generator (outside
the project, not a signoff check) gave 0.1 fF per finger on the drain with
the generator's full metal1 strips and no wiring, 0.09 fF more per finger
once the drains were strapped, and 0.02 fF per finger less with li strips.
The rest is the strap's own capacitance to the substrate, the multivibrator's
links and tracks (about 80 um) and their neighbours.

This is still open. The limit needs fewer, wider switch fingers on the
source nodes, or an array whose switches do not all hang on SA and SB.

CLK lost whole pulses in the gate latch
---------------------------------------

In single runs at code 32 with mismatch samples (schematic), about one
sample in sixteen at -40 C, and some at 27 C, gave a frequency 5 to 16% low
and a duty of 40 or 56%. CLK had skipped one pulse in a few while COUT ran
on. The gate latch's node GL, held only by gate capacitance of about 5 fF,
fell to 0 V in the same 1 ns step in which C1 rose, and its clocked keeper
then held it low for a period. GL stores about 9 fC, under the simulator's
default charge tolerance of 10 fC, so the time step was never cut at the
edge. The same run with a 0.25 ns largest step, or with chgtol = 1e-15,
kept every pulse. Reordering the keeper's devices made it worse, and a
gate capacitor of about 9 fF on GL only made it rarer.

Fix: the gate latch is now static gates only, a set NAND and a reset NAND
taken with C1N into a NAND latch that BG low clears, so no node of it floats
at a clock edge. The sign-off options also set chgtol = 1e-15, which cost
about 20% of run time on the clock bench. The 16 samples then gave no lost
pulse at either temperature.

Shortest-channel pair drifted and spread more
---------------------------------------------

With the n-diffusion Rm not yet in, the W = 6, L = 0.15 pair gave a mean
rise of 5.0% from 27 to -40 C at code 32 and a sigma of 2.6% over 16
mismatch samples (single runs, tt, 1.8 V, schematic). W = 12, L = 0.3 at the
same W/L gave 3.1% and 1.7%, and W = 18, L = 0.45 gave 2.6% and 1.5%, but
each step up in gate area adds drain capacitance and so intercept.

Fix: W = 12, L = 0.3. Its larger drains raised the intercept beyond C0 to
about 35 units at tt and 46 at ff_hot, so C0 came down from 54 to 44 cells to
keep the span at ff_hot.

C0 of 42 cells had no model bin
-------------------------------

With C0 at 42 cells, the first clean-clone run stopped every bench that
holds the array with "could not find a valid modelname" for the C0 switches
(W = 17.64, nf = 42). Sign-off runs ngspice in its HSPICE mode with a scale
of 1e-6, and there W/nf for 40 and 42 fingers comes out just under 0.42 um,
the lowest width of the low-Vt bins. Runs outside sign-off, without that
mode, had passed. 44 and 54 fingers, and every power of two, are binned.

Fix: C0 of 44 cells, noted beside the count in the generator.

Low-Vt diode clamps changed the swing at ff_hot
-----------------------------------------------

At ss_cold the period grows faster than the code, because the drain that
goes low undershoots by about 0.47 V after each flip and recovers over
150 ns, and the kit's diode clamp does not conduct at that drop when cold.
Low-Vt clamps left ss_cold unchanged and lowered f(63) at ff_hot from 1.98
to 1.44 MHz (single runs, schematic), because they conduct at the normal
swing when hot. They were taken out again. The step at code 0 at ss_cold
stays the largest step of the range.

Replica amplifier ran out of headroom at 1.62 V and 85 C
--------------------------------------------------------

The clean-clone run of the third pass (schematic) gave a trimmed error of
-5.68% at ff_hot, 85 C, 1.62 V against -2.08% at 1.98 V, and -3.88% against
-2.34% at tt. At 1.62 V and 85 C the loads need VBP near 0.45 V, while the
amplifier pair's common source TA sat at 0.40 V behind W = 4, L = 1
followers, so the pair device on VBA had 50 mV of Vds. Its gain fell, and
the replica's load node RD settled 14 mV below the R_sw node, against 5 mV
at 1.98 V, which made the swing about 7% too small.

Fix: followers of W = 1, L = 4, which shift both inputs about 0.1 V lower.
The same single runs then gave 0.13% between 1.62 and 1.98 V at ff, 85 C,
code 63, and 0.5% at tt, 85 C. Phase margin is 74 to 75 degrees at the
three corners (stability bench).

Extracted core ran at half the frequency
----------------------------------------

The first run of the clock bench on the extracted core (tt, code 32,
`signoff sim signoff/dauclockref.toml clock --corner tt`) gave 0.828 MHz,
where the schematics of the same commit give 1.755 MHz. The drain swing fell
from 394 to 169 mV and the estimated drain fall time rose from 57 to 216 ns.
The extraction puts 130.7 fF of wiring capacitance on DA and 122.0 fF on DB,
55.6 fF of it between the two, where the schematic has none. DA and DB move
in opposite directions, so the capacitance between them counts twice. Their
gate and drain tracks run side by side on metal3 along the pair and load
rows to neighbouring metal4 spines at the right edge of the 160 um wide cell,
which is the likely source, although it has not been broken down.

Two scratch runs of the same deck with capacitors taken out of the extracted
netlist (outside the project, not signoff checks) split the loss. Without the
DA to DB capacitor the clock ran at 1.152 MHz, and with only that capacitor
left on the drains at 0.970 MHz, so both the coupling and the load to the
other nets must come down.

Fix: the drains no longer reach the spines. Each has a metal4 link of its
own over the multivibrator rows, between the pair's drain jumpers and the
clamps and loads above, with its port label on the link. Each load now sits
beside its own clamp, and in every row the DA and DB tracks are split by the
row's other tracks, with DA after the source tracks and DB last. On the
commit before the change the extraction gave 122.4 fF on DA and 114.2 fF on
DB, 51.7 fF of it between the two. After it, DA carries 16.9 fF, DB 17.5 fF
and the coupling 2.4 fF, while SA and SB stay at 54.1 and 55.5 fF. DRC in
both decks and LVS pass (`signoff run signoff/dauclockref_core.toml --only
drawn -j 2`).

The clock bench on the new extraction (tt, code 32, `signoff sim
signoff/dauclockref_core.toml clock --corner tt`) gave 1.616 MHz with a drain
swing of 223 mV. The rest of the gap to the schematic has not been broken
down, and SA and SB are still above their 49 fF.

Sweep slots too short for the extracted core
--------------------------------------------

The sweep bench sizes each code's slot as six of the slowest periods, taken
as 1.1 us (code 63 at ss and 27 C on the schematics). On the extracted core
at tt (`signoff sim signoff/dauclockref.toml sweep --corner tt --samples 0`,
1574 s) the period is already 1.37 us at code 46, and at code 47 the slot
held only one whole period after the two skipped ones, so the bench stopped
with an error and gave no figures. The codes it did measure ran from
1.072 MHz at code 0 to 0.731 MHz at code 46, and rose by up to 5.8% at every
carry out of bits 0 and 1 (3 to 4, 7 to 8, and so on), although each code
was measured over only two periods.

The benches' slowest period is now 1.3 us, for code 63 at ss_cold on the
schematic (1.07 us). The models configuration simulates the schematic core
until the drawn core's drains are cut down, so the sweep's carries on the
extracted core have not been run again.

Startup bench did not finish
----------------------------

The startup bench at tt ran into signoff's 30 minute limit on the extracted
core, on the schematics, and on the schematics of the commit before the core
was extracted, so it is not caused by the extraction. The same deck cut
short at 15 us (a scratch run outside the project) finished in 12 s, and at
42 us it had not finished after 600 s, so the simulation stalls between the
end of the supply ramp and the first EN toggle at 40 us. The machine was
loaded with other runs at the time.

Cause and fix: the same stall as in the next note, from the n-diffusion Rm.
With Rm of plain poly the startup bench ran in about a minute at each
corner (`signoff sim ... startup`, schematic core): bias 13.9, 17.3 and
12.3 us and first edge 12.1, 15.6 and 10.5 us at tt, ss_cold and ff_hot,
with no runts.

Start-up bench stopped while the bias shut down
-----------------------------------------------

In the first crossings run (``make crossings``, schematic) the start-up bench
gave no figure at ss_cold_lowv, ss_rc_low and ff_rc_high. ngspice stopped
with "Timestep too small" between 40.30 and 40.40 us, on ``xdut.xbias.rm1``
or ``xdut.xbias.nr``. Up to then the waveforms were normal: the clock ran
with a steady tail current, EN fell at 40 us, CLK went low at the end of its
high phase, and the tail current fell below 1 nA. The stop came within
0.1 us after that. ff_hot_lowv ran through (bias 14.68 us, first edge
12.10 us, no runts).

Both nodes sit at the top of Rm, which is now built of n-diffusion units
whose kit model puts a diode to VSS at each end of every unit. Every run
warns that the diodes' IKR is too small. The likely cause is that ngspice
cannot converge on those diodes as Rm falls to VSS with almost no current. A
start-up run at tt with the sign-off configuration, made afterwards, had not
finished after 20 min and was stopped. The startup bench at ss_cold stopped
the same way in the sign-off configuration, and neither rshunt = 1e12 nor
gmin = 1e-11 in the options got past it.

Fix: Rm is built of plain poly (res_generic_po), whose model is a bare
resistor, at some cost in drift (see the Trimmed drift note). The second
crossings run then met every row at every crossing.

Static gate latch still lost pulses at a 1 ns step
--------------------------------------------------

The clean-clone run of the static gate latch (schematic) gave a duty of 43.0%
at tt, -40 C, 1.98 V, where the frequency was right. CLK had lost one pulse
and given two pulses of 1 ns. BG and ENL stayed high, and GL fell to 0 V in
the same 0.8 ns step in which COUT rose from 0 to 1.9 V, so the whole chain
from COUT to the latch was solved in one step and Newton landed on the
latch's other state. chgtol = 1e-15 alone did not stop it, because the
default truncation tolerance (trtol = 7) still accepted the step.

Fix: trtol = 1 in the sign-off options. The same trim run then gave 50.08%
and the same frequency. It costs about 1.7 times the run time of the trim
bench (3 min 42 s against 2 min 11 s for one point), so the sweep and
slow-ramp benches, one long transient each, are allowed an hour.

C0 of 44 cells left f(63) on the range_low limit
------------------------------------------------

With C0 at 44 cells, the pair at W = 12, L = 0.3, plain-poly Rm and the
longer replica followers, scratch transients at tt, 27 C gave f(63) of
1.5003 MHz against the specification's 1.5 MHz, and the clean-clone run of
the commit before (trim at 27 C, ff_hot) had already trimmed to code 63 of
63. After the longer followers went in, the ss_cold curve was also close to linear (f(63) 1.20 against 0.94 MHz before), so the
span no longer needed so small a C0.

Fix: C0 of 46 cells. The clean-clone run of e6ef123 gave f(63) of
1.480 MHz at tt, trim codes 25, 6 and 56, and a span of 26.77% at ff_hot.

Cold duty in mismatch missed in one sample
------------------------------------------

The first clean-clone run of the project row duty_cycle_mismatch_cold
(e6ef123, schematic) gave 43.72% in sample 11 of 20 at ss_cold, -40 C,
1.62 V, with the other samples between 45.5 and 53.9%. The same sample
gives 47.6% at tt, -40 C, 1.8 V, so its offset is large at every corner and
grows where the comparator's edges are slowest. The comparator's followers
are still W = 1, L = 0.5. This is not analysed further yet, and the row is
on the pending list.

Fix: the followers are W = 2, L = 1, four times the gate area, for half
the offset (Pelgrom); their larger gates load the drains and slowed the
extracted core's clock at code 32 by about 1.65%. On the extracted core, C0 of 44 cells,
the same 20 seeds at ss_cold, -40 C, 1.62 V (signoff sim, trim bench,
20 samples) gave duty cycles from 48.09 to 53.02%, all within the limit.

The extracted core simulated three times slower
-----------------------------------------------

Magic writes every finger of a device as a device of its own, and the trim
array has one switch finger a unit cell, so the extraction of the drawn
core holds 480 MOSFETs where its schematic holds 52. The clock bench at tt
(35 us) took about 200 s on it against 61 s on the schematic, which would
have put the trim and sweep benches of a whole run far beyond the CI time.

Fix: `make extract` takes signoff's extraction and writes each group of
parallel fingers (same gate, bulk, model, w and l, same two nodes either
way round) as one instance with m, its junction areas shared out so that
m times each is Magic's sum (tools/merge_fingers.tcl). The models
configuration simulates that netlist. On the same layout the clock bench at
tt gave 1.59546 MHz and 50.1658% duty in 74 s, against 1.59546 MHz and
50.1657% unmerged.

Merged fingers with m alone carried a single finger's mismatch
--------------------------------------------------------------

The first merged netlist wrote each group of fingers with m alone. The
kit's mismatch scales with 1/sqrt(l w mult), and m does not reach it, so a
merged instance took the mismatch of one finger. Twenty mismatch samples of
the trim bench at ss_cold, -40 C, 1.62 V (the layout before the array was
replanned) gave duty cycles from 40.3 to 70.3%, against 45.5 to 53.9% on
the schematic. Nominal runs were not affected.

Fix: every merged instance also carries mult equal to its count. The clock
bench at tt gives the same 1.5955 MHz with it.

Plate wiring outweighed the low bits of the drawn array
-------------------------------------------------------

The first drawn array brought every plate net to its switches through a
metal3 bus under the matrix, a metal4 spine on the right and tracks under
the switch rows, all of about the same length whatever the bit. In the
extraction bit 0's plates carried 28.8 and 25.1 fF to ground-like nets and
10.1 fF to each other, where the unit cell is about 8.3 fF. The sweep on
that extraction (signoff sim, sweep bench, tt, merged netlist) gave 15
reversals, a step of 4.2% from code 0 to 1 and a rise of 6.2% from code 31
to 32.

Fix: no plate buses or spines. Each column holds the cells of one half of
a bit and has its own band of switches beside it, upright halves below the
matrix and turned-over halves above it, and each strap stops at the last
cell of its column. Bit 0 now carries 3.3 fF of wiring in all, and bits 4
and 5 are within 0.5 fF of their share of C0's wiring per cell. The sweep
on the new extraction has no reversal and a largest step of 1.18, 1.18 and
1.21% at tt, ss_cold and ff_hot (code 0 to 1). Bits 1 and 2 still carry
2.9 and 2.1 fF more than their share, from about 1.6 fF of each column's
band straps and landings that does not scale with its cells.

The extracted core ran 15% slow from its drains
-----------------------------------------------

With the drawn core the clock at tt and code 32 was 1.595 MHz against
1.881 MHz on the schematic, and the sweep's intercept beyond C0 grew from
36.5 to 63 units, which cut the span to 21 to 23%. Two schematic clock runs
at tt showed where it comes from: 60 fF from each source node to ground
moved the frequency by +0.6%, but 20 fF from each drain to ground moved it
by -17% (1.561 MHz, drain swing 318 mV against 379 mV, t_sw 67 against
55 ns). The drains sit behind loads of about 760 kOhm, so their wiring,
17 fF each in the extraction, sets most of the fixed delay.

Fix: the drain tracks of both halves run in one channel between the load
row and the pair, each as short as the loads and the pair allow, and the
source tracks keep clear of them. In the extraction DA and DB now carry
7.96 and 7.98 fF (against 16.9 and 17.5 fF), SA and SB 63.4 and 65.0 fF,
and the clock at tt and code 32 ran at 1.816 MHz (C0 of 46 cells). The
sweep on that extraction (signoff sim, tt) gave an intercept beyond C0 of
60.5 units against 63, and a span of 23.23%.

Extracted core did not trim at ss
---------------------------------

With the extracted core in the trim bench, C0 of 46 cells and the
comparator's followers at W = 2, L = 1, the trim at ss_cold, 27 C, 1.8 V
(signoff sim, trim bench, no samples) ended at code 0 with 1.9595 MHz, an
error of -1.87% against ±1%: the drawn core's wiring adds about 24 units of
fixed capacitance to the schematic's intercept at tt (60.5 against 36.5), and at ss the code-0 end
fell below 2 MHz.

Fix: C0 of 44 cells. The same runs gave code 0 and +0.29% at ss_cold and
code 46 and -0.24% at ff_hot. The ss part now trims at the end of the
range, so a slow part with a few tenths of a percent of mismatch against it
has no code left; the code range on the drawn core is the subject of the
next note.

Code edges kicked VBP in the drawn core
---------------------------------------

The sweep on the extracted core at ss_cold (signoff sim, sweep bench, with
the core's extraction listed in place of its schematic, C0 of 44 cells)
gave 7 reversals and a largest step of 2.36%, all at bit 0: the first
period after each code step came out about 8% short, and the rest took
about six periods to settle, where the sweep allows two. The extraction put
3.43 fF between VBP and CB0, bit 0's inverted gate line, against 0.1 to
0.25 fF for the other bits: the lower band's last gate track, CB0, ran
1.2 um above the load row's VBP track, and the bias spines lay among the
code spines. Each edge on CB0 kicked the loads' gate, and the replica loop,
slowest at ss and -40 C, pulled it back over microseconds. The trim
search's figure for code 0 at ss_cold, 27 C, was 0.23% below that of the
final run at the same code.

Fix: the load row starts 3 um below the band, and the spines of VBP, NB and
NC lie nearest the rows, with VDD and VSS between them and the code lines.
VBP to CB0 is now 1.23 fF (1.10 fF of it stays with the band track removed,
so its path is elsewhere and was not found). The same sweep gives no
reversal and a largest step of 1.51% (code 1 to 2, a stepped read; Design
review, E7); the first period after a step of bit 0 is still about 8%
short, and the rest settle within 1% in three periods. The search's figure
for code 0 at ss_cold is now 0.07% from the final run's. The sweep rows are
judged on the core's schematic, where the step at ss_cold is 1.34%.

Extracted code range
--------------------

The drawn core's wiring adds to the fixed capacitance beyond C0: the
intercept is 60.6, 71.6 and 57.6 units at tt, ss_cold and ff_hot on the
extracted core against 37.4, 30.6 and 41.6 on its schematic (signoff sim,
sweep bench, C0 of 44 cells, the extracted figures with the core's
extraction listed in place of its schematic). With a the intercept in
units, the span is close to 63 / (2 (C0 + a) + 63) and the code-0 step to
1 / (C0 + a). On the extracted core the sweep gives:

=========  ========  =========  ============  ============
corner     span      largest    f(0) MHz      f(63) MHz
                     step
=========  ========  =========  ============  ============
tt         23.62%    1.21%      2.406         1.486
ss_cold    21.93%    1.51%      2.064         1.322
ff_hot     24.14%    1.24%      2.825         1.726
=========  ========  =========  ============  ============

The steps are the sweep's stepped reads, which can hold the settling after
a code step (Design review, E7); no separate transients were run here.

A span of 25% at ss_cold on the extracted core needs C0 + a of at most
about 94.5 units, so C0 of about 23 cells. That puts f(63) at tt near
1.70 MHz on the extracted core (range_low is 1.5 MHz) and the code-0 step
at ss_cold near 1.9% on the schematic: one C0 cannot serve both while the
wiring adds 20 to 40 units. The specification asks for the code range on
transistors, not on the extracted core, so the sweep rows stay on the
core's schematic (the sweep bench lists the osc and cmarray blocks and
includes their wrapper), and the extracted figures above are kept on the
pending list. The way out is a lighter core: most of the intercept is the
drains' load (the note on the extracted core running slow from its
drains), and the source nodes carry 63 to 65 fF against an aim of 49 fF.

A straight period law missed the drawn core by 1.5%
---------------------------------------------------

The first model took the half period as a straight line in the array's
units, through the macro's codes 0 and 63, with each bit's weight from the
array's own capacitance. Against the transistor sweep of the extracted
core at tt it erred by up to +1.47% (code 23) and +1.42% at the best code,
so the search on it ended two codes from the sweep's best (a run of the
model bench outside signoff, on the netlists of the clean-clone run). Each
added unit lengthens the half period by less than the one before it: the
step per unit is 2.56 ns at code 0, 2.23 ns near code 20 and 2.0 ns at
code 63. The drawn core's bits 0 to 2 are also a little heavier than the
schematic's, from their band straps (the plate wiring note), which shows
as smaller steps at every carry into bit 2.

Fix: the law gains a bend, a term in the square of the units, and is
fitted through codes 0, 31 and 63, with code 47 as the check. On the same
sweep that leaves 0.36% at worst and 0.16% at the best code. The bit
weights still come from the array alone, so that the model stays a
prediction of every code but its three fit codes.

Stepped benches stopped on a halt line that ran into the next one
-----------------------------------------------------------------

The stepped benches halt ngspice at a breakpoint some forty times a run.
In one model run the breakpoint's own line and ngspice's "doAnalyses:
pause requested", which comes on stderr, arrived as one line, and the
session took it for an error. The same could have voided a trim run.

Fix: the halt pattern (bench::halt) also matches the two lines run
together, and still lets nothing else on such a line through.

Two samples of one table had the same time
------------------------------------------

After many halts and resumes ngspice took steps of 0.1 fs near a
breakpoint, which wrdata wrote with the same nine digits of time, and the
table reader refused the table. The stepped sessions now write 14 digits.

The first edge from the operating point came late at code 32
------------------------------------------------------------

The stepped trim bench looked for the first CLK edge within two and a half
estimated periods of the start, which was enough at code 0 of the model
bench but not at code 32, where the oscillator at tt gave its first edge
after more than 1.5 us. The first code of a transient from the operating
point now waits up to 10 us for it (bench::firstEdge).

The model leaked memory in Icarus
---------------------------------

Each half period of the first model waited in a fork that a disable cut
short, and Icarus kept about 2.8 kB of each, some 10 MB a simulated
millisecond. The logic bench had to be split into four simulations. Each
phase now ends on a numbered tick, a delayed assignment that needs no
fork, and the logic bench runs in 9 MB.

The trim measurement read too few periods after the search
----------------------------------------------------------

To save a start from the operating point, the trim bench at 27 C and 1.8 V
went on in the search's own transient at the code found. In the
clean-clone run of d3234a2, 9 of the 20 mismatch samples at tt stopped
with no value: the code found was the code the search had read last, two
periods agreed at once, and the measurement wanted the last three of at
least four edges. Fix: the measurement there runs five periods at least,
so that the three measured ones come two periods after any last step
(289ce68; the same samples gave -0.43 to +0.43%).

A code step shortened one CLK pulse at ss_cold
----------------------------------------------

The codestep bench (records configuration, extracted core, signoff sim on
289ce68) stepped CODE from 32 back to 31 while CLK ran at ss_cold, and
the next low pulse was 231 ns against a settled half period of 314 ns,
with a first period 13% short. At tt and ff_hot the same step gives no
pulse under 80% of the half period. The step turns bit 5 off and bits 0
to 4 on at once; which edge moves the charge on the source nodes has not
been run apart. Not fixed: on the pending list as code_step_pulse.

The oscillator's first half period can open CLK short on a slow ramp
--------------------------------------------------------------------

With the KLU solver in the sign-off options (clean-clone run of 80635c7,
pinned to six cores, extracted core), the slow-ramp row gave one runt at
ss_cold: the
first CLK high pulse, at 816.90 us and a supply of 1.32 V, was 226 ns
against a median of 313 ns (72%, the row counts under 80%), and the next
ones were whole (338 ns). With the default solver the same circuit had
given 322 ns there (clean-clone run of 289ce68). In a 1 ms ramp the moment
at which the oscillator starts is as good as random, and the two solvers,
which agree to 0.001% in a settled period, put it apart by 156 ns.

A rerun of that transient with the gate's nodes saved (ss_cold, KLU, one
run by hand) shows the cause: BG, ENL and the gate's latch GL were all
high from 815.5 us at the latest, while COUT stayed low; COUT first rose
at 816.90 us and fell 226 ns later. So the gate did what the design review
asked of it (finding D7: CLK starts only at the start of a whole high
phase of COUT), but the oscillator started after the gate had opened, and
its own first half period is short. Fix: the gate opens only after a
whole COUT high phase has passed with the bias good, and the slow-ramp row
runs three ramp times at every corner (note "Gate waits for a whole COUT
high phase").

Sequencer latches flipped when the comparator switched
------------------------------------------------------

The first version of the three-stage gate (next note) used NAND latches
like the gate latch before it, each with its set cut by its own output. A
30 us transient of the trim bench's deck at tt, -40 C, 1.98 V and code 19
(3 ns step limit, default truncation tolerance) lost three CLK pulses.
Each time ARM, PRIME and GL fell to 0 V in the same 0.9 ns step in which
COUT rose from 0.6 uV to 1.9 V, while their set and reset inputs did not
change. The comparator's own latch regenerates within that one step, and
the solver then lands on the other state of every latch that no input
holds at that moment, whatever the strength of its feedback. The same
transient with trtol = 1 lost no pulse, and without KLU it still lost
pulses. With 200 fF added on each latch node it lost none.

Fix: each latch keeps its state on one node (ARMB, PRIMEB, GLB) that only
a weak keeper drives while set and reset are off (PMOS 0.42/4 um and NMOS
0.42/16 um, at most 5 and 7 uA at ff, -40 C, 1.98 V), with about 90 fF of
MOS capacitance on it. One solver step of 5 ns then moves a held node by
0.4 V at most, so no step can flip it. Set and reset are strong devices
driven only by C1, C1N, OK, ARM, PRIME and BG, and are never on together.
The same transient then ran 100 us (202 periods) without a lost pulse, at
2.0665 MHz and a duty of 50.38%, and a netlist copy of the circuit ran
60 us at step limits of 5 and 10 ns without one.

Gate waits for a whole COUT high phase
--------------------------------------

This is the fix for the short first half period on a slow ramp (note
before the last). The gate is now a chain of three latches. ARM is set
while COUT is low with BG and ENL high (OK), PRIME while COUT is high with
ARM, and GL while COUT is low with PRIME, so the first CLK pulse is the
COUT high phase after a whole one seen with OK, wherever the oscillator
starts. OK low clears ARM at once and ARM low clears PRIME. GL is reset
only while COUT is low, so EN low never cuts a pulse, or at once by BG
low. On the 1 ms ramp at ss_cold the oscillator's first high phase (816.92
to 817.24 us, 324 ns) primed the gate, and the first CLK pulse was the
next one, 344.7 ns long.

The slow-ramp bench now halts 26 us after the first CLK edge and runs at a
5 ns step limit, which keeps pulse widths within 0.7% of a 3 ns run (tt,
1 ms), where 10 ns scattered them by up to 2.2%. Its row runs three ramp
times at every corner (`signoff sim`, extracted core):

======== ========= ================ ============= ======== =====
corner   ramp (ms) first edge (us)  first high    shortest runts
======== ========= ================ ============= ======== =====
tt       0.9       587.68           469.3 ns      89.6%    0
tt       1.0       653.85           466.4 ns      90.2%    0
tt       1.1       719.93           459.6 ns      90.3%    0
ss_cold  0.9       736.61           339.5 ns      96.6%    0
ss_cold  1.0       817.57           344.7 ns      96.6%    0
ss_cold  1.1       898.11           342.4 ns      96.9%    0
ff_hot   0.9       476.14           681.9 ns      85.8%    0
ff_hot   1.0       527.19           688.9 ns      85.8%    0
ff_hot   1.1       578.08           689.6 ns      86.9%    0
======== ========= ================ ============= ======== =====

In every run the shortest pulse comes within the last four of its kind,
not at the start. The clock speeds up while the supply rises, most at
ff_hot, where it starts at about 1.05 V (high pulses from 689 to 489 ns
within the window at 1 ms), so the window holds 22 to 24 pulses of a kind
there against 40 at ss_cold.

Stepped reads never settled at the default truncation tolerance
---------------------------------------------------------------

With trtol = 1 dropped from the sign-off options (default tolerance, KLU),
the trim bench at tt, 27 C stopped with "code 18 did not settle within 16
periods": successive periods scattered by about ±0.1%, against the 0.02%
at which a code counts as settled. Scratch runs of the clock bench's deck
at tt, code 32 (35 us, last 30 periods) traced it. With no halt, the
periods agree to 0.005% rms at a 2 ns step limit with or without KLU, and
at 4 ns, but scatter by 0.1% rms at 3 ns and by 0.22% at 5 ns. With a halt
and resume every 250 ns or every 2 us (`stop when time > T`, as the
stepped benches halt to alter the code and read edges) they scatter by
0.06 to 0.08% at 2 ns, 0.12% with trtol = 3, 0.008% with trtol = 2 and
0.005% with trtol = 1. One or two halts alone left no scatter.

Fix: every transient keeps the 2 ns step limit. The decks of the stepped
benches (trim, sweep, model, code step) carry `.option klu trtol=1` of
their own, and the plain decks (clock, start-up, restart, slow ramp,
enable) run at the default tolerance. A trim run at tt took 25.5 s with
trtol = 1 and 23.9 s with trtol = 2, and both found code 19 at -0.02%.

Fast devices with high passives could not trim
----------------------------------------------

The trim bench at the crossings of devices and passives
(signoff/dauclockref_reach.toml, extracted core) found no code for ff
devices with res and cap high at 27 C and 1.8 V on 48a162a: code 0, the
fastest, gave 1.97034 MHz (-1.48%) against the 1.98 MHz that a code must
reach. tt with high passives trimmed to code 0 at -0.21% and ss with low
passives to code 53. With high passives the fastest code sat near 2 MHz at
every device corner, and the sign-off corners never showed it, since
ss_cold, the one corner with high passives, still reached +0.18%.

Scratch runs of the clock deck at code 0, ff with high passives (the
extraction of 48a162a with groups of its wiring capacitors deleted, outside
signoff), split the drawn core's share. With every wiring capacitor gone
the core ran at 2.329 MHz against 1.972 MHz. Deleting those on DA and DB
gave +9.9%, those on SA and SB +3.8%. On the extraction after the strip
change below (a scratch layout, not committed), the wiring between the top
and bottom plates of the C0 groups alone gave +1.0%, and the 1.80 fF
between the two drains alone +3.6%, since the drains swing in opposite
directions.

Fix: the multivibrator's strips on DA, DB, SA and SB are drawn on li alone,
with metal1 only where a strip is tapped, and each column's top-plate strap
runs over the cells' top contacts instead of over the bottom plates'
metal3, turning to its landing before the dummy row. In `make extract` of
48a162a against 0596818, DA fell from 7.96 to 6.32 fF, the coupling between
the drains from 1.96 to 1.80 fF, and the plate-to-plate wiring of an 8-cell
group from 6.67 to 5.03 fF. These two changes sped up code 0 and code 63
alike, by about 2.3% at ff with high passives and 2.6% at ss with low
passives, so the extracted span stayed at 23.6% at tt (scratch clock-deck
and sweep runs on that layout with C0 of 44 cells, not committed). C0 then
came down from 44 to 42 cells, which raises code 0 more than code 63. The
greedy split of its 21 cells a half into columns of 8, 8 and 5 gave a
switch of five fingers, which has no model bin in sign-off's netlists
("could not find a valid modelname", as for 40 and 42 fingers before), so
both generators now split a half evenly over its columns (7, 7 and 7), by
one procedure that both source (tools/array_split.tcl).

In scratch clock-deck runs on the extraction of 0596818, code 0 with high
passives runs at 2.0656, 2.0909 and 2.0985 MHz at ff, tt and ss (1.9715,
1.9968 and 2.0048 MHz before), and code 63 with low passives at 1.8699 and
1.9655 MHz at ff and ss (1.8022 and 1.8957 MHz before). In the clean-clone
CI run of c63fc3a (extracted core) the trim reach configuration trims ff
with high passives to code 2 (+0.59%), tt with high passives to code 4 and
ss with low passives to code 60. On the core's schematic, in the same run,
f(63) at tt is 1.4950 MHz, 0.33% inside range_low (1.474 MHz in the run of
de1af2f), and the largest step at tt 1.37% at code 0 (1.35% before).

Tried and dropped, by the drains' extracted capacitance in scratch layouts
that were not committed: 2 um between the pair's devices in place of 1 um
(DA to DB 1.83 fF, DA 6.75 fF), 3 um of clearance between the drain tracks
(1.75 and 6.57 fF), 3 um between the two clamps (1.77 and 6.43 fF), and the
pair's drain taps 1 um lower (1.85 and 6.45 fF). Most of what is left on DA
and DB lies at the top of the pair row, where the drain straps, gate
contacts and jumpers of the two nets meet, and in the devices themselves.
