* The controller's RTL in Icarus through ngspice's d_cosim, with the same ports as the synthesised
* controller. Inputs switch at half the supply, and outputs drive the switch gates with 1 ns edges.
* The bench that includes it defines the model controller_rtl, since only a deck knows the project's root.
.subckt controller_cosim clock reset_n shift_clock shift_in shift_load start_core va_high va_low vb_high vb_low
+ scan_out run reset lowpass highpass bandpass notch_bandpass notch_highpass notch_lowpass cn f0_0 f0_1 f0_2 f0_3
+ q_0 q_1 q_2 sel_vout sel_va sel_vb sel_vcm sel_monitor vdd vss
ainputs [clock reset_n shift_clock shift_in shift_load start_core va_high va_low vb_high vb_low]
+ [d_clock d_reset_n d_shift_clock d_shift_in d_shift_load d_start d_va_high d_va_low d_vb_high d_vb_low] threshold
acontroller [d_clock d_reset_n d_shift_clock d_shift_in d_shift_load d_start d_va_high d_va_low d_vb_high d_vb_low]
+ [d_scan_out d_run d_reset d_lowpass d_highpass d_bandpass d_notch_bandpass d_notch_highpass d_notch_lowpass d_cn
+ d_f0_0 d_f0_1 d_f0_2 d_f0_3 d_q_0 d_q_1 d_q_2 d_sel_vout d_sel_va d_sel_vb d_sel_vcm d_sel_monitor] controller_rtl
aoutputs [d_scan_out d_run d_reset d_lowpass d_highpass d_bandpass d_notch_bandpass d_notch_highpass d_notch_lowpass
+ d_cn d_f0_0 d_f0_1 d_f0_2 d_f0_3 d_q_0 d_q_1 d_q_2 d_sel_vout d_sel_va d_sel_vb d_sel_vcm d_sel_monitor]
+ [scan_out run reset lowpass highpass bandpass notch_bandpass notch_highpass notch_lowpass cn f0_0 f0_1 f0_2 f0_3
+ q_0 q_1 q_2 sel_vout sel_va sel_vb sel_vcm sel_monitor] level
.model threshold adc_bridge in_low={vdd/2} in_high={vdd/2}
.model level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
.ends controller_cosim
