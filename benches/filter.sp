nikgic step response, code 1, bandpass, q code 1
.include ../circuits/nikgic.spice
.include ../circuits/gic.spice

.param fs=32k
.param step=0.1
.param tbit=2u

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
vstart startsource 0 pwl(0 0 50u 0 50.01u {vdd} 120u {vdd} 120.01u 0)
rstart startsource start 1k
cstart start 0 2p

* scan word 01011001000110, msb first: status slot, test mode 1, bus select 3 (vb), q code 1, f0 code 1, bandpass
vscanclk scanclksource 0 pulse(0 {vdd} {10u+tbit/2} 5n 5n {tbit/2-5n} {tbit} 14)
rscanclk scanclksource scan_clk 1k
cscanclk scan_clk 0 2p
vscanin scaninsource 0 pwl(0 0 10u 0
+ 10.01u {vdd*0} 12u {vdd*0} 12.01u {vdd*1} 14u {vdd*1} 14.01u {vdd*0} 16u {vdd*0} 16.01u {vdd*1}
+ 18u {vdd*1} 18.01u {vdd*1} 20u {vdd*1} 20.01u {vdd*0} 22u {vdd*0} 22.01u {vdd*0} 24u {vdd*0}
+ 24.01u {vdd*1} 26u {vdd*1} 26.01u {vdd*0} 28u {vdd*0} 28.01u {vdd*0} 30u {vdd*0} 30.01u {vdd*0}
+ 32u {vdd*0} 32.01u {vdd*1} 34u {vdd*1} 34.01u {vdd*1} 36u {vdd*1} 36.01u {vdd*0} 38u {vdd*0})
rscanin scaninsource scan_in 1k
cscanin scan_in 0 2p
vload loadsource 0 pwl(0 0 42u 0 42.01u {vdd} 46u {vdd} 46.01u 0)
rload loadsource scan_load 1k
cload scan_load 0 2p

* loads, output pin and tester pad
cvout vout 0 2p
ctestbus testbus 0 10p

* klu makes the run twice as fast, and the shunt gives the series mim nodes of the q bank a dc path.
* bypass is left off because it corrupted a shadow flop of the scan register in this run.
.options klu rshunt=1e12

.save v(testbus) v(xdut.vb) v(xdut.vcm) v(xdut.run) v(vdd) i(vdd)
.control
tran 0.5u 2.7m 0 0.5u
let failed = 0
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
wrdata record.dat v(testbus) v(xdut.vb) v(xdut.vcm) v(xdut.run)
if failed > 0
  quit 1
end
.endc
.end
