.subckt staticgate a b on onb vdd vss size=1
* A regular gate of these widths is 662 kohm at mid-rail at ss_cold, and behind a code-1 bank that
* lag broke both ota loops. The lvt devices give 30.6 kohm there. The lvt pfet's shortest length is 0.35 um.
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w={0.42*size} l=0.15 ad={0.122*size} as={0.122*size} pd={0.84*size+0.58} ps={0.84*size+0.58} $ narrowest lvt device with a model, scaled with the capacitance switched
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w={0.84*size} l=0.35 ad={0.244*size} as={0.244*size} pd={1.68*size+0.58} ps={1.68*size+0.58} $ twice the nmos, for equal resistance at vcm
.ends staticgate
