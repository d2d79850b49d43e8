dauclockref datasheet
=====================

dauclockref is a 2.000 MHz always-on clock reference for SKY130
microcontrollers, one hard macro of the kit's 1.8 V devices. A
source-coupled multivibrator with symmetrical loads sets the period from
a MIM timing capacitance and a tail current that follows VT/Rm, and a
replica loop holds the load swing at a resistor ratio times n VT. A 6-bit
binary MIM array trims the frequency once, at 27 C and 1.8 V, and the
code is fused. It draws about 5 uA.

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
CODE[5:0]   in         trim code, binary; more code is more capacitance    74 fF (CODE[0])
                       and a lower frequency                               to 147 fF
                                                                           (CODE[5])
CLK         out        rail-to-rail clock, held low until the bias is      drives one
                       good, whole high phases only                        clkbuf_4 input
                                                                           and 50 fF
==========  =========  ==================================================  ===============

Input capacitances are from the pincap record at tt, 1.8 V, 27 C, the
macro enabled with every code pin low, at 1 MHz (records configuration,
extracted core). The code pins drive the array's switch gates and their
wiring directly, so the driver of CODE must be sized for them.

Operating conditions
--------------------

=====================  ===============  =========================================
condition              range            note
=====================  ===============  =========================================
supply VDD             1.62 to 1.98 V   fed through 10 Ohm in every testbench
temperature            -40 to 85 C
CLK load               one sky130_fd_sc_hd__clkbuf_4 input and 50 fF of wire
EN and CODE drive      sky130_fd_sc_hd inverters
trim point             27 C, 1.8 V      the code found there is fused
=====================  ===============  =========================================

Electrical characteristics
--------------------------

@@TABLE@@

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
   9 from 1,024 (the part is outside the trim range) or if a count falls
   under 512 (the clock stopped).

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
                         cycles with no CLK edge
============  =========  ===========================================================

@@CODESTEP@@

Area
----

@@AREA@@

Curves
------

The plots are generated by tools/plots.tcl (``make plots``) from the
sign-off run named in each caption, and the layout picture from the drawn
core's GDS.

.. image:: plots/freq_code.png

Untrimmed frequency against code at each corner.

.. image:: plots/trim_temp.png

Trimmed frequency against temperature at both supply ends.

.. image:: plots/startup.png

Start-up at tt: supply ramp, bias current and CLK, then EN low, high, low
for 0.5 us and high again.

.. image:: plots/duty_temp.png

Duty cycle against temperature.

.. image:: plots/core_layout.png

The drawn core (multivibrator and trim array).

Limitations
-----------

@@LIMITS@@
