dauclockref comparator bench
VSUP VDD 0 {vdd}
VCMP VDDC 0 {vdd}

* BIAS, NB from the macro's own bias block
XBIAS VDD 0 VDD NB BG NC dauclockref_bias

* DRAINS
* Each drain is a PWL source behind 150 kOhm, the diode load's output
* resistance at I_B/2. The drains swap every 250 ns with 20 ns ramps, DA
* rising first, and after two swaps both levels drop 150 mV, so the
* comparator is seen at two common-mode levels.
.param high={vdd-0.02} low={vdd-0.25} shift=0.15
VDA DAS 0 pwl(0 {low} 0.49u {low} 0.51u {high} 0.74u {high} 0.76u {low}
+ 1.0u {low-shift} 1.24u {low-shift} 1.26u {high-shift} 1.49u {high-shift} 1.51u {low-shift}) ac 1
VDB DBS 0 pwl(0 {high} 0.49u {high} 0.51u {low} 0.74u {low} 0.76u {high}
+ 1.0u {high-shift} 1.24u {high-shift} 1.26u {low-shift} 1.49u {low-shift} 1.51u {high-shift})
RDA DAS DA 150k
RDB DBS DB 150k

* COMPARATOR on its own supply, into a kit inverter
XDUT VDDC 0 NB DA DB COUT dauclockref_comp
XLOAD COUT 0 0 VDD VDD CLKIN sky130_fd_sc_hd__inv_1

.control
* Newton first, so that the bias block starts from its true dc point
optran 1 1 1 100n 10u 0
save v(vdd) v(da) v(db) v(cout) i(vcmp) i(vda)
ac lin 1 1meg 1meg
let load_ff = 1e15*abs(imag(i(vda))/(2*pi*frequency*mag(v(da))))
print load_ff

tran 0.1n 1.75u
let half = v(vdd)[0]/2
let diff = v(da) - v(db)
meas tran cross1 when diff=0 rise=1
meas tran cross2 when diff=0 fall=1
meas tran cross3 when diff=0 rise=2
meas tran cross4 when diff=0 fall=2
meas tran out1 when v(cout)=$&half rise=1 td=0.3u
meas tran out2 when v(cout)=$&half fall=1 td=0.3u
meas tran out3 when v(cout)=$&half rise=2 td=0.3u
meas tran out4 when v(cout)=$&half fall=2 td=0.3u
meas tran supply avg i(vcmp) from=0.495u to=0.995u

* DELAYS, skew as the larger of the two levels
let rise1 = out1 - cross1
let rise2 = out3 - cross3
let fall1 = out2 - cross2
let fall2 = out4 - cross4
let rise_ns = 1e9*(rise1 + rise2 + abs(rise1 - rise2))/2
let fall_ns = 1e9*(fall1 + fall2 + abs(fall1 - fall2))/2
let skew1 = abs(rise1 - fall1)
let skew2 = abs(rise2 - fall2)
let skew_ns = 1e9*(skew1 + skew2 + abs(skew1 - skew2))/2
let current_ua = -1e6*supply
print rise_ns fall_ns skew_ns current_ua
.endc
.end
