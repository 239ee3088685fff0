.subckt nikgic vin vout testbus clk rst_n scan_clk scan_in scan_load start scan_out vdd vss
xanalog vin vout testbus clk rst_n scan_clk scan_in scan_load start clock reset_n shift_clock shift_in shift_load
+ start_core va_high va_low vb_high vb_low run reset lowpass highpass bandpass notch_bandpass notch_highpass
+ notch_lowpass cn f0_0 f0_1 f0_2 f0_3 q_0 q_1 q_2 sel_vout sel_va sel_vb sel_vcm sel_monitor vdd vss nikgic_analog
xcontrol clock reset_n shift_clock shift_in shift_load start_core va_high va_low vb_high vb_low scan_out run reset
+ lowpass highpass bandpass notch_bandpass notch_highpass notch_lowpass cn f0_0 f0_1 f0_2 f0_3 q_0 q_1 q_2 sel_vout
+ sel_va sel_vb sel_vcm sel_monitor vdd vss controller
.ends nikgic

* everything but the controller, so that a bench can run the controller's RTL in its place
.subckt nikgic_analog vin vout testbus clk rst_n scan_clk scan_in scan_load start clock reset_n shift_clock shift_in
+ shift_load start_core va_high va_low vb_high vb_low run reset lowpass highpass bandpass notch_bandpass
+ notch_highpass notch_lowpass cn f0_0 f0_1 f0_2 f0_3 q_0 q_1 q_2 sel_vout sel_va sel_vb sel_vcm sel_monitor vdd vss
xbias ibias_a ibias_b ibias_vcm monitor isense vdd vss bias
xvcm vcm ibias_vcm vdd vss vcm

* digital inputs
xclkbuffer clk clock vdd vss inputbuffer
xrstbuffer rst_n reset_n vdd vss inputbuffer
xscanclkbuffer scan_clk shift_clock vdd vss inputbuffer
xscaninbuffer scan_in shift_in vdd vss inputbuffer
xscanloadbuffer scan_load shift_load vdd vss inputbuffer
xstartbuffer start start_core vdd vss inputbuffer

xclock clock p1 p1b p2 p2b vdd vss clockgen
xcore vin vcm a b c va vb vout run reset lowpass highpass bandpass notch_bandpass notch_highpass notch_lowpass cn f0_0 f0_1 f0_2 f0_3 q_0 q_1 q_2 p1 p1b p2 p2b vdd vss gic
xota_a a b va ibias_a vdd vss ota
xota_b b c vb ibias_b vdd vss ota
xrail va vb isense va_high va_low vb_high vb_low vdd vss railsense
xtest testbus vout va vb vcm monitor sel_vout sel_va sel_vb sel_vcm sel_monitor vdd vss testbus
.ends nikgic_analog
