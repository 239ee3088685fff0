.subckt selector common one two sel vdd vss size=1
xinvp selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static level, least area
xinvn selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* A regular gate of these widths is 662 kohm at mid-rail at ss_cold, and behind a code-1 bank that
* lag broke both ota loops. The lvt devices give 30.6 kohm there. The lvt pfet's shortest length is 0.35 um.
xonen common sel one vss sky130_fd_pr__nfet_01v8_lvt w={0.42*size} l=0.15 ad={0.122*size} as={0.122*size} pd={0.84*size+0.58} ps={0.84*size+0.58} $ size scales with the capacitance switched
xonep common selb one vdd sky130_fd_pr__pfet_01v8_lvt w={0.84*size} l=0.35 ad={0.244*size} as={0.244*size} pd={1.68*size+0.58} ps={1.68*size+0.58}
xtwon common selb two vss sky130_fd_pr__nfet_01v8_lvt w={0.42*size} l=0.15 ad={0.122*size} as={0.122*size} pd={0.84*size+0.58} ps={0.84*size+0.58}
xtwop common sel two vdd sky130_fd_pr__pfet_01v8_lvt w={0.84*size} l=0.35 ad={0.244*size} as={0.244*size} pd={1.68*size+0.58} ps={1.68*size+0.58}
.ends selector
