f0 bank capacitance at every code and plate strays
.csparam vdd={vdd}
vsupply vdd 0 {vdd}
vvcm vcm 0 {vdd/2}
vtop top 0 dc {vdd/2} ac 1
vbottom bottom 0 dc {vdd/2} ac 0
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
xbank top bottom vcm s0 s1 s2 s3 vdd 0 f0bank

.control
save i(vtop) i(vbottom)
let omega = 2*pi*1k
let plates = vector(16)*0
let top_strays = vector(16)*0
let bottom_strays = vector(16)*0

* each code with the top plate driven, then the bottom plate
let code = 1
while code le 15
  let level0 = vdd*(code % 2)
  let level1 = vdd*(floor(code/2) % 2)
  let level2 = vdd*(floor(code/4) % 2)
  let level3 = vdd*(floor(code/8) % 2)
  alter vs0 dc = $&level0
  alter vs1 dc = $&level1
  alter vs2 dc = $&level2
  alter vs3 dc = $&level3

  alter vtop acmag = 1
  alter vbottom acmag = 0
  ac lin 1 1k 1k
  let across = imag(i(vbottom))/omega
  let top_total = -imag(i(vtop))/omega
  set across_value = "$&across"
  set top_value = "$&top_total"

  alter vtop acmag = 0
  alter vbottom acmag = 1
  ac lin 1 1k 1k
  let bottom_total = -imag(i(vbottom))/omega
  set bottom_value = "$&bottom_total"

  setplot const
  let plates[code] = $across_value
  let top_strays[code] = $top_value - $across_value
  let bottom_strays[code] = $bottom_value - $across_value
  let code = code + 1
end

let worst = 0
let code = 2
while code le 15
  let error = abs(plates[code]/(code*plates[1]) - 1)*100
  if error gt worst
    let worst = error
  end
  let code = code + 1
end

* a code 1 bank outside 1 to 4 pF means a run or a wiring failed
if (plates[1] lt 1p) | (plates[1] gt 4p)
  echo "code 1 capacitance out of range"
else
  let ratio_error_pct = worst
  let plate_code1_pf = plates[1]*1e12
  let plate_code15_pf = plates[15]*1e12
  let top_stray_code1_ff = top_strays[1]*1e15
  let top_stray_code15_ff = top_strays[15]*1e15
  let bottom_stray_code1_ff = bottom_strays[1]*1e15
  let bottom_stray_code15_ff = bottom_strays[15]*1e15
  print ratio_error_pct plate_code1_pf plate_code15_pf top_stray_code1_ff top_stray_code15_ff bottom_stray_code1_ff bottom_stray_code15_ff
end
.endc
.end
