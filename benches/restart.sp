dauclockref restart bench
.include ../spice/dauclockref.spice
.param code=32

* A 10 ns step limit keeps the 1.1 ms run short. The figures compare
* periods to within 5%, well above the 1% that this step costs.

* SUPPLY, up at 0 us, down to 0.4 V at 30 us for 1 ms, back with a 10 us ramp
VSUP VSRC 0 pwl(0 0 10u {vdd} 30u {vdd} 31u 0.4 1031u 0.4 1041u {vdd})
RSUP VSRC VDD 10
VDRV VDRV 0 pwl(0 0 10u {vdd} 30u {vdd} 31u 0.4 1031u 0.4 1041u {vdd})

* ENABLE, high throughout
VENIN ENIN 0 0
XENDRV ENIN 0 0 VDRV VDRV EN sky130_fd_sc_hd__inv_1

.include codes.spice
.include fixture.spice

.option klu

.control
set wr_singlescale
set wr_vecnames
save v(clk)
* Steps up to 100 ns: the 1 ms dip holds nothing that moves, and the
* oscillating parts are held by the truncation error (ss_cold: the same
* period to 0.06% as with 10 ns, in half the time).
tran 10n 1100u 0 100n
wrdata restart.txt v(clk)
.endc
.end
