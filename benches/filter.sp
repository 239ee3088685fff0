nikgic step response, code 1, bandpass, q code 1
.include ../circuits/nikgic.spice
.include ../circuits/gic.spice

.param fs=32k
.param step=0.1
.param tbit=2u
* Between the clock edges every node has settled, so the step may grow to 1 us there. At tt that gave
* the same power, release and read-back as 0.5 us with 12 % fewer time points.
.param timestep=1u
.csparam timestep={timestep}
.csparam halfsupply={vdd/2}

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

* scan word 01011001000110, msb first: status slot, test mode 1, bus select 3 (vb), q code 1, f0 code 1, bandpass.
* Fourteen edges shift it in, scan_load copies it to the shadow register, the edge at 39 us captures the shadow
* for read-back while scan_load is still high, and thirteen more edges shift it out on scan_out.
vscanclk scanclksource 0 pulse(0 {vdd} {10u+tbit/2} 5n 5n {tbit/2-5n} {tbit} 28)
rscanclk scanclksource scan_clk 1k
cscanclk scan_clk 0 2p
vscanin scaninsource 0 pwl(0 0 10u 0
+ 10.01u {vdd*0} 12u {vdd*0} 12.01u {vdd*1} 14u {vdd*1} 14.01u {vdd*0} 16u {vdd*0} 16.01u {vdd*1}
+ 18u {vdd*1} 18.01u {vdd*1} 20u {vdd*1} 20.01u {vdd*0} 22u {vdd*0} 22.01u {vdd*0} 24u {vdd*0}
+ 24.01u {vdd*1} 26u {vdd*1} 26.01u {vdd*0} 28u {vdd*0} 28.01u {vdd*0} 30u {vdd*0} 30.01u {vdd*0}
+ 32u {vdd*0} 32.01u {vdd*1} 34u {vdd*1} 34.01u {vdd*1} 36u {vdd*1} 36.01u {vdd*0} 38u {vdd*0})
rscanin scaninsource scan_in 1k
cscanin scan_in 0 2p
vload loadsource 0 pwl(0 0 38.5u 0 38.51u {vdd} 39.5u {vdd} 39.51u 0)
rload loadsource scan_load 1k
cload scan_load 0 2p
cscanout scan_out 0 2p

* Across a clock edge the solver took steps of 1 to 3 ns, in which flops of the scan register passed a bit
* through two stages, or changed state with their clock steady, and which bits went wrong moved with the
* step. These sources force a time point every 200 ps from 3 to 11 ns after each scan_clk rise and each
* scan_load edge, where the buffered edges and the load clock reach the flops (7.5 to 7.7 ns at tt).
* The solver cuts its step after each breakpoint, so the points cost about four steps each.
.subckt points gnd t=0
vpoints p gnd pulse(0 1 {t+3n} 200p 200p 200p 800p 10)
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

* At ss_cold the solver flipped a flop of the reset count without points at clk, and the filter was
* released four periods late. The same points after every clk rise up to the release keep it on time.
xclockpoints0 0 points t=0u
xclockpoints1 0 points t=31.25u
xclockpoints2 0 points t=62.5u
xclockpoints3 0 points t=93.75u
xclockpoints4 0 points t=125u
xclockpoints5 0 points t=156.25u
xclockpoints6 0 points t=187.5u
xclockpoints7 0 points t=218.75u
xclockpoints8 0 points t=250u
xclockpoints9 0 points t=281.25u
xclockpoints10 0 points t=312.5u
xclockpoints11 0 points t=343.75u
xclockpoints12 0 points t=375u
xclockpoints13 0 points t=406.25u

* loads, output pin and tester pad
cvout vout 0 2p
ctestbus testbus 0 10p

* klu makes the run twice as fast, and the shunt gives the series mim nodes of the q bank a dc path.
* The default reltol here is the whole circuit's affordable setting. Its f0 and Q wander with the
* step, so the filter bench takes them from the core record at the converged setting.
* bypass is left off because it corrupted a shadow flop of the scan register in this run.
.options klu rshunt=1e12

.save v(testbus) v(xdut.xanalog.vb) v(xdut.xanalog.vcm) v(xdut.run) v(vdd) i(vdd) v(scan_out)
.control
tran $&timestep 2.7m 0 $&timestep
let failed = 0

* read-back, one bit before each shift edge
compose word values 0 1 0 1 1 0 0 1 0 0 0 1 1 0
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

let supply = 1e99
meas tran supply avg i(vdd) from=0.7m to=2.7m
let level = 1e99
meas tran level avg v(vdd) from=0.7m to=2.7m
if supply = 1e99
  echo measure power_uw failed
  let failed = failed + 1
end
if level = 1e99
  echo measure power_uw failed
  let failed = failed + 1
end
let power_uw = -supply*level*1e6
print power_uw
wrdata record.dat v(testbus) v(xdut.xanalog.vb) v(xdut.xanalog.vcm) v(xdut.run)
if failed > 0
  quit 1
end
.endc
.end
