# 32 kHz filter clock from the chip
create_clock -name clk -period 31250 [get_ports clk]

# the tester's shift clock, 1 MHz at most
create_clock -name scan_clk -period 1000 -waveform {250 750} [get_ports scan_clk]

# The tester moves scan_load in the middle of scan_clk's half periods. It rises while scan_clk is low
# for a load, and falls while scan_clk is high after the read-back edge. The offset sits on scan_clk,
# because the tree builder's latency balancing pads a gated branch of scan_load by the offset of its edges.
create_clock -name scan_load -period 1000 -waveform {0 500} [get_ports scan_load]

# start is a tester pulse whose rising edge sets the start flop
create_clock -name start -period 1000 [get_ports start]

# unrelated clocks. a load and its clear cross by handshake, and a load that moves f0 stops the run
set_clock_groups -asynchronous -name filter_and_scan -group clk -group {scan_clk scan_load}

# a tester pulse. the start flop and its clear cross through a handshake
set_clock_groups -asynchronous -name start_pulse -group start -group {clk scan_clk scan_load}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# edges from the analog input buffers
set_input_transition 0.2 [all_inputs]

# the tester changes scan_in on scan_clk's falling edge
set_input_delay -clock scan_clk -clock_fall -max 50 [get_ports scan_in]
set_input_delay -clock scan_clk -clock_fall -min 0 [get_ports scan_in]

# Asynchronous inputs keep only a bound on their wires. rst_n is released with the scan clocks and start
# quiet, when every clk flop but a synchroniser's first stage holds its reset value at D.
set asynchronous [get_ports {rst_n va_high va_low vb_high vb_low}]
set_max_delay 5 -ignore_clock_latency -from $asynchronous
# the detectors enter through synchronisers
set_false_path -hold -from $asynchronous

# a switch driver's gates and their wire
set_load 0.02 [all_outputs]

# the tester strobes scan_out on scan_clk's falling edge
set_output_delay -clock scan_clk -clock_fall 0 [get_ports scan_out]

# run and reset move the core's switches between clk phases
set_output_delay -clock clk 0 [get_ports {run reset}]

# static switch levels settle within one scan_load period of a load
set_output_delay -clock scan_load 0 [get_ports {lowpass highpass bandpass notch_* cn f0[*] q[*] sel_*}]
