nikgic recovery from the latched state, code 1, q code 1
.include ../circuits/nikgic.spice
.include ../circuits/gic.spice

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
.csparam timestep={timestep}
.csparam record={record}
.csparam period={1/fs}
.csparam supply={vdd}
.csparam halfsupply={vdd/2}
.csparam topology_high={topology_high}
.csparam topology_low={topology_low}

vdd vdd 0 {vdd}
xdut vin vout testbus clk rst_n scan_clk scan_in scan_load start scan_out vdd 0 nikgic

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

* Across a buffered scan edge the solver's steps of 1 to 3 ns let flops of the scan register pass a
* bit through two stages. These sources force a time point every 50 ps from 3 to 11 ns after each
* scan_clk rise and each scan_load edge, and lie past the record when nothing is shifted.
.subckt points gnd t=0
vpoints p gnd pulse(0 1 {t+3n} 50p 50p 50p 200p 40)
.ends points
xpoints11 0 points t={11u+(1-scan)}
xpoints13 0 points t={13u+(1-scan)}
xpoints15 0 points t={15u+(1-scan)}
xpoints17 0 points t={17u+(1-scan)}
xpoints19 0 points t={19u+(1-scan)}
xpoints21 0 points t={21u+(1-scan)}
xpoints23 0 points t={23u+(1-scan)}
xpoints25 0 points t={25u+(1-scan)}
xpoints27 0 points t={27u+(1-scan)}
xpoints29 0 points t={29u+(1-scan)}
xpoints31 0 points t={31u+(1-scan)}
xpoints33 0 points t={33u+(1-scan)}
xpoints35 0 points t={35u+(1-scan)}
xpoints37 0 points t={37u+(1-scan)}
xpoints38_5 0 points t={38.5u+(1-scan)}
xpoints39_5 0 points t={39.5u+(1-scan)}

* The upset. A kit pfet holds node b at vdd for four clock periods, from two clock periods after
* run rises, and leaves va at vss and vb at vdd. With rail=0 a kit nfet holds b at vss instead,
* which does not latch at ff_hot, since the off lvt pfets of the reset switch and the trim selector
* leak about 0.5 uA from va into b there against the few nA that y4 draws back.
* The upset is timed on the running time, run's charge into a capacitor at 1 V a ms, so it follows
* the release at every corner and does not come again after the reset.
.param rail=1
grunning 0 running xdut.run 0 {1e-9/vdd}
crunning running 0 1p
bupset upset 0 v=min(max((v(running)*1e-3 - {upset_delay})*1e7, 0), 1)*min(max(({upset_delay+upset_length} - v(running)*1e-3)*1e7, 0), 1)
bupsethigh upset_high 0 v={vdd}*(1 - {rail}*v(upset))
bupsetlow upset_low 0 v={vdd*(1-rail)}*v(upset)
xupsethigh xdut.b upset_high vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xupsetlow xdut.b upset_low 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Without forced points at clk the sequencer left its RTL in the solver. At tt it reset a held latch
* two clock periods late, and at ss_cold it released the filter four periods late and reset eight late.
* This source forces a time point every 50 ps from 3 to 11 ns after every clk rise, as the points above
* do for the scan edges. It makes each run about four times slower.
vclkpoints clkpoints 0 pwl(0 0
+ 3.00n 0 3.05n 1 3.10n 1 3.15n 0 3.20n 0 3.25n 1 3.30n 1 3.35n 0 3.40n 0 3.45n 1 3.50n 1 3.55n 0 3.60n 0 3.65n 1 3.70n 1 3.75n 0 3.80n 0 3.85n 1 3.90n 1 3.95n 0
+ 4.00n 0 4.05n 1 4.10n 1 4.15n 0 4.20n 0 4.25n 1 4.30n 1 4.35n 0 4.40n 0 4.45n 1 4.50n 1 4.55n 0 4.60n 0 4.65n 1 4.70n 1 4.75n 0 4.80n 0 4.85n 1 4.90n 1 4.95n 0
+ 5.00n 0 5.05n 1 5.10n 1 5.15n 0 5.20n 0 5.25n 1 5.30n 1 5.35n 0 5.40n 0 5.45n 1 5.50n 1 5.55n 0 5.60n 0 5.65n 1 5.70n 1 5.75n 0 5.80n 0 5.85n 1 5.90n 1 5.95n 0
+ 6.00n 0 6.05n 1 6.10n 1 6.15n 0 6.20n 0 6.25n 1 6.30n 1 6.35n 0 6.40n 0 6.45n 1 6.50n 1 6.55n 0 6.60n 0 6.65n 1 6.70n 1 6.75n 0 6.80n 0 6.85n 1 6.90n 1 6.95n 0
+ 7.00n 0 7.05n 1 7.10n 1 7.15n 0 7.20n 0 7.25n 1 7.30n 1 7.35n 0 7.40n 0 7.45n 1 7.50n 1 7.55n 0 7.60n 0 7.65n 1 7.70n 1 7.75n 0 7.80n 0 7.85n 1 7.90n 1 7.95n 0
+ 8.00n 0 8.05n 1 8.10n 1 8.15n 0 8.20n 0 8.25n 1 8.30n 1 8.35n 0 8.40n 0 8.45n 1 8.50n 1 8.55n 0 8.60n 0 8.65n 1 8.70n 1 8.75n 0 8.80n 0 8.85n 1 8.90n 1 8.95n 0
+ 9.00n 0 9.05n 1 9.10n 1 9.15n 0 9.20n 0 9.25n 1 9.30n 1 9.35n 0 9.40n 0 9.45n 1 9.50n 1 9.55n 0 9.60n 0 9.65n 1 9.70n 1 9.75n 0 9.80n 0 9.85n 1 9.90n 1 9.95n 0
+ 10.00n 0 10.05n 1 10.10n 1 10.15n 0 10.20n 0 10.25n 1 10.30n 1 10.35n 0 10.40n 0 10.45n 1 10.50n 1 10.55n 0 10.60n 0 10.65n 1 10.70n 1 10.75n 0 10.80n 0 10.85n 1 10.90n 1 10.95n 0
+ {1/fs} 0) r=0

* loads, output pin and tester pad
cvout vout 0 2p
ctestbus testbus 0 10p

* klu makes the run twice as fast, and the shunt gives the series mim nodes of the q bank a dc path.
* bypass is left off because it corrupted a shadow flop of the scan register in the filter bench.
* reltol stays at its default. With the clk points the release, the reset and the second run fall on
* the RTL's clock edges at tt, ss_cold and ff_hot. At 1e-4 the controller's transistor netlist loaded a
* wrong scan word with the scan points too, and without the clk points it released the filter three
* clock periods early and never reset a held latch.
.options klu rshunt=1e12 method=trap

.save v(xdut.va) v(xdut.vb) v(xdut.run) v(upset)
.save v(xdut.va_high) v(xdut.va_low) v(xdut.vb_high) v(xdut.vb_low)
.save v(xdut.lowpass) v(xdut.highpass) v(xdut.bandpass) v(xdut.notch_bandpass) v(xdut.notch_highpass)
.save v(xdut.notch_lowpass) v(xdut.cn) v(xdut.f0_0) v(xdut.f0_1) v(xdut.f0_2) v(xdut.f0_3)
.save v(xdut.q_0) v(xdut.q_1) v(xdut.q_2) v(xdut.sel_vout) v(xdut.sel_va) v(xdut.sel_vb) v(xdut.sel_vcm)
.save v(xdut.sel_monitor)
.control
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
let notch = (1 - topology_high)*(1 - topology_low)
let highpass = (1 - topology_high)*topology_low
let bandpass = topology_high*(1 - topology_low)
let lowpass = topology_high*topology_low
compose level values 0 0 0 0 0 0 0 1 0 0 0 1 0 0 0 0 0 0 0
let level[0] = lowpass
let level[1] = highpass
let level[2] = bandpass
let level[3] = notch + bandpass
let level[4] = notch + highpass
let level[5] = notch + lowpass
let level[6] = 1 - lowpass
let bit = 0
foreach net lowpass highpass bandpass notch_bandpass notch_highpass notch_lowpass cn f0_0 f0_1 f0_2 f0_3 q_0 q_1 q_2 sel_vout sel_va sel_vb sel_vcm sel_monitor
  let decoded = -1
  meas tran decoded find v(xdut.$net) at=$&upset_start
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
meas tran running find v(xdut.run) at=$&upset_start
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
  meas tran reset_unlatched when v(xdut.run)=$&halfsupply fall=1 from=$&upset_start
else
  meas tran latch_start when latched=0.5 rise=1 from=$&upset_start
  if latch_start lt 0
    echo measure latch_start failed
    let failed = failed + 1
  else
    meas tran run_fall when v(xdut.run)=$&halfsupply fall=1 from=$&latch_start
  end
  if run_fall lt 0
    echo the sequencer did not reset the latched filter
    let latched_check_errors = latched_check_errors + 1
  else
    meas tran run_rise when v(xdut.run)=$&halfsupply rise=1 from=$&run_fall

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
    meas tran run_end find v(xdut.run) at=$&end_time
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
wrdata record.dat v(xdut.va) v(xdut.vb) v(xdut.run) v(upset) v(xdut.va_high) v(xdut.va_low) v(xdut.vb_high) v(xdut.vb_low)
if failed gt 0
  quit 1
end
.endc
.end
