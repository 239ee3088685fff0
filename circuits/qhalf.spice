.subckt qhalf x y q0 q1 q2 vcm p1 p1b p2 p2b vdd vss
* fixed part, five cells in series
* Each active element's switched plates carry about 1.5 fF of gate junction and overlap, which
* moves charge with the element. Five cells in place of four take that back at q code 1.
xftopx ftop x p1 p1b vdd vss tgate
xfbottomy fbottom y p1 p1b vdd vss tgate
xftopy ftop y p2 p2b vdd vss tgate
xfbottomx fbottom x p2 p2b vdd vss tgate
xf1 ftop fmid1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ unit cell, so the ratio to cr holds at every corner
xf2 fmid1 fmid2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xf3 fmid2 fmid3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xf4 fmid3 fmid4 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xf5 fmid4 fbottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* bit 0, quarter unit
xsel0x x0 x vcm q0 vdd vss selector
xsel0y y0 y vcm q0 vdd vss selector
xtopx0 top0 x0 p1 p1b vdd vss tgate
xbottomy0 bottom0 y0 p1 p1b vdd vss tgate
xtopy0 top0 y0 p2 p2b vdd vss tgate
xbottomx0 bottom0 x0 p2 p2b vdd vss tgate
xc01 top0 mid01 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc02 mid01 mid02 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc03 mid02 mid03 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc04 mid03 bottom0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* bit 1, half unit
xsel1x x1 x vcm q1 vdd vss selector
xsel1y y1 y vcm q1 vdd vss selector
xtopx1 top1 x1 p1 p1b vdd vss tgate
xbottomy1 bottom1 y1 p1 p1b vdd vss tgate
xtopy1 top1 y1 p2 p2b vdd vss tgate
xbottomx1 bottom1 x1 p2 p2b vdd vss tgate
xc11 top1 mid11 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc12 mid11 bottom1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* bit 2, one unit
xsel2x x2 x vcm q2 vdd vss selector
xsel2y y2 y vcm q2 vdd vss selector
xtopx2 top2 x2 p1 p1b vdd vss tgate
xbottomy2 bottom2 y2 p1 p1b vdd vss tgate
xtopy2 top2 y2 p2 p2b vdd vss tgate
xbottomx2 bottom2 x2 p2 p2b vdd vss tgate
xc21 top2 bottom2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* bottom plates and series nodes to substrate, estimated
cwiref fbottom vss 1f
cwirefmid1 fmid1 vss 0.5f
cwirefmid2 fmid2 vss 0.5f
cwirefmid3 fmid3 vss 0.5f
cwirefmid4 fmid4 vss 0.5f
cwiremid01 mid01 vss 0.5f
cwiremid02 mid02 vss 0.5f
cwiremid03 mid03 vss 0.5f
cwiremid11 mid11 vss 0.5f
cwire0 bottom0 vss 1f
cwire1 bottom1 vss 1f
cwire2 bottom2 vss 1f
.ends qhalf
