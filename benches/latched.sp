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
.param upset=0.5m
.param record=2.1m
.csparam timestep={timestep}
.csparam record={record}
.csparam upset={upset}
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
vstart startsource 0 pwl(0 0 70u 0 70.01u {vdd} 140u {vdd} 140.01u 0)
rstart startsource start 1k
cstart start 0 2p

* scan word 010110010001 and the topology, msb first: status slot, test mode 1, bus select 3 (vb), q code 1, f0 code 1.
* Fourteen edges shift it in, scan_load copies it to the shadow register, the edge at 39 us captures the shadow
* for read-back while scan_load is still high, and thirteen more edges shift it out on scan_out.
vscanclk scanclksource 0 pulse(0 {vdd} {10u+tbit/2} 5n 5n {tbit/2-5n} {tbit} 28)
rscanclk scanclksource scan_clk 1k
cscanclk scan_clk 0 2p
vscanin scaninsource 0 pwl(0 0 10u 0
+ 10.01u {vdd*0} 12u {vdd*0} 12.01u {vdd*1} 14u {vdd*1} 14.01u {vdd*0} 16u {vdd*0} 16.01u {vdd*1}
+ 18u {vdd*1} 18.01u {vdd*1} 20u {vdd*1} 20.01u {vdd*0} 22u {vdd*0} 22.01u {vdd*0} 24u {vdd*0}
+ 24.01u {vdd*1} 26u {vdd*1} 26.01u {vdd*0} 28u {vdd*0} 28.01u {vdd*0} 30u {vdd*0} 30.01u {vdd*0}
+ 32u {vdd*0} 32.01u {vdd*1} 34u {vdd*1} 34.01u {vdd*topology_high} 36u {vdd*topology_high} 36.01u {vdd*topology_low} 38u {vdd*topology_low})
rscanin scaninsource scan_in 1k
cscanin scan_in 0 2p
vload loadsource 0 pwl(0 0 38.5u 0 38.51u {vdd} 39.5u {vdd} 39.51u 0)
rload loadsource scan_load 1k
cload scan_load 0 2p
cscanout scan_out 0 2p

* Across a clock edge the solver took steps of 1 to 3 ns, in which flops of the scan register passed a bit
* through two stages, or changed state with their clock steady, and which bits went wrong moved with the
* step. These sources force a time point every 50 ps from 3 to 11 ns after each scan_clk rise and each
* scan_load edge, where the buffered edges and the load clock reach the flops (7.5 to 7.7 ns at tt).
.subckt points gnd t=0
vpoints p gnd pulse(0 1 {t+3n} 50p 50p 50p 200p 40)
.ends points
xpoints11 0 points t=11u
xpoints13 0 points t=13u
xpoints15 0 points t=15u
xpoints17 0 points t=17u
xpoints19 0 points t=19u
xpoints21 0 points t=21u
xpoints23 0 points t=23u
xpoints25 0 points t=25u
xpoints27 0 points t=27u
xpoints29 0 points t=29u
xpoints31 0 points t=31u
xpoints33 0 points t=33u
xpoints35 0 points t=35u
xpoints37 0 points t=37u
xpoints38 0 points t=38.5u
xpoints39 0 points t=39u
xpoints39load 0 points t=39.5u
xpoints41 0 points t=41u
xpoints43 0 points t=43u
xpoints45 0 points t=45u
xpoints47 0 points t=47u
xpoints49 0 points t=49u
xpoints51 0 points t=51u
xpoints53 0 points t=53u
xpoints55 0 points t=55u
xpoints57 0 points t=57u
xpoints59 0 points t=59u
xpoints61 0 points t=61u
xpoints63 0 points t=63u
xpoints65 0 points t=65u

* The upset. A kit nfet drains node b for 20 us while the filter runs, which stands for a
* disturbance that pulls b to vss. Charge kicks of 1.8 pC on va and vb are taken up by the otas,
* and 10 pC on b is clamped by its junctions and rings out, but b held low for 20 us leaves the filter
* latched with va at vdd and vb at vss in every topology.
vupset upsetsource 0 pwl(0 0 {upset} 0 {upset+10n} {vdd} {upset+20u} {vdd} {upset+20.01u} 0)
rupset upsetsource upset_gate 1k
cupset upset_gate 0 2f
xupset xdut.b upset_gate 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* loads, output pin and tester pad
cvout vout 0 2p
ctestbus testbus 0 10p

* klu makes the run twice as fast, and the shunt gives the series mim nodes of the q bank a dc path.
* bypass is left off because it corrupted a shadow flop of the scan register in the filter bench.
.options klu rshunt=1e12

.save v(xdut.va) v(xdut.vb) v(xdut.run) v(scan_out) v(xdut.va_high) v(xdut.va_low) v(xdut.vb_high) v(xdut.vb_low)
.control
tran $&timestep $&record 0 $&timestep
let failed = 0

* read-back, one bit before each shift edge
compose word values 0 1 0 1 1 0 0 1 0 0 0 1 1 0
let word[12] = topology_high
let word[13] = topology_low
let scan_readback_errors = 0
let bit = 0
while bit lt 14
  let sample = 40.5e-6 + 2e-6*bit
  let readback = 1e99
  meas tran readback find v(scan_out) at=$&sample
  if readback = 1e99
    echo measure scan_readback_errors failed
    let failed = failed + 1
  end
  let high = readback gt halfsupply
  if high ne word[bit]
    let scan_readback_errors = scan_readback_errors + 1
  end
  let bit = bit + 1
end
print scan_readback_errors
if scan_readback_errors gt 0
  echo scan_out did not read back the word that was loaded
  let failed = failed + 1
end

* latched while va and vb are both within 0.1 V of opposite rails
let near_high = supply - 0.1
let latched = (v(xdut.va) gt near_high)*(v(xdut.vb) lt 0.1) + (v(xdut.va) lt 0.1)*(v(xdut.vb) gt near_high)
let latched_check_errors = 0

let running = -1
meas tran running find v(xdut.run) at=$&upset
if running lt halfsupply
  echo the filter was not running at the upset
  let latched_check_errors = latched_check_errors + 1
end

let latch_start = -1
let run_fall = -1
let run_rise = -1
meas tran latch_start when latched=0.5 rise=1 from=$&upset
if latch_start lt 0
  echo the filter did not latch
  let latched_check_errors = latched_check_errors + 1
else
  meas tran run_fall when v(xdut.run)=$&halfsupply fall=1 from=$&latch_start
end
if run_fall lt 0
  echo the sequencer did not reset the latched filter
  let latched_check_errors = latched_check_errors + 1
else
  meas tran run_rise when v(xdut.run)=$&halfsupply rise=1 from=$&run_fall

  * held until the reset, and not reset before two periods of f0
  let before_reset = run_fall - 5e-6
  let held = -1
  meas tran held find latched at=$&before_reset
  if held lt 0.5
    echo the filter left the latch before the reset
    let latched_check_errors = latched_check_errors + 1
  end
  if run_fall - latch_start lt 32*period
    echo the sequencer reset the filter before two periods of f0
    let latched_check_errors = latched_check_errors + 1
  end
end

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
print latched_check_errors
wrdata record.dat v(xdut.va) v(xdut.vb) v(xdut.run) v(xdut.va_high) v(xdut.vb_low)
if failed gt 0
  quit 1
end
.endc
.end
