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

Second design pass, not landed
------------------------------

The notes below come from a second pass on the first cut (weak-inversion
pair, cascoded sinks, unit-cell array). Its clean-clone run missed a row that
the first cut meets, so the landed design is still the first cut, and the
fixes named below are not in it. The pass is kept on the branch
corners-attempt.

Duty in mismatch fell to 43.5%
------------------------------

In that pass the 20 mismatch samples at tt, 27 C gave duty from 43.45 to
50.33% (trim bench, schematic), against 47.2% worst for the first cut. The
pass had cut the comparator followers to W = 1, L = 0.5 to lighten the
drains, and their offset moves the crossing on the drain edges. The trimmed
error in the same samples stayed within -0.50 to +0.47%. Fix, to come: the
comparator with equal halves setting and resetting a latch, with followers
sized for offset as well as load.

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
------------------------------------------------------------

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
finished after 20 min and was stopped, so the sign-off corners may be
affected as well. This is still open, and no circuit change was made for it.
