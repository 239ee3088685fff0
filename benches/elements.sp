effective switched capacitance of a bilinear element and of a q half at every q code
.csparam vdd={vdd}
.param fs=32k
.param dv=0.02
.csparam fs={fs}
.csparam dv={dv}
* trap at reltol 1e-4 agrees with reltol 1e-5 (design notes, Solver convergence)
.param reltol=1e-4
.csparam reltol={reltol}
.csparam vntol={min(1e-6, reltol/100)}
vsupply vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 5n 5n {0.5/fs-5n} {1/fs})
xclock clk p1 p1b p2 p2b vdd 0 clockgen
vcm vcm 0 {vdd/2}
vy y 0 {vdd/2}

* each element twice, at plus and minus dv, so that charge injection cancels
vxp xp 0 {vdd/2+dv}
vxn xn 0 {vdd/2-dv}
vrp xp rp 0
vrn xn rn 0
xrp rp y p1 p1b p2 p2b vdd 0 bilinear
xrn rn y p1 p1b p2 p2b vdd 0 bilinear
vqp xp qp 0
vqn xn qn 0
xqp qp y q0 q1 q2 vcm p1 p1b p2 p2b vdd 0 qhalf
xqn qn y q0 q1 q2 vcm p1 p1b p2 p2b vdd 0 qhalf
vq0 q0 0 0
vq1 q1 0 0
vq2 q2 0 0
.options rshunt=1e12

* A bilinear element moves 2 c dv at each phase, four times c dv fs in all.
* The q half's design value is cr (code + 1)/16, taken against the simulated cr.
.control
option reltol=$&reltol vntol=$&vntol
let code = 0
let worst = 0
while code lt 8
  alter vq0 dc = vdd*(code%2)
  alter vq1 dc = vdd*(floor(code/2)%2)
  alter vq2 dc = vdd*(floor(code/4)%2)
  tran 0.1u 300u 0 0.1u
  let irp = 1e3
  let irn = 1e3
  let iqp = 1e3
  let iqn = 1e3
  meas tran irp avg i(vrp) from=100u to=300u
  meas tran irn avg i(vrn) from=100u to=300u
  meas tran iqp avg i(vqp) from=100u to=300u
  meas tran iqn avg i(vqn) from=100u to=300u
  if (irp gt 999) | (irn gt 999) | (iqp gt 999) | (iqn gt 999)
    echo "a measurement failed at q code $&code"
    quit 1
  end
  let cr = (irp-irn)/(8*fs*dv)
  let cq = (iqp-iqn)/(8*fs*dv)
  let error = 100*(cq/(cr*(code+1)/16) - 1)
  let cq_ff = cq*1e15
  echo "q code $&code cq_ff $&cq_ff error_pct $&error"
  if abs(error) gt abs(worst)
    let worst = error
  end
  if code eq 1
    let cr_ff = cr*1e15
    echo "cr_effective_ff = $&cr_ff"
    echo "qhalf_code1_error_pct = $&error"
  end
  let code = code + 1
end
echo "qhalf_worst_error_pct = $&worst"
.endc
.end
