Trimmed drift
=============

The period is set by the timing capacitance, the tail current I and the load
swing. The replica holds the swing at I_B times R_sw, and the tails carry
I_B, so to first order f follows 1/(R_sw C) and Rm drops out. What is left of
Rm comes in through the normalised swing w = ln(32) R_sw/Rm, which sets how
far the source ramps before the pair flips. This note gives the measured
sensitivities, the choice of resistor types that follows from them, and the
budget of what remains.

All figures here are from single transient runs of the whole macro on the
schematic, at code 32, in the clock bench's fixture, with the wire-load
estimates and C0 of 54 cells that the core had before it was drawn. Rows of
the specification are judged by ``signoff run`` and are given in the README.

Pair inversion level
--------------------

The pair is W = 12, L = 0.3 um (W/L = 40). Read at the on-state current 2I,
its gm/I_D is:

============================  ==========  ==========  ==============
corner, temperature           I_D (nA)    gm/I_D /V   gm/I_D times VT
============================  ==========  ==========  ==============
tt, 27 C, 1.8 V               471         26.7        0.69
tt, -40 C, 1.8 V              402         33.0        0.66
tt, 85 C, 1.8 V               556         22.7        0.70
ss, -40 C, 1.62 V, rc high    366         32.8        0.66
ff, 85 C, 1.98 V, rc low      580         22.9        0.71
============================  ==========  ==========  ==============

The weak-inversion limit is 1/n, about 0.7 to 0.75 here, so the pair sits at
the edge of weak inversion at every corner. The first cut's W = 4, L = 1 pair
drifted 11% in ramp per unit from 27 to -40 C. The shortest-channel
version (W = 6, L = 0.15) had a lighter gate but drifted 2% more from 27 to
-40 C than W = 12, L = 0.3, and its drift spread twice as far over mismatch
samples (below).

Sensitivities
-------------

Each resistor was lengthened by 2% (all of its units) at tt, 1.8 V, with
both resistors still of high-resistance poly:

==========  ===============  ==============
temp (C)    d ln f/d ln Rm   d ln f/d ln R_sw
==========  ===============  ==============
-40         +0.27            -0.99
27          +0.28            -1.01
85          +0.31            -1.06
==========  ===============  ==============

f rises with Rm because a larger Rm lowers w, and a smaller w flips the pair
after a shorter ramp. With both resistors of one type the resistor term is
(0.28 - 1.01) tc1, which with res_high_po (tc1 0.51e-3 /K) gives +2.1% at
-40 C and -2.4% at 85 C.

Rm type
-------

Every kit resistor that can be used here has a positive tc1, and R_sw must
keep the lowest one (res_high_po) because it enters with a sensitivity of
-1. Rm enters with +0.28, so its tc1 should be as high as possible, about
2e-3 /K to cancel R_sw alone. No kit resistor reaches that, so the mix is
R_sw of high-resistance poly and Rm of the highest-tc1 type that the
simulator can carry:

- n-diffusion (tc1 1.42e-3 /K, 120 ohm/sq): ten units of W = 1, L = 184.4 um
  gave the flattest curve, but the model's junction diodes at each end of
  every unit stopped ngspice ("timestep too small" on the first Rm node)
  whenever the bias shut down, at ss_cold and at two crossings, and the
  startup bench did not finish at tt. It was taken out (see Design
  failures).
- plain poly, res_generic_po (tc1 0.89e-3 /K, 48 ohm/sq, no junction): ten
  units of W = 0.4, L = 155.3 um, each 21.8 kOhm like one R_sw unit at
  27 C. This is the Rm now built.

=====================  ============  ============  =====================
Rm                     f at -40 C    f at 85 C     run
=====================  ============  ============  =====================
res_high_po            +2.58%        -3.12%        code 27, C0 of 44
res_generic_po         +1.98%        -2.54%        code 27, C0 of 44
res_high_po            +2.98%        -3.42%        code 32, C0 of 54
res_generic_nd         +0.98%        -2.01%        code 32, C0 of 54
=====================  ============  ============  =====================

(single runs against 27 C, tt, 1.8 V, no mismatch, schematic). The trim
points that the trim bench finds at ss_cold (res high) and ff_hot (res low)
are in the README.

Budget
------

Over -40 to 85 C at 1.8 V, from the runs above and the mismatch runs below:

====================================  =============  ===========
part                                  -40 C          85 C
====================================  =============  ===========
resistors (poly Rm, high-po R_sw)     +1.3%          -1.9%
intercept and devices                 +0.7%          -0.7%
supply, 1.62 to 1.98 V, end to end   0.01 to 0.32%  0.04 to 0.55%
mismatch, sigma of 16 samples         1.3%           not run
mismatch, sigma of 20 samples         1.00%          0.40%
====================================  =============  ===========

The supply line and the 20-sample line are from the clean-clone run of
534211e on the extracted core (trim bench, all three corners for the
supply, tt for the samples). In that run the nominal trimmed drift at tt
is +3.37% at -40 C and -3.72% at 85 C (1.62 V), against the +1.98/-2.54%
of the schematic above; the difference, which comes with the drawn core's
wiring, is not split into its parts yet.

The first two lines split the measured +1.98/-2.54% (plain-poly Rm, code
27) by the sensitivities above. The curvature left is the difference
between the two ends, about 0.6% over the range, and the device part is
nearly linear. The mismatch spread comes mostly from the
loads and the pair: at 1.8 V and tt, 16 samples of the kit's mismatch
models (seeds 1 to 16 of these runs, not the sign-off run's draws) gave a sigma of the
frequency ratio f(-40 C)/f(27 C) of 2.6% with the W = 6, L = 0.15 pair,
1.7% with W = 12, L = 0.3, and 1.3% with W = 12, L = 0.3 and the
n-diffusion Rm (mean +0.9%, worst -2.0 and +2.8%). The sign-off run's 20
samples with the plain-poly Rm are in the README. Loads of four times the
area (W = 1, L = 6) did not narrow it (1.35%) and cost 12% of frequency.
Replica followers and amplifier pair of 100 um2 were tried once, in runs
still disturbed by the gate latch's lost pulses (see Design failures), and
showed no clear gain, so they stay at their first-cut sizes, whose loop is
stable (replica_stability).
