# dauclockref

dauclockref is a trimmed 2 MHz always-on clock reference for a SKY130
microcontroller, built as one hard macro from the kit's 1.8 V devices. A
source-coupled multivibrator with symmetrical loads sets the period. A
subthreshold PTAT beta multiplier sets its tail current, and a replica loop
holds the load's drop at the bias current times a res_high_po reference, so
the swing is a resistor ratio times n·VT and the frequency follows 1/(Rm·C).
A 6-bit MIM array trims the timing capacitance once, at 27 C and 1.8 V. A
comparator and a buffer turn the drain swing into a rail-to-rail CLK.

This is the first cut: every block is a transistor schematic, and the whole
macro runs at every corner. Several rows are not met yet (see Status).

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
| dauclockref_bias | xschem/dauclockref_bias.sch | beta multiplier, K = 32 as separate units, Rm of 10 res_high_po units, sensing start-up with a MIM hold capacitor, EN shutdown, bias-good flag |
| dauclockref_replica | xschem/dauclockref_replica.sch | replica load at I_B, R_sw of 17 Rm units, followers and OTA driving VBP |
| dauclockref_osc | xschem/dauclockref_osc.sch | cross-coupled pair, symmetrical loads, tails of I_B/2, start switch on SA with its dummy on SB |
| dauclockref_cmarray | xschem/dauclockref_cmarray.sch | C0 as antiparallel plates, six bits of 8 fF floating units switched by a transmission gate on each plate |
| dauclockref_comp | xschem/dauclockref_comp.sch | NMOS followers, NMOS pair, push-pull output |
| dauclockref_buf | xschem/dauclockref_buf.sch | squaring inverters, CLK gate, EN hold (ENL = EN + ENL·CLK) |
| dauclockref_core | spice/dauclockref_core.spice | osc and cmarray |
| dauclockref | spice/dauclockref.spice | the macro: VDD VSS EN CODE[5:0] CLK |

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| EN | in | high runs the macro; low stops it once CLK is low, and holds CLK low |
| CODE[5:0] | in | trim code, more code is more capacitance and a lower frequency |
| CLK | out | rail-to-rail clock, held low until the bias is good |

## Results

RESULTS_TABLE

## Commands

Two commands do everything on a fresh machine, from the project's root:

    make run     # the whole macro at tt, code 32: prints its frequency and output swing
    make test    # the tests of the project's own measurement code

`make run` netlists the schematics into build/ and runs the clock bench
through `signoff`, the sign-off command that this project needs
(`signoff help`). `make signoff` runs the whole sign-off. Its last line is
the verdict, and only SIGNOFF PASS is signed off. `bash .ci/run` is what CI
runs: netlists, the tests, the whole sign-off, and the pending list.

The tools come with the machine: ngspice, xschem, netgen, signoff and the
sky130A kit under $PDK_ROOT. `.ci/run` installs tcl and make from Debian's
packages where they are missing.

## Status

Rows not met and parts not built yet are listed, with their best figures and
reasons, in `signoff/pending`, which CI prints. The review of the plan and
the cases found since are in `doc/design_review.rst`, and the design failures
met so far in `doc/failures.rst`.
