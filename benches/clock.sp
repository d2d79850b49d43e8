dauclockref clock bench
.include ../spice/dauclockref.spice
.include blocks.spice
.param code=32 ten=0.2u enlow=1
.include supply.spice
.include enable.spice
.include codes.spice
.include fixture.spice

.option klu

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) v(xdut.da) v(xdut.db) v(xdut.xreplica.rd) v(xdut.xbias.nr) @m.xdut.xbias.xn1.msky130_fd_pr__nfet_01v8[id]
tran 2n 35u
wrdata clock.txt v(clk) v(vdd) v(xdut.da) v(xdut.db) v(xdut.xreplica.rd) v(xdut.xbias.nr) @m.xdut.xbias.xn1.msky130_fd_pr__nfet_01v8[id]
.endc
.end
