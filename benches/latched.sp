nikgic recovery from the latched state, code 1, q code 1
.include ../circuits/nikgic.spice
.include ../circuits/gic.spice
.include controller_cosim.spice

.param fs=32k
.param step=0.1
.param tbit=2u
.param timestep=0.5u
* 0 notch, 1 highpass, 2 bandpass, 3 lowpass
.param topology=2
.param topology_high={floor(topology/2)}
.param topology_low={topology-2*floor(topology/2)}
* bandpass is the power-on word, the other topologies are shifted in and loaded
.param scan={topology == 2 ? 0 : 1}
* a shifted word is loaded at 38.5 us, and start then waits for the load's clk edges
.param start_time={scan ? 70u : 40u}
.param upset_delay={2/fs}
.param upset_length={4/fs}
.param record=2.03m
* The recovery is whole clock periods from a crossing of the rails, and at the default reltol it lies
* within 0.15 us of reltol 1e-4 and 1e-5 (design notes, Latched bench).
.param reltol=1e-3
.csparam reltol={reltol}
.csparam timestep={timestep}
.csparam record={record}
.csparam period={1/fs}
.csparam supply={vdd}
.csparam halfsupply={vdd/2}
.csparam topology_high={topology_high}
.csparam topology_low={topology_low}

vdd vdd 0 {vdd}
* The controller is its RTL in Icarus, which keeps every clock event on the RTL's edge at no cost in
* time points. The controller bench holds the synthesised controller to the same timing at every corner.
xdut vin vout testbus clk rst_n scan_clk scan_in scan_load start clock reset_n shift_clock shift_in shift_load
+ start_core va_high va_low vb_high vb_low run reset lowpass highpass bandpass notch_bandpass notch_highpass
+ notch_lowpass cn f0_0 f0_1 f0_2 f0_3 q_0 q_1 q_2 sel_vout sel_va sel_vb sel_vcm sel_monitor vdd 0 nikgic_analog
xcontrol clock reset_n shift_clock shift_in shift_load start_core va_high va_low vb_high vb_low scan_out run reset
+ lowpass highpass bandpass notch_bandpass notch_highpass notch_lowpass cn f0_0 f0_1 f0_2 f0_3 q_0 q_1 q_2 sel_vout
+ sel_va sel_vb sel_vcm sel_monitor vdd 0 controller_cosim
.model controller_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/controller_cosim.vvp"]

* signal held above vcm, the sequencer's input switch makes the step
vsource source 0 {vdd/2+step}
rsource source vin 1k
cvin vin 0 2p

* clock and control pins, 1 kohm drivers with real edges into 2 pF pads
vclk clksource 0 pulse(0 {vdd} 0 5n 5n {0.5/fs-5n} {1/fs})
rclk clksource clk 1k
cclk clk 0 2p
vrst rstsource 0 pwl(0 0 5u 0 5.01u {vdd})
rrst rstsource rst_n 1k
crst rst_n 0 2p
vstart startsource 0 pwl(0 0 {start_time} 0 {start_time+10n} {vdd} {start_time+70u} {vdd} {start_time+70.01u} 0)
rstart startsource start 1k
cstart start 0 2p

* Scan word 000000010001 and the two topology bits, msb first: status slot, test mode 0, bus select 0,
* q code 1, f0 code 1. Fourteen scan_clk edges from 11 to 37 us shift it in, and scan_load copies it
* to the shadow register at 38.5 us while scan_clk is low. The load acts before start does, and is
* not read back, since the filter bench reads back at every corner.
vscanclk scanclksource 0 pulse(0 {vdd*scan} {10u+tbit/2} 5n 5n {tbit/2-5n} {tbit} 14)
rscanclk scanclksource scan_clk 1k
cscanclk scan_clk 0 2p
vscanin scaninsource 0 pwl(0 0 24u 0 24.01u {vdd*scan} 26u {vdd*scan} 26.01u 0 32u 0 32.01u {vdd*scan} 34u {vdd*scan}
+ 34.01u {vdd*scan*topology_high} 36u {vdd*scan*topology_high} 36.01u {vdd*scan*topology_low} 38u {vdd*scan*topology_low} 38.01u 0)
rscanin scaninsource scan_in 1k
cscanin scan_in 0 2p
vload loadsource 0 pwl(0 0 38.5u 0 38.51u {vdd*scan} 39.5u {vdd*scan} 39.51u 0)
rload loadsource scan_load 1k
cload scan_load 0 2p
cscanout scan_out 0 2p

* The upset. A kit pfet holds node b at vdd for four clock periods, from two clock periods after
* run rises, and leaves va at vss and vb at vdd. With rail=0 a kit nfet holds b at vss instead,
* which does not latch at ff_hot, since the off lvt pfets of the reset switch and the trim selector
* leak about 0.5 uA from va into b there against the few nA that y4 draws back.
* The upset is timed on the running time, run's charge into a capacitor at 1 V a ms, so it follows
* the release at every corner and does not come again after the reset.
.param rail=1
grunning 0 running run 0 {1e-9/vdd}
crunning running 0 1p
bupset upset 0 v=min(max((v(running)*1e-3 - {upset_delay})*1e7, 0), 1)*min(max(({upset_delay+upset_length} - v(running)*1e-3)*1e7, 0), 1)
bupsethigh upset_high 0 v={vdd}*(1 - {rail}*v(upset))
bupsetlow upset_low 0 v={vdd*(1-rail)}*v(upset)
xupsethigh xdut.b upset_high vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xupsetlow xdut.b upset_low 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* loads, output pin and tester pad
cvout vout 0 2p
ctestbus testbus 0 10p

* klu makes the run twice as fast, and the shunt gives the series mim nodes of the q bank a dc path.
.options klu rshunt=1e12 method=trap

.save v(xdut.va) v(xdut.vb) v(run) v(upset)
.save v(va_high) v(va_low) v(vb_high) v(vb_low)
.save v(lowpass) v(highpass) v(bandpass) v(notch_bandpass) v(notch_highpass)
.save v(notch_lowpass) v(cn) v(f0_0) v(f0_1) v(f0_2) v(f0_3)
.save v(q_0) v(q_1) v(q_2) v(sel_vout) v(sel_va) v(sel_vb) v(sel_vcm)
.save v(sel_monitor)
.control
option reltol=$&reltol
tran $&timestep $&record 0 $&timestep
rusage trantime tranpoints
let failed = 0
let latched_check_errors = 0

* the upset, from its drive
let upset_start = -1
let upset_end = -1
meas tran upset_start when v(upset)=0.5 rise=1
meas tran upset_end when v(upset)=0.5 fall=1 from=$&upset_start
if upset_start lt 0
  echo measure upset_start failed
  let failed = failed + 1
end
if upset_end lt 0
  echo measure upset_end failed
  let failed = failed + 1
end
if failed gt 0
  quit 1
end

* decoder levels at the upset against the word
* named apart from the decoder's nets, which are vectors of this plot
let word_notch = (1 - topology_high)*(1 - topology_low)
let word_highpass = (1 - topology_high)*topology_low
let word_bandpass = topology_high*(1 - topology_low)
let word_lowpass = topology_high*topology_low
compose level values 0 0 0 0 0 0 0 1 0 0 0 1 0 0 0 0 0 0 0
let level[0] = word_lowpass
let level[1] = word_highpass
let level[2] = word_bandpass
let level[3] = word_notch + word_bandpass
let level[4] = word_notch + word_highpass
let level[5] = word_notch + word_lowpass
let level[6] = 1 - word_lowpass
let bit = 0
foreach net lowpass highpass bandpass notch_bandpass notch_highpass notch_lowpass cn f0_0 f0_1 f0_2 f0_3 q_0 q_1 q_2 sel_vout sel_va sel_vb sel_vcm sel_monitor
  let decoded = -1
  meas tran decoded find v($net) at=$&upset_start
  if decoded lt -0.5
    echo measure decoded $net failed
    let failed = failed + 1
  end
  let high = decoded gt halfsupply
  if high ne level[bit]
    echo decoder level $net does not match the word
    let latched_check_errors = latched_check_errors + 1
  end
  let bit = bit + 1
end

let running = -1
meas tran running find v(run) at=$&upset_start
if running lt -0.5
  echo measure running failed
  let failed = failed + 1
end
if running lt halfsupply
  echo the filter was not running at the upset
  let latched_check_errors = latched_check_errors + 1
end

* A latch is va and vb both within 0.1 V of opposite rails. It is sampled in the middle of each half
* clock period, since each phase edge kicks va and vb for a few ns. It counts only if it holds in both
* halves of the clock period that starts two periods after the upset ends, and it starts where va and
* vb first reached the rails.
let near_high = supply - 0.1
let latched = (v(xdut.va) gt near_high)*(v(xdut.vb) lt 0.1) + (v(xdut.va) lt 0.1)*(v(xdut.vb) gt near_high)
let latch_check = upset_end + 2*period
let first_half = latch_check + period/4
let second_half = latch_check + 3*period/4
let holding_first = -1
let holding_second = -1
meas tran holding_first find latched at=$&first_half
meas tran holding_second find latched at=$&second_half
if holding_first lt -0.5
  echo measure holding_first failed
  let failed = failed + 1
end
if holding_second lt -0.5
  echo measure holding_second failed
  let failed = failed + 1
end
let holding = holding_first*holding_second
let latch_start = -1
let run_fall = -1
let run_rise = -1
if holding lt 0.5
  echo no latch was made, va and vb were not within 0.1 V of opposite rails two clock periods after the upset
  let latched_check_errors = latched_check_errors + 1

  * where va and vb were, and whether the sequencer reset the filter all the same
  meas tran va_first find v(xdut.va) at=$&first_half
  meas tran vb_first find v(xdut.vb) at=$&first_half
  meas tran va_second find v(xdut.va) at=$&second_half
  meas tran vb_second find v(xdut.vb) at=$&second_half
  meas tran reset_unlatched when v(run)=$&halfsupply fall=1 from=$&upset_start
else
  meas tran latch_start when latched=0.5 rise=1 from=$&upset_start
  if latch_start lt 0
    echo measure latch_start failed
    let failed = failed + 1
  else
    meas tran run_fall when v(run)=$&halfsupply fall=1 from=$&latch_start
  end
  if run_fall lt 0
    echo the sequencer did not reset the latched filter
    let latched_check_errors = latched_check_errors + 1
  else
    meas tran run_rise when v(run)=$&halfsupply rise=1 from=$&run_fall

    * held from the check to the reset in every half period, and not reset before two periods of f0
    let before_reset = run_fall - 5e-6
    let sample_time = first_half
    let breaks = 0
    while sample_time lt before_reset
      let held = -1
      meas tran held find latched at=$&sample_time
      if held lt -0.5
        echo measure held failed
        let failed = failed + 1
      end
      if held lt 0.5
        let breaks = breaks + 1
      end
      let sample_time = sample_time + period/2
    end
    print breaks
    if breaks gt 0
      echo the filter left the latch before the reset
      let latched_check_errors = latched_check_errors + 1
    end
    if run_fall - latch_start lt 32*period
      echo the sequencer reset the filter before two periods of f0
      let latched_check_errors = latched_check_errors + 1
    end
  end
end

if holding gt 0.5
  if run_rise lt 0
    echo the filter did not run again
    let latched_check_errors = latched_check_errors + 1
  else
    let latched_recovery_us = (run_rise - latch_start)*1e6
    print latched_recovery_us

    * running again to the end of the record, off the rails and not latched
    let end_time = record - 1e-6
    let run_end = -1
    let va_end = -1
    let vb_end = -1
    let relatched = -1
    meas tran run_end find v(run) at=$&end_time
    meas tran va_end find v(xdut.va) at=$&end_time
    meas tran vb_end find v(xdut.vb) at=$&end_time
    meas tran relatched max latched from=$&run_rise to=$&record
    if run_end lt halfsupply
      echo the filter was reset again
      let latched_check_errors = latched_check_errors + 1
    end
    let off_low = 0.35
    let off_high = supply - 0.35
    if va_end lt off_low
      echo va is at a rail at the end of the record
      let latched_check_errors = latched_check_errors + 1
    end
    if va_end gt off_high
      echo va is at a rail at the end of the record
      let latched_check_errors = latched_check_errors + 1
    end
    if vb_end lt off_low
      echo vb is at a rail at the end of the record
      let latched_check_errors = latched_check_errors + 1
    end
    if vb_end gt off_high
      echo vb is at a rail at the end of the record
      let latched_check_errors = latched_check_errors + 1
    end
    if relatched ne 0
      echo the filter latched again after the reset
      let latched_check_errors = latched_check_errors + 1
    end
  end
end
print latched_check_errors
wrdata record.dat v(xdut.va) v(xdut.vb) v(run) v(upset) v(va_high) v(va_low) v(vb_high) v(vb_low)
if failed gt 0
  quit 1
end
.endc
.end
