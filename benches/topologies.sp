nikgic step response, code 1, lowpass highpass notch at q code 1 and bandpass at q code 7
.include ../circuits/gic.spice
.csparam vdd={vdd}

.param fs=32k
.param step=0.1
* trap at reltol 1e-4 agrees with reltol 1e-5 (design notes, Solver convergence)
.param reltol=1e-4
.csparam reltol={reltol}
.csparam vntol={min(1e-6, reltol/100)}

* The synthesised logic is left out because it makes a run six times slower.
* The filter bench runs it. DC sources give the decoder's levels here.
vsupply vdd 0 {vdd}
xbias ibias_a ibias_b ibias_vcm monitor isense vdd 0 bias
xvcm vcm ibias_vcm vdd 0 vcm
xclkbuffer clk clock vdd 0 inputbuffer
xclock clock p1 p1b p2 p2b vdd 0 clockgen
xcore vin vcm a b c va vb vout run reset lowpass highpass bandpass notch_bandpass notch_highpass notch_lowpass cn f0_0 f0_1 f0_2 f0_3 q_0 q_1 q_2 p1 p1b p2 p2b vdd 0 gic
xota_a a b va ibias_a vdd 0 ota
xota_b b c vb ibias_b vdd 0 ota
xtest testbus vout va vb vcm monitor sel_vout sel_va sel_vb sel_vcm sel_monitor vdd 0 testbus

* clock pin, 1 kohm driver into 2 pF
vclk clksource 0 pulse(0 {vdd} 0 5n 5n {0.5/fs-5n} {1/fs})
rclk clksource clk 1k
cclk clk 0 2p

* signal held above vcm, the input switch makes the step at release
vsource source 0 {vdd/2+step}
rsource source vin 1k
cvout vout 0 2p
ctestbus testbus 0 10p

* control levels, set for each case below
vlowpass lowpass 0 0
vhighpass highpass 0 0
vbandpass bandpass 0 0
vnotch_bandpass notch_bandpass 0 0
vnotch_highpass notch_highpass 0 0
vnotch_lowpass notch_lowpass 0 0
vcn cn 0 0
vf0_0 f0_0 0 {vdd}
vf0_1 f0_1 0 0
vf0_2 f0_2 0 0
vf0_3 f0_3 0 0
vq_0 q_0 0 {vdd}
vq_1 q_1 0 0
vq_2 q_2 0 0
vsel_vout sel_vout 0 0
vsel_va sel_va 0 0
vsel_vb sel_vb 0 {vdd}
vsel_vcm sel_vcm 0 0
vsel_monitor sel_monitor 0 0

* reset for eight periods, release 5 ns after the clock pin's rising edge
vrun run 0 pwl(0 0 {8/fs+5n} 0 {8/fs+6n} {vdd})
vreset reset 0 pwl(0 {vdd} {8/fs+5n} {vdd} {8/fs+6n} 0)

* klu makes the run twice as fast, and the shunt gives the series mim nodes of the q halves a dc path.
* bypass is left off, it corrupted a flop in the filter bench.
.options klu rshunt=1e12

* vin is saved because the post script takes the step from it
.save v(vout) v(testbus) v(vin) v(vcm) v(run)
.control
option reltol=$&reltol vntol=$&vntol
* steps near a clock edge fall under the 10 ps of wrdata's default digits
set numdgt=12
* levels by case, in the order lowpass highpass notch bandpass
compose lowpasslevel values 1 0 0 0
compose highpasslevel values 0 1 0 0
compose bandpasslevel values 0 0 0 1
compose notchbandpasslevel values 0 0 1 1
compose notchhighpasslevel values 0 1 1 0
compose notchlowpasslevel values 1 0 1 0
compose cnlevel values 0 1 1 1
compose qhighlevel values 0 0 0 1

let t = 0
foreach case lowpass_q1 highpass_q1 notch_q1 bandpass_q7
  echo "case $case"
  alter vlowpass dc = vdd*lowpasslevel[t]
  alter vhighpass dc = vdd*highpasslevel[t]
  alter vbandpass dc = vdd*bandpasslevel[t]
  alter vnotch_bandpass dc = vdd*notchbandpasslevel[t]
  alter vnotch_highpass dc = vdd*notchhighpasslevel[t]
  alter vnotch_lowpass dc = vdd*notchlowpasslevel[t]
  alter vcn dc = vdd*cnlevel[t]
  alter vq_1 dc = vdd*qhighlevel[t]
  alter vq_2 dc = vdd*qhighlevel[t]
  tran 0.5u 2.7m 0 0.5u
  wrdata {$case}.dat v(vout) v(testbus) v(vin) v(vcm) v(run)
  let t = t + 1
end
.endc
.end
