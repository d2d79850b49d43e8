dauclockref cycle jitter estimate
VSUP VDD 0 {vdd}

* MACRO, kicked by a short low pulse on BG
XBIAS VDD 0 VDD NB BG NC dauclockref_bias
XREPLICA VDD 0 VDD NB VBP VBP NC dauclockref_replica
XOSC VDD 0 NB VBP START SA SB DA DB NC dauclockref_osc
XARRAY SA SB VDD 0 VDD 0 0 0 0 0 dauclockref_cmarray
XCOMP VDD 0 NB DA DB COUT dauclockref_comp
VSTART START 0 pwl(0 {vdd} 10n {vdd} 12n 0 30n 0 32n {vdd})

* HALF CIRCUIT AT THE FLIP, B side deciding
XBIASF VDD 0 VDD NBF BGF NCF dauclockref_bias
XREPLICAF VDD 0 VDD NBF VBPF VBPF NCF dauclockref_replica
XOSCF VDD 0 NBF VBPF VDD SAF SBF DAF DBF NCF dauclockref_osc
XARRAYF SAF SBF VDD 0 VDD 0 0 0 0 0 dauclockref_cmarray
XCOMPF VDD 0 NBF DAF DBF COUTF dauclockref_comp
VRAMP SBF 0 dc {vdd/2} ac 1
ICAP SAF 0 dc 200n
CHOLDN NBF 0 1a
CHOLDP VBPF 0 1a

* TAIL CURRENT NOISE, XM2 held off through DA
XBIAST VDD 0 VDD NBT BGT NCT dauclockref_bias
XOSCT VDD 0 NBT VDD VDD SAT SBT 0 DBT NCT dauclockref_osc
RSENSE SBT SBTS 10k noisy=0
VSENSE SBTS 0 dc {vdd/2} ac 1

* COMPARATOR AT ITS TRIP POINT
XBIASC VDD 0 VDD NBC BGC NCC dauclockref_bias
XCOMPC VDD 0 NBC DAC DBC COUTC dauclockref_comp
XBUFC VDD 0 COUTC VDD VDD CLKC ENLC dauclockref_buf
VCM DBC 0 dc {vdd/2}
VDIFF DAC DBC dc 0 ac 1 pwl(0 -0.1 20u 0.1)

.control
* Newton first, so that every analysis starts from the true dc point
optran 1 1 1 100n 10u 0
* sparse solver, KLU spoils .noise
option sparse

* FLIP POINT, loop gain one at i2 = 2I/(w1 w2), w = swing/(n VT)
* SB moves in damped Newton steps on ln(i2), and ICAP carries the current
* of the floating capacitor during the ramp.
repeat 8
  op
  let ia = @m.xoscf.xta.msky130_fd_pr__nfet_01v8[id]
  let ib = @m.xoscf.xtb.msky130_fd_pr__nfet_01v8[id]
  let i1 = @m.xoscf.xm1.msky130_fd_pr__nfet_01v8[id]
  let g1 = @m.xoscf.xm1.msky130_fd_pr__nfet_01v8[gm]
  let i2 = @m.xoscf.xm2.msky130_fd_pr__nfet_01v8[id]
  let g2 = @m.xoscf.xm2.msky130_fd_pr__nfet_01v8[gm]
  let gs2 = g2 + @m.xoscf.xm2.msky130_fd_pr__nfet_01v8[gmbs]
  let swing = v(dbf) - v(daf)
  let i2flip = (ia + ib)*(i1/g1)*(i2/g2)/swing^2
  let step = ln(i2/i2flip)*i2/gs2
  let step = step*0.1/max(0.1, abs(step))
  let vflip = v(sbf) + step
  let icap = ib - i2flip
  let flip_w = sqrt((ia + ib)/i2flip)
  alter vramp dc = $&vflip
  alter icap dc = $&icap
  set vflip = $&vflip
  set i2flip = $&i2flip
  set flip_w = $&flip_w
end
alter vsense dc = $vflip
op
let flip_error = abs(ln(@m.xoscf.xm2.msky130_fd_pr__nfet_01v8[id]/$i2flip))
let itail = @m.xosct.xtb.msky130_fd_pr__nfet_01v8[id]
set flip_error = $&flip_error
set itail = $&itail

* RAMP AND DRAIN SLOPES, ramp slope I/C where SB falls fastest
tran 0.2n 3.2u
set tranplot = $curplot
let dd = v(da) - v(db)
let sb_slope = deriv(v(sb))
let dd_slope = deriv(dd)
meas tran t_cross1 when dd=0 rise=1 td=1.2u
meas tran t_cross2 when dd=0 rise=2 td=1.2u
meas tran ramp_slope min sb_slope from=$&t_cross1 to=$&t_cross2
meas tran cross_level find v(da) when dd=0 rise=2 td=1.2u
let period = t_cross2 - t_cross1
set period = $&period
set ramp_slope = $&ramp_slope
set cross_level = $&cross_level

* COMPARATOR TRIP
* The set half decides, so its output O1 is the one judged. A slow ramp
* stands in for a dc sweep, because the latch behind it has no single dc
* solution while neither half is past its trip.
alter vcm dc = $cross_level
tran 2n 20u
let half = v(vdd)[0]/2
let comp_diff = v(dac) - v(dbc)
meas tran comp_trip find comp_diff when v(xcompc.o1)=$&half fall=1
set comp_trip = $&comp_trip

* COMPARATOR NOISE, band-limited by its own poles
alter vdiff dc = $comp_trip
noise v(xcompc.o1) vdiff dec 50 1k 1g
setplot previous
let comp_gain = onoise_spectrum[0]/inoise_spectrum[0]
let comp_var = mean(onoise_spectrum^2*frequency)*length(frequency)*ln(10)/50/comp_gain^2
set comp_var = $&comp_var

* OSCILLATOR NOISE at the deciding drain, 1 kHz to 5 f_osc
* The pair regenerates over a good part of a half period, so faster noise
* averages out.
let f_high = 5/$period
set f_high = $&f_high
noise v(dbf) vramp dec 1000 1k $f_high
setplot previous
set noiseplot = $curplot
let last = length(frequency) - 1
set last = $&last

* Ramp gain with NBF and VBPF held, so that a replica loop resonance
* excited through NBF cannot notch it and inflate the referred noise.
let f_ac = $f_high*1.01
set f_ac = $&f_ac
alter choldn = 1
alter choldp = 1
ac dec 1000 1k $f_ac
set acplot = $curplot
let ramp_gain = mag(v(dbf))
let ramp_gain = ramp_gain[0,$last]
setplot $noiseplot
let ramp_noise = onoise_spectrum/{$acplot}.ramp_gain
let osc_var = mean(ramp_noise^2*frequency)*length(frequency)*ln(10)/1000
set osc_var = $&osc_var

* TAIL NOISE, integrated on the capacitor over a half period
noise v(sbt,sbts) vsense dec 200 1k 100meg
setplot previous
let half_period = $period/2
let kernel = (sin(pi*frequency*half_period)/(pi*frequency))^2
let tail_current = onoise_spectrum/@rsense[resistance]
let tail_var = mean(tail_current^2*kernel*frequency)*length(frequency)*ln(10)/200/$itail^2
set tail_var = $&tail_var

* ESTIMATE, two decisions per cycle
setplot $tranplot
meas tran cross_slope find dd_slope when dd=$comp_trip rise=2 td=1.2u
if $flip_error < 0.05
  let osc_ns = 1e9*sqrt(2*($osc_var/($ramp_slope)^2 + $tail_var))
  let comp_ns = 1e9*sqrt(2*$comp_var)/cross_slope
  let cycle_ns = sqrt(osc_ns^2 + comp_ns^2)
  let flip_w = $flip_w
  let f_high = $f_high
  print flip_w f_high osc_ns comp_ns cycle_ns
else
  echo jitter: the flip point did not converge, no estimate
end
.endc
.end
