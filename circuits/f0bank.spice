.subckt f0bank top bottom vcm s0 s1 s2 s3 vdd vss
* bit 0, 1 cu
xseltop0 top0 top vcm s0 vdd vss selector size=1 $ switches scale with the bit, so every bit settles alike
xselbottom0 bottom0 bottom vcm s0 vdd vss selector size=1
xcu0_0 top0 bottom0 f0unit

* bit 1, 2 cu
xseltop1 top1 top vcm s1 vdd vss selector size=2
xselbottom1 bottom1 bottom vcm s1 vdd vss selector size=2
xcu1_0 top1 bottom1 f0unit
xcu1_1 top1 bottom1 f0unit

* bit 2, 4 cu
xseltop2 top2 top vcm s2 vdd vss selector size=4
xselbottom2 bottom2 bottom vcm s2 vdd vss selector size=4
xcu2_0 top2 bottom2 f0unit
xcu2_1 top2 bottom2 f0unit
xcu2_2 top2 bottom2 f0unit
xcu2_3 top2 bottom2 f0unit

* bit 3, 8 cu
xseltop3 top3 top vcm s3 vdd vss selector size=8
xselbottom3 bottom3 bottom vcm s3 vdd vss selector size=8
xcu3_0 top3 bottom3 f0unit
xcu3_1 top3 bottom3 f0unit
xcu3_2 top3 bottom3 f0unit
xcu3_3 top3 bottom3 f0unit
xcu3_4 top3 bottom3 f0unit
xcu3_5 top3 bottom3 f0unit
xcu3_6 top3 bottom3 f0unit
xcu3_7 top3 bottom3 f0unit
.ends f0bank

.subckt f0unit top bottom
* 38 unit cells. 32 cr/pi is 40.7 cells of 50 fF against the simulated cr, but the extracted bank
* gives each cell about 2.9 fF more (m4 over its m3 bottom plate), and the strays on a and b lower f0
* by about 1 % more. 38 cells, with no remainder cell, put the bandpass f0 on the extracted bank
* at its design value.
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ unit cell, 50 fF
xc2 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc3 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc4 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc5 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc6 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc7 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc8 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc9 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc10 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc11 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc12 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc13 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc14 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc15 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc16 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc17 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc18 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc19 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc20 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc21 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc22 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc23 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc24 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc25 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc26 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc27 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc28 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc29 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc30 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc31 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc32 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc33 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc34 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc35 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc36 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc37 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc38 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
.ends f0unit
