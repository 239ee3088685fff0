rail detector thresholds, supply and input capacitance
.csparam supply={vdd}
.csparam half={vdd/2}

vdd vdd 0 {vdd}
vrail vdd vdd_rail 0
xbias ibias_a ibias_b ibias_vcm monitor isense_bias vdd 0 bias
vsense isense_bias isense 0

* bias outputs into the diodes of the otas and the vcm buffer
xdiodea ibias_a ibias_a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiodeb ibias_b ibias_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiodevcm ibias_vcm ibias_vcm 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* va and vb through 10 kohm, more than the ota output in the loop
vva vasource 0 dc {vdd/2} ac 1
rva vasource va 10k
vvb vbsource 0 dc {vdd/2} ac 0
rvb vbsource vb 10k
xdut va vb isense va_high va_low vb_high vb_low vdd_rail 0 railsense

* flop inputs of the controller
cflopvahigh va_high 0 2f
cflopvalow va_low 0 2f
cflopvbhigh vb_high 0 2f
cflopvblow vb_low 0 2f

* guides the live operating point of the bias
.nodeset v(xbias.ngate)=0.48 v(xbias.pgate)={vdd-1}

.control
* made before the first analysis, so that every plot sees them
let failed = 0
let level_errors = 0
let high_low = 0.9*supply
let low_high = 0.1*supply
let largest = 0
let level = 0
compose points values 0.1 0.35 0.9 1.45 1.7

* supply with both inputs at vcm, the bias branch included
tran 1u 300u
let rail_supply = 1e99
let sense_supply = 1e99
meas tran rail_supply avg i(vrail) from=200u to=300u
meas tran sense_supply avg i(vsense) from=200u to=300u
if rail_supply = 1e99
  echo measure rail_current_na failed
  let failed = failed + 1
end
if sense_supply = 1e99
  echo measure rail_current_na failed
  let failed = failed + 1
end
let rail_current_na = (rail_supply + sense_supply)*1e9
let rail_power_nw = rail_current_na*supply
let isense_na = sense_supply*1e9
print isense_na rail_current_na rail_power_nw

* thresholds, each input swept with the other at vcm
foreach input va vb
  if $input eq va
    dc vva 0 $&supply 0.001
  else
    dc vvb 0 $&supply 0.001
  end
  let rise = -1
  let fall = -1
  meas dc rise when v({$input}_high)=$&half rise=1
  meas dc fall when v({$input}_low)=$&half fall=1
  if rise lt 0
    echo measure {$input}_high_threshold_mv failed
    let failed = failed + 1
  end
  if fall lt 0
    echo measure {$input}_low_threshold_mv failed
    let failed = failed + 1
  end
  let {$input}_high_threshold_mv = (supply - rise)*1000
  let {$input}_low_threshold_mv = fall*1000
  let rail_threshold_mv = {$input}_high_threshold_mv
  print {$input}_high_threshold_mv rail_threshold_mv
  let rail_threshold_mv = {$input}_low_threshold_mv
  print {$input}_low_threshold_mv rail_threshold_mv

  * at the rail within 0.1 V, off it from 0.35 V, and the other input's outputs low throughout
  let k = 0
  while k lt 5
    let point = points[k]
    if k eq 2
      let point = half
    end
    if k gt 2
      let point = supply - 1.8 + points[k]
    end
    let high = 1e99
    let low = 1e99
    meas dc high find v({$input}_high) at=$&point
    meas dc low find v({$input}_low) at=$&point
    if high = 1e99
      echo measure rail_level_errors failed
      let failed = failed + 1
    end
    if low = 1e99
      echo measure rail_level_errors failed
      let failed = failed + 1
    end
    if k eq 0
      let level_errors = level_errors + (high gt low_high) + (low lt high_low)
    end
    if k eq 1
      let level_errors = level_errors + (high gt low_high) + (low gt low_high)
    end
    if k eq 2
      let level_errors = level_errors + (high gt low_high) + (low gt low_high)
    end
    if k eq 3
      let level_errors = level_errors + (high gt low_high) + (low gt low_high)
    end
    if k eq 4
      let level_errors = level_errors + (high lt high_low) + (low gt low_high)
    end
    let k = k + 1
  end
  if $input eq va
    let other_high = maximum(v(vb_high))
    let other_low = maximum(v(vb_low))
  else
    let other_high = maximum(v(va_high))
    let other_low = maximum(v(va_low))
  end
  let level_errors = level_errors + (other_high gt low_high) + (other_low gt low_high)
end
let rail_level_errors = level_errors
print rail_level_errors

* input capacitance over the whole range, 10 kHz
foreach input va vb
  if $input eq va
    alter vvb dc = half
    alter vva ac = 1
    alter vvb ac = 0
  else
    alter vva dc = half
    alter vva ac = 0
    alter vvb ac = 1
  end
  let level = 0.05
  while level lt supply
    if $input eq va
      alter vva dc = level
    else
      alter vvb dc = level
    end
    ac lin 1 10k 10k
    if $input eq va
      let capacitance = abs(imag(i(vva)))/(2*pi*10e3)*1e15
    else
      let capacitance = abs(imag(i(vvb)))/(2*pi*10e3)*1e15
    end
    if capacitance gt largest
      let largest = capacitance
    end
    let level = level + 0.05
  end
end
let rail_input_ff = largest
print rail_input_ff

if failed gt 0
  quit 1
end
.endc
.end
