stray capacitance on nodes a, b and c, bandpass, q code 1, f0 codes 1 and 15
.include ../circuits/gic.spice
.csparam vdd={vdd}
.param probe=2k $ any audio frequency, the result is a pure capacitance
.csparam probe={probe}

* A stray here is capacitance that stays on the node through both clock phases and is no element.
* The clock is held between its phases, so every clocked gate is open and the plates of each bilinear
* element float. Their plate parasitics and plate-side junctions move charge between the element's two
* nodes and so enlarge the effective element. They are left out, and the node-side junctions count.
* va, vb, the input and bank 2's bottom plates move with a, b and c, so no element carries current,
* banks and cn included, and the ota inputs move together as in the filter, which leaves out
* gate-to-source capacitance. vcm stays still, so a deselected bit's plates and the wires held at vcm
* count as they do in the filter. What remains is junctions, overlaps to the supplies and to the static
* and clock lines, coupling to nets at vcm, the selected bank plates to substrate, and wire.

vsupply vdd 0 {vdd}
xbias ibias_a ibias_b ibias_vcm monitor isense vdd 0 bias
xcore vin vcm a b c va vb vout run reset lowpass highpass bandpass notch_bandpass notch_highpass notch_lowpass cn f0_0 f0_1 f0_2 f0_3 q_0 q_1 q_2 p1 p1b p2 p2b vdd 0 gic
xota_a a b va ibias_a vdd 0 ota
xota_b b c vb ibias_b vdd 0 ota
xtest testbus vout va vb vcm monitor sel_vout sel_va sel_vb sel_vcm sel_monitor vdd 0 testbus

* A source sets vcm. The buffer stays on the bias block as in the filter, its output apart.
xvcm buffered ibias_vcm vdd 0 vcm
vvcm vcm 0 dc {vdd/2}
vsource vin 0 dc {vdd/2} ac 1
cvout vout 0 2p
ctestbus testbus 0 10p

* signal nodes, one ac level
vdrivea a 0 dc {vdd/2} ac 1
vdriveb b 0 dc {vdd/2} ac 1
vdrivec c 0 dc {vdd/2} ac 1
vdriveva va 0 dc {vdd/2} ac 1
vdrivevb vb 0 dc {vdd/2} ac 1
vdrivebank xcore.bank2bottom 0 dc {vdd/2} ac 1 $ y8 in bandpass, its switch to vcm carries the drive

* In the filter each ota's first-stage output stays near ac ground, since its output follows from it.
* Here the output is driven, and the miller capacitor would carry that node along with it.
cfirsta xota_a.first 0 1u
cfirstb xota_b.first 0 1u

* floating plates, a dc level
.options rshunt=1e12

* bandpass, q code 1, clock in its non-overlap interval
vrun run 0 {vdd}
vreset reset 0 0
vlowpass lowpass 0 0
vhighpass highpass 0 0
vbandpass bandpass 0 {vdd}
vnotch_bandpass notch_bandpass 0 {vdd}
vnotch_highpass notch_highpass 0 0
vnotch_lowpass notch_lowpass 0 0
vcn cn 0 {vdd}
vf0_0 f0_0 0 {vdd}
vf0_1 f0_1 0 0
vf0_2 f0_2 0 0
vf0_3 f0_3 0 0
vq_0 q_0 0 {vdd}
vq_1 q_1 0 0
vq_2 q_2 0 0
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 0
vp2b p2b 0 {vdd}
vsel_vout sel_vout 0 {vdd}
vsel_va sel_va 0 0
vsel_vb sel_vb 0 0
vsel_vcm sel_vcm 0 0
vsel_monitor sel_monitor 0 0

.save i(vdrivea) i(vdriveb) i(vdrivec)

.control
set num_threads=1
foreach code 1 15
  let wide = $code gt 1
  alter vf0_1 dc = vdd*wide
  alter vf0_2 dc = vdd*wide
  alter vf0_3 dc = vdd*wide
  ac lin 1 $&probe $&probe
  let farad = 1e15/(2*pi*probe)
  let stray_a_code{$code}_ff = -imag(i(vdrivea))*farad
  let stray_b_code{$code}_ff = -imag(i(vdriveb))*farad
  let stray_c_code{$code}_ff = -imag(i(vdrivec))*farad
  print stray_a_code{$code}_ff stray_b_code{$code}_ff stray_c_code{$code}_ff
  set codeplot{$code} = $curplot
end
let stray_b_minus_c_code1_ff = {$codeplot1}.stray_b_code1_ff - {$codeplot1}.stray_c_code1_ff
print stray_b_minus_c_code1_ff
.endc
.end
