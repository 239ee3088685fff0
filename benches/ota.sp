ota characterization

* Each loop is broken at the inverting input. A source returns the output's DC level, taken
* through a 1 s lowpass, plus the AC test signal.
vsupply vdd 0 {vdd}

* follower loop with vout and the test bus as load
ibiasloop vdd biasloop 0.1u
vcmloop cmloop 0 {vdd/2}
vshift inloop cmloop dc 0
xloop inloop gateloop outloop biasloop vdd 0 ota
vsense returnloop gateloop 0
rlevelloop outloop levelloop 100g
clevelloop levelloop 0 1
ebreakloop returnloop injectloop levelloop 0 1
vinjectloop injectloop 0 dc 0 ac 1
cvoutloop outloop 0 2p
xbusloop outloop padloop 0 sky130_fd_pr__res_high_po w=0.35 l=200
cpadloop padloop 0 10p

* follower loop with 0.5 pF alone
ibiaslight vdd biaslight 0.1u
vcmlight inlight 0 {vdd/2}
xlight inlight returnlight outlight biaslight vdd 0 ota
rlevellight outlight levellight 100g
clevellight levellight 0 1
ebreaklight returnlight injectlight levellight 0 1
vinjectlight injectlight 0 dc 0 ac 1
clight outlight 0 0.5p

* loop with a feedback factor near one half, as ota b has in bandpass
ibiashalf vdd biashalf 0.1u
vcmhalf inhalf 0 {vdd/2}
xhalf inhalf feedbackhalf outhalf biashalf vdd 0 ota
rlevelhalf outhalf levelhalf 100g
clevelhalf levelhalf 0 1
ebreakhalf returnhalf injecthalf levelhalf 0 1
vinjecthalf injecthalf 0 dc 0 ac 1
cfeedback returnhalf feedbackhalf 220f
cground feedbackhalf inhalf 230f
rfeedback returnhalf feedbackhalf 10g
cvouthalf outhalf 0 2p
xbushalf outhalf padhalf 0 sky130_fd_pr__res_high_po w=0.35 l=200
cpadhalf padhalf 0 10p

* output swing, a level shift holds the output at vcm plus vtarget
ibiasswing vdd biasswing 0.1u
vcmswing inswing 0 {vdd/2}
xswing inswing feedbackswing outswing biasswing vdd 0 ota
vtarget outswing feedbackswing dc 0
cswing outswing 0 2p

* follower for the step, the input capacitance and the supply current
vsupplystep vddstep 0 {vdd}
ibiasstep vddstep biasstep 0.1u
vstep source 0 dc {vdd/2} ac 1 pwl(0 {vdd/2} 5u {vdd/2} 5.02u {vdd/2+0.2} 25u {vdd/2+0.2} 25.02u {vdd/2})
rsource source instep 10k
xstep instep outstep outstep biasstep vddstep 0 ota
cvoutstep outstep 0 2p
xbusstep outstep padstep 0 sky130_fd_pr__res_high_po w=0.35 l=200
cpadstep padstep 0 10p

.options reltol=1e-5
.control
set num_threads=1
let failed = 0

* loop gain at vcm
ac dec 50 0.01 1g
let loop = -v(outloop)/v(returnloop)
let magnitude = db(loop)
let phase = 180/pi*cph(loop)
let light = -v(outlight)/v(returnlight)
let magnitudelight = db(light)
let phaselight = 180/pi*cph(light)
let gain0 = 1e99
meas ac gain0 find magnitude at=0.01
if gain0 = 1e99
  echo measure dc_gain_db failed
  let failed = failed + 1
end
let ugf = 1e99
meas ac ugf when magnitude=0
if ugf = 1e99
  echo measure ugf_khz failed
  let failed = failed + 1
end
let phaseugf = 1e99
meas ac phaseugf find phase when magnitude=0
if phaseugf = 1e99
  echo measure phase_margin_deg failed
  let failed = failed + 1
end
let gainmargin = 1e99
meas ac gainmargin find magnitude when phase=-180
if gainmargin = 1e99
  echo measure gain_margin_db failed
  let failed = failed + 1
end
let phaselightugf = 1e99
meas ac phaselightugf find phaselight when magnitudelight=0
if phaselightugf = 1e99
  echo measure phase_margin_light_deg failed
  let failed = failed + 1
end
let gainmarginlight = 1e99
meas ac gainmarginlight find magnitudelight when phaselight=-180
if gainmarginlight = 1e99
  echo measure gain_margin_light_db failed
  let failed = failed + 1
end
let opencurrent = imag(i(vsense))
let cinopen = 1e99
meas ac cinopen find opencurrent at=1e4
if cinopen = 1e99
  echo measure cin_open_ff failed
  let failed = failed + 1
end
let inputcurrent = imag(i(vstep))
let half = -v(outhalf)/v(returnhalf)
let magnitudehalf = db(half)
let phasehalf = 180/pi*cph(half)
let ugfhalf = 1e99
meas ac ugfhalf when magnitudehalf=0
if ugfhalf = 1e99
  echo measure half_ugf_khz failed
  let failed = failed + 1
end
let phasehalfugf = 1e99
meas ac phasehalfugf find phasehalf when magnitudehalf=0
if phasehalfugf = 1e99
  echo measure half_phase_margin_deg failed
  let failed = failed + 1
end
let cin = 1e99
meas ac cin find inputcurrent at=1e3
if cin = 1e99
  echo measure cin_ff failed
  let failed = failed + 1
end
let dc_gain_db = gain0
let ugf_khz = ugf/1e3
let phase_margin_deg = 180 + phaseugf
let gain_margin_db = -gainmargin
let phase_margin_light_deg = 180 + phaselightugf
let gain_margin_light_db = -gainmarginlight
let cin_ff = abs(cin)/(2*pi*1e3)*1e15
let cin_open_ff = abs(cinopen)/(2*pi*1e4)*1e15
let half_ugf_khz = ugfhalf/1e3
let half_phase_margin_deg = 180 + phasehalfugf
print half_ugf_khz half_phase_margin_deg
print dc_gain_db ugf_khz phase_margin_deg gain_margin_db phase_margin_light_deg gain_margin_light_db cin_ff cin_open_ff

* loop gain at the ends of the input common-mode range
alter vshift dc=-0.35
ac dec 50 0.01 1g
let loop = -v(outloop)/v(returnloop)
let magnitude = db(loop)
let gain0 = 1e99
meas ac gain0 find magnitude at=0.01
let ugf = 1e99
meas ac ugf when magnitude=0
if gain0 = 1e99
  echo measure cm_low_gain_db failed
  let failed = failed + 1
end
if ugf = 1e99
  echo measure cm_low_ugf_khz failed
  let failed = failed + 1
end
let cm_low_gain_db = gain0
let cm_low_ugf_khz = ugf/1e3
print cm_low_gain_db cm_low_ugf_khz
alter vshift dc=0.35
ac dec 50 0.01 1g
let loop = -v(outloop)/v(returnloop)
let magnitude = db(loop)
let gain0 = 1e99
meas ac gain0 find magnitude at=0.01
let ugf = 1e99
meas ac ugf when magnitude=0
if gain0 = 1e99
  echo measure cm_high_gain_db failed
  let failed = failed + 1
end
if ugf = 1e99
  echo measure cm_high_ugf_khz failed
  let failed = failed + 1
end
let cm_high_gain_db = gain0
let cm_high_ugf_khz = ugf/1e3
print cm_high_gain_db cm_high_ugf_khz
alter vshift dc=0

* open-loop gain at the ends of the output swing
dc vtarget -0.7 0.7 0.01
let differential = v(inswing)-v(feedbackswing)
let swinggain = db(abs(deriv(v(outswing))/deriv(differential)))
let gainlow = 1e99
meas dc gainlow find swinggain at=-0.6
let gainhigh = 1e99
meas dc gainhigh find swinggain at=0.6
if gainlow = 1e99
  echo measure swing_low_gain_db failed
  let failed = failed + 1
end
if gainhigh = 1e99
  echo measure swing_high_gain_db failed
  let failed = failed + 1
end
let swing_low_gain_db = gainlow
let swing_high_gain_db = gainhigh
print swing_low_gain_db swing_high_gain_db

* step response of the follower
tran 10n 45u 0 20n
let current = 1e99
meas tran current avg i(vsupplystep) from=2u to=4.9u
let follower = v(outstep)-v(instep)
let offset = 1e99
meas tran offset find follower at=4.9u
let high = 1e99
meas tran high find v(outstep) at=24.9u
let low = 1e99
meas tran low find v(outstep) at=44.9u
if current = 1e99
  echo measure supply_ua failed
  let failed = failed + 1
end
if offset = 1e99
  echo measure offset_mv failed
  let failed = failed + 1
end
if high = 1e99
  echo measure settle_us failed
  let failed = failed + 1
end
if low = 1e99
  echo measure settle_us failed
  let failed = failed + 1
end
let errorup = abs(v(outstep)-high)
let errordown = abs(v(outstep)-low)
let rise = 1e99
meas tran rise when errorup=0.2m fall=last from=5u to=24.9u
let fall = 1e99
meas tran fall when errordown=0.2m fall=last from=25u to=44.9u
if rise = 1e99
  echo measure settle_us failed
  let failed = failed + 1
end
if fall = 1e99
  echo measure settle_us failed
  let failed = failed + 1
end
let supply_ua = -current*1e6
let offset_mv = offset*1e3
let settle_us = rise - 5u
if fall - 25u > settle_us
  let settle_us = fall - 25u
end
let settle_us = settle_us*1e6
print supply_ua offset_mv settle_us
if failed > 0
  echo failed measures $&failed
  quit 1
end
.endc
.end
