dauclockref pin capacitance bench
.include ../spice/dauclockref.spice
.include blocks.spice

* SUPPLY AND INPUTS, ideal, each with an ac term switched on in turn
VSUP VDD 0 {vdd}
VEN EN 0 dc {vdd} ac 0
VC5 CODE5 0 dc 0 ac 0
VC4 CODE4 0 dc 0 ac 0
VC3 CODE3 0 dc 0 ac 0
VC2 CODE2 0 dc 0 ac 0
VC1 CODE1 0 dc 0 ac 0
VC0 CODE0 0 dc 0 ac 0

XDUT VDD 0 EN CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CLK dauclockref
CWIRE CLK 0 50f
.csparam vhigh={vdd}

.control
alter ven acmag=1
ac lin 1 1meg 1meg
let en_ff = -imag(ven#branch) / (2 * pi * 1e6) * 1e15
print en_ff
alter ven acmag=0
alter vc0 acmag=1
ac lin 1 1meg 1meg
let code0_ff = -imag(vc0#branch) / (2 * pi * 1e6) * 1e15
print code0_ff
alter vc0 acmag=0
alter vc5 acmag=1
ac lin 1 1meg 1meg
let code5_ff = -imag(vc5#branch) / (2 * pi * 1e6) * 1e15
print code5_ff
alter vc5 acmag=0

* CODE pins high: the switches are on and their gates see the channel
alter vc0 dc=$&vhigh
alter vc5 dc=$&vhigh
alter vc0 acmag=1
ac lin 1 1meg 1meg
let code0_on_ff = -imag(vc0#branch) / (2 * pi * 1e6) * 1e15
print code0_on_ff
alter vc0 acmag=0
alter vc5 acmag=1
ac lin 1 1meg 1meg
let code5_on_ff = -imag(vc5#branch) / (2 * pi * 1e6) * 1e15
print code5_on_ff
.endc
.end
