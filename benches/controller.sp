nikgic controller on transistors against its RTL timing
.param fs=32k
.param tbit=2u
.param timestep=2u
.param tstart=20u
.param tlatch=360u
.param tswap=900u
.param tlatchend=1450u
.param tscan=1692u
.param tstop=1830u

* event times of the RTL, from the first clk edge after each input edge
.param release_rtl={(floor(tstart*fs)+11)/fs}
.param trip_rtl={(floor(tlatch*fs)+35)/fs}
.param load_rtl={(floor((tscan+28.5u)*fs)+3)/fs}
.csparam timestep={timestep}
.csparam stop={tstop}
.csparam period={1/fs}
.csparam halfsupply={vdd/2}
.csparam release_rtl={release_rtl}
.csparam trip_rtl={trip_rtl}
.csparam load_rtl={load_rtl}
.csparam readback_start={tscan+30.5u}

vdd vdd 0 {vdd}

* input buffers and the synthesised controller, wired as in the top level
xclkbuffer clk clock vdd 0 inputbuffer
xrstbuffer rst_n reset_n vdd 0 inputbuffer
xscanclkbuffer scan_clk shift_clock vdd 0 inputbuffer
xscaninbuffer scan_in shift_in vdd 0 inputbuffer
xscanloadbuffer scan_load shift_load vdd 0 inputbuffer
xstartbuffer start start_core vdd 0 inputbuffer
xdut clock reset_n shift_clock shift_in shift_load start_core va_high va_low vb_high vb_low scan_out run reset
+ lowpass highpass bandpass notch_bandpass notch_highpass notch_lowpass cn f0_0 f0_1 f0_2 f0_3 q_0 q_1 q_2
+ sel_vout sel_va sel_vb sel_vcm sel_monitor vdd 0 controller

* pins, 1 kohm drivers with 5 ns edges into 2 pF pads
vclk clksource 0 pulse(0 {vdd} 0 5n 5n {0.5/fs-5n} {1/fs})
rclk clksource clk 1k
cclk clk 0 2p
vrst rstsource 0 pwl(0 0 5u 0 5.005u {vdd})
rrst rstsource rst_n 1k
crst rst_n 0 2p
vstart startsource 0 pwl(0 0 {tstart} 0 {tstart+5n} {vdd} {tstart+70u} {vdd} {tstart+70.005u} 0)
rstart startsource start 1k
cstart start 0 2p

* scan word 01011001000110 as in the filter bench, msb first. Fourteen edges shift it in while run
* is high, scan_load rises with scan_clk low and loads it, the next edge captures the shadow for
* read-back, and scan_load falls while scan_clk is high, which a read-back needs.
vscanclk scanclksource 0 pulse(0 {vdd} {tscan+tbit/2} 5n 5n {tbit/2-5n} {tbit} 28)
rscanclk scanclksource scan_clk 1k
cscanclk scan_clk 0 2p
vscanin scaninsource 0 pwl(0 0 {tscan+2u} 0 {tscan+2.005u} {vdd} {tscan+4u} {vdd} {tscan+4.005u} 0
+ {tscan+6u} 0 {tscan+6.005u} {vdd} {tscan+10u} {vdd} {tscan+10.005u} 0 {tscan+14u} 0 {tscan+14.005u} {vdd}
+ {tscan+16u} {vdd} {tscan+16.005u} 0 {tscan+22u} 0 {tscan+22.005u} {vdd} {tscan+26u} {vdd} {tscan+26.005u} 0)
rscanin scaninsource scan_in 1k
cscanin scan_in 0 2p
vload loadsource 0 pwl(0 0 {tscan+28.5u} 0 {tscan+28.505u} {vdd} {tscan+29.5u} {vdd} {tscan+29.505u} 0)
rload loadsource scan_load 1k
cload scan_load 0 2p
cscanout scan_out 0 2p

* the rail detector's outputs as logic levels. The signature is va high with vb low, then without a
* break va low with vb high, so that a count restarted by either term misses the trip.
vvahigh va_high 0 pwl(0 0 {tlatch} 0 {tlatch+5n} {vdd} {tswap} {vdd} {tswap+5n} 0)
vvblow vb_low 0 pwl(0 0 {tlatch} 0 {tlatch+5n} {vdd} {tswap} {vdd} {tswap+5n} 0)
vvalow va_low 0 pwl(0 0 {tswap} 0 {tswap+5n} {vdd} {tlatchend} {vdd} {tlatchend+5n} 0)
vvbhigh vb_high 0 pwl(0 0 {tswap} 0 {tswap+5n} {vdd} {tlatchend} {vdd} {tlatchend+5n} 0)

* level outputs into switch gates
crun run 0 20f
creset reset 0 20f

* At reltol 1e-4 flops changed state with their clock and data steady, in one time point at a pad
* edge before the buffered edge arrived. With trap the count went wrong, with gear the scan chain.
* Trap at reltol 1e-5 agrees with 1e-6 and flips no flop.
.options method=trap reltol=1e-5 klu

.save v(run) v(scan_out)
.control
tran $&timestep $&stop 0 $&timestep
let failed = 0
let window = 20e-9

* each event against the RTL. A time off the expected edge delay keeps its fraction, so the row fails.
let events = 4
let index = 0
while index lt events
  let measured = 1e99
  if index eq 0
    meas tran measured when v(run)=$&halfsupply rise=1
    let expected = release_rtl
  end
  if index eq 1
    meas tran measured when v(run)=$&halfsupply fall=1
    let expected = trip_rtl
  end
  if index eq 2
    meas tran measured when v(run)=$&halfsupply rise=2
    let expected = trip_rtl + 8*period
  end
  if index eq 3
    meas tran measured when v(run)=$&halfsupply fall=2
    let expected = load_rtl
  end
  if measured = 1e99
    echo measure of run edge $&index failed
    let failed = failed + 1
  end
  let error = (measured - expected)/period
  let whole = floor(error + 0.5)
  let delay = measured - expected - whole*period
  if delay lt 0
    let whole = error
  end
  if delay gt window
    let whole = error
  end
  let delay_ns = delay*1e9
  if index eq 0
    let controller_release_error_periods = whole
    let release_delay_ns = delay_ns
    print release_delay_ns controller_release_error_periods
  end
  if index eq 1
    let controller_trip_error_periods = whole
    let trip_delay_ns = delay_ns
    print trip_delay_ns controller_trip_error_periods
  end
  if index eq 2
    let controller_trip_error_periods = whole
    let trip_release_delay_ns = delay_ns
    print trip_release_delay_ns controller_trip_error_periods
  end
  if index eq 3
    let controller_load_reset_error_periods = whole
    let load_reset_delay_ns = delay_ns
    print load_reset_delay_ns controller_load_reset_error_periods
  end
  let index = index + 1
end

* read-back, one bit before each shift edge
compose word values 0 1 0 1 1 0 0 1 0 0 0 1 1 0
let controller_readback_errors = 0
let bit = 0
while bit lt 14
  let sample = readback_start + 2e-6*bit
  let readback = 1e99
  meas tran readback find v(scan_out) at=$&sample
  if readback = 1e99
    echo measure controller_readback_errors failed
    let failed = failed + 1
  end
  let high = readback gt halfsupply
  if high ne word[bit]
    let controller_readback_errors = controller_readback_errors + 1
  end
  let bit = bit + 1
end
print controller_readback_errors

wrdata record.dat v(run) v(scan_out)
if failed > 0
  quit 1
end
.endc
.end
