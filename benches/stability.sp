dauclockref replica loop stability
VSUP VDD 0 {vdd}

* BIAS AND REPLICA
XBIAS VDD 0 VDD NB BG NC dauclockref_bias
XREPLICA VDD 0 VDD NB VBA VBP NC dauclockref_replica

* LOOP BREAK at the amplifier output
LBREAK VBA VBP 1e12
CBREAK VBP STIM 1
VSTIM STIM 0 dc 0 ac 1

* OSCILLATOR LOAD GATES, held at the start state
XOSC VDD 0 NB VBP 0 SA SB DA DB NC dauclockref_osc

.control
* A transient operating point cannot settle the 1e12 H break, so Newton
* iteration goes first.
optran 1 1 1 100n 10u 0
op
let vbp_v = v(vbp)
print vbp_v

ac dec 50 1 1G
let loop = -v(vba)/v(vbp)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dc_gain_db find loop_db at=1
meas ac dc_phase_deg find loop_deg at=1
meas ac unity_gain_hz when loop_db=0 fall=1
meas ac unity_deg find loop_deg at=unity_gain_hz

* negative feedback only: T must be positive real at dc
if abs(dc_phase_deg) < 20
  let phase_margin_deg = 180 + unity_deg
  print phase_margin_deg
else
  echo stability: loop gain is not positive at dc, no phase margin
end
.endc
.end
