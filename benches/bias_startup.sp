bias start-up
* supply ramp of 100 us, the bias loaded as in the chip
vdd vdd 0 pwl(0 0 100u {vdd})
xbias ibias_a ibias_b ibias_vcm monitor isense vdd 0 bias
vsense ibias_a ibias_a_pin dc 0
xota_a vcm vcm out_a ibias_a_pin vdd 0 ota
xota_b vcm vcm out_b ibias_b vdd 0 ota
cout_a out_a 0 2p
cout_b out_b 0 2p
xvcm vcm ibias_vcm vdd 0 vcm
* gear, trapezoidal ringing shows in the sensed current while a node still moves
.option method=gear
* guides the live operating point only, the ramp starts from zero
.nodeset v(xbias.ngate)=0.48 v(xbias.pgate)={vdd-1}
.control
tran 0.5u 300u
let i300 = 1e3
meas tran i300 find i(vsense) at=300u
set i300_v = $&i300
* final current from a separate operating point at full supply
let vfull = v(vdd)[length(v(vdd))-1]
alter @vdd[pwl] = [ 0 $&vfull 1 $&vfull ]
op
let ifinal = i(vsense)
let final_na = ifinal*1e9
* window around the 100 nA design current, wide enough for the corners
* (about 85 nA at ss_cold and 125 nA at ff_hot)
if $i300_v gt 999
  echo "settle: the 300 us measurement failed"
  let settle_error_pct = 100
else
  if (final_na lt 70) | (final_na gt 140)
    echo "settle: final current outside the 70 to 140 nA window, the reference is not running"
    let settle_error_pct = 100
  else
    let settle_error_pct = 100*abs($i300_v - ifinal)/ifinal
  end
end
print final_na settle_error_pct
.endc
.end
