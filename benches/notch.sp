nikgic notch depth, code 1, q code 1
.include ../circuits/gic.spice
.csparam vdd={vdd}

.param fs=32k
.param release={4/fs+5n}
.param reference=500 $ the post fits 500 Hz, where a notch of q 4 is within 0.02 dB of its dc gain
.param amplitude=0.05 $ each tone, well inside the input range
.csparam release={release}
.csparam halfsupply={vdd/2}
.csparam amplitude={amplitude}
* trap at reltol 1e-4 agrees with reltol 1e-5 (design notes, Solver convergence)
.param reltol=1e-4
.csparam reltol={reltol}
.csparam vntol={min(1e-6, reltol/100)}

* The synthesised logic is left out, as in the topologies bench. DC sources give the notch levels.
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

* reference and probe tones in series, both starting at release
vreference source middle dc 0 sin(0 {amplitude} {reference} {release})
vprobe middle 0 dc {vdd/2} sin({vdd/2} {amplitude} 1993.6 {release})
rsource source vin 1k
cvout vout 0 2p
ctestbus testbus 0 10p

* notch levels, f0 code 1, q code 1
vlowpass lowpass 0 0
vhighpass highpass 0 0
vbandpass bandpass 0 0
vnotch_bandpass notch_bandpass 0 {vdd}
vnotch_highpass notch_highpass 0 {vdd}
vnotch_lowpass notch_lowpass 0 {vdd}
vcn cn 0 {vdd}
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

* reset for four periods, release 5 ns after the clock pin's rising edge, the fit carries what is left
vrun run 0 pwl(0 0 {release} 0 {release+1n} {vdd})
vreset reset 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)

* klu for speed, shunt for the series mim nodes of the q halves
.options klu rshunt=1e12
.save v(vout) v(vin) v(run)
.control
option reltol=$&reltol vntol=$&vntol
* steps near a clock edge fall under the 10 ps of wrdata's default digits
set numdgt=12
set num_threads=1
* the design f0
tran 0.5u 2.05m 0 0.5u
wrdata tone_1993.6.dat v(vout) v(vin) v(run)
destroy all

* The post script identifies the zeros from that record and names the deepest point, and the
* second run puts the probe there. A notch 40 dB deep stays within 3 dB of its floor over about
* 5 Hz, too narrow for a grid of tones.
shell PYTHONPATH=$ROOT python3 -m nikgic.notch_post --next tone_1993.6.dat next.raw
load next.raw
set probe = $&probe
destroy all
alter @vprobe[sin] = [ $&halfsupply $&amplitude $probe $&release ]
tran 0.5u 2.05m 0 0.5u
wrdata tone_{$probe}.dat v(vout) v(vin) v(run)
.endc
.end
