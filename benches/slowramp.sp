dauclockref slow supply ramp bench
.include ../spice/dauclockref.spice
.param code=32

* The 1 ms ramp is long beside any start-up time, so the bias comes good
* at a random phase of the comparator. A 10 ns step limit keeps the run
* short, and the runt count compares widths to within 20%.

* SUPPLY, 1 ms ramp from 0 V, macro alone through 10 Ohm
VSUP VSRC 0 pwl(0 0 1m {vdd})
RSUP VSRC VDD 10
VDRV VDRV 0 pwl(0 0 1m {vdd})

* ENABLE, high with the supply
VENIN ENIN 0 0
XENDRV ENIN 0 0 VDRV VDRV EN sky130_fd_sc_hd__inv_1

.include codes.spice
.include fixture.spice

.option klu

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd)
tran 10n 1020u
wrdata slowramp.txt v(clk) v(vdd)
.endc
.end
