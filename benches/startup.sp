dauclockref start-up bench
.include ../spice/dauclockref.spice
.param code=32

* SUPPLY, 10 us ramp from 0 V, macro alone through 10 Ohm
VSUP VSRC 0 pwl(0 0 10u {vdd})
RSUP VSRC VDD 10
VDRV VDRV 0 pwl(0 0 10u {vdd})

* ENABLE, high with the supply, then low, high, low for 0.5 us, high
VENIN ENIN 0 pwl(0 0 40u 0 40.002u {vdd} 43u {vdd} 43.002u 0 43.5u 0 43.502u {vdd} 45u {vdd} 45.002u 0)
XENDRV ENIN 0 0 VDRV VDRV EN sky130_fd_sc_hd__inv_1

.include codes.spice
.include fixture.spice

.option klu

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(en) v(vdd) @m.xdut.xbias.xn1.msky130_fd_pr__nfet_01v8[id]
tran 2n 75u
wrdata startup.txt v(clk) v(en) v(vdd) @m.xdut.xbias.xn1.msky130_fd_pr__nfet_01v8[id]
.endc
.end
