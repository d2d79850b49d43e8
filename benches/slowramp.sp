dauclockref slow supply ramp bench
.include ../spice/dauclockref.spice
.param code=32

* The ramp (the row's ramp parameter, about 1 ms) is long beside any
* start-up time, so the bias comes good at a random phase of the
* comparator, and each ramp time meets another phase. A 5 ns step limit
* keeps pulse widths within 0.7% of a 3 ns run (tt, 1 ms) at 60% of its
* run time. At 10 ns they scattered by up to 2.2%.

* SUPPLY, ramp from 0 V, macro alone through 10 Ohm
VSUP VSRC 0 pwl(0 0 {ramp} {vdd})
RSUP VSRC VDD 10
VDRV VDRV 0 pwl(0 0 {ramp} {vdd})
BHALF HALF 0 V=v(vdd)/2

* ENABLE, high with the supply
VENIN ENIN 0 0
XENDRV ENIN 0 0 VDRV VDRV EN sky130_fd_sc_hd__inv_1

.include codes.spice
.include fixture.spice

.csparam ramp={ramp}
.option klu

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) v(half)

* The transient halts at the first CLK edge above half the supply and
* runs on for 20 periods of code 63 at ss_cold. Below 0.6 V of supply CLK
* drifts undriven, so edges there do not count. A CLK that never starts
* runs to 100 us past the ramp.
let limit = ramp + 100u
stop when v(clk) > v(half) when v(vdd) > 0.6
tran 5n $&limit
let first = time[length(time) - 1]
if first < limit
  let finish = first + 26u
  delete all
  stop when time > $&finish
  resume
end
wrdata slowramp.txt v(clk) v(vdd)
.endc
.end
