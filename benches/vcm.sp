vcm buffer
* bias from the bias block, its two ota outputs into diodes
vdd vdd 0 dc {vdd}
vsupply vdd vdd_vcm dc 0
xbias ibias_a ibias_b ibias_vcm monitor isense vdd 0 bias
xdiode_a ibias_a ibias_a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_b ibias_b ibias_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vbranch ibias_vcm ibias_pin dc 0
xvcm out ibias_pin vdd_vcm 0 vcm
* ac probe current into out
iprobe 0 out dc 0 ac 1
* charge packets: two 200 fF elements, each moving 100 fC every 15.6 us from 200 us on
vpacket packet 0 dc 0 pulse(0 0.5 200u 100n 100n 15.525u 31.25u)
cpacket1 out packet 200f
cpacket2 out packet 200f
.control
ac dec 10 100 100k
let zout = -1
meas ac zout find vm(out) at=2k
set zout_v = $&zout
noise v(out) iprobe dec 20 100 2k
set noise_v = $&noise2.onoise_total
tran 0.1u 400u
let vmean = 1e3
let vsupply_mean = 1e3
let isupply = 1e3
let ibranch = 1e3
let vmax = 1e3
let vmin = 1e3
let vlate_high = 1e3
let vlate_low = 1e3
meas tran vmean avg v(out) from=100u to=200u
meas tran vsupply_mean avg v(vdd) from=100u to=200u
meas tran isupply avg i(vsupply) from=100u to=200u
meas tran ibranch avg i(vbranch) from=100u to=200u
meas tran vmax max v(out) from=300u to=400u
meas tran vmin min v(out) from=300u to=400u
meas tran vlate_high find v(out) at=371.7u
meas tran vlate_low find v(out) at=387.3u
* a failed measurement keeps its starting value, -1 or 1e3
let failed = ($zout_v lt 0) + (vmean gt 999) + (vsupply_mean gt 999) + (isupply gt 999) + (ibranch gt 999) + (vmax gt 999) + (vmin gt 999) + (vlate_high gt 999) + (vlate_low gt 999)
if failed gt 0
  echo "a measurement failed"
else
  let vcm_error_mv = (vmean - vsupply_mean/2)*1000
  let vcm_supply_ua = (isupply + ibranch)*1e6
  let vcm_zout_kohm = $zout_v/1000
  let vcm_noise_uv = $noise_v*1e6
  let vcm_packet_mv = (vmax - vmin)*1000
  let vcm_packet_residual_mv = abs(vlate_high - vlate_low)*1000
  print vcm_error_mv vcm_supply_ua vcm_zout_kohm vcm_noise_uv vcm_packet_mv vcm_packet_residual_mv
end
.endc
.end
