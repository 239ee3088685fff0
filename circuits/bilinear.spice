.subckt bilinear x y p1 p1b p2 p2b vdd vss
xtopx top x p1 p1b vdd vss tgate
xbottomy bottom y p1 p1b vdd vss tgate
xtopy top y p2 p2b vdd vss tgate
xbottomx bottom x p2 p2b vdd vss tgate

* cr of four unit cells, 200 fF
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ unit cell, 50 fF
xc2 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc3 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc4 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* wire and bottom plate to substrate, estimated
cwiretop top vss 1f
cwirebottom bottom vss 4f
.ends bilinear
