.subckt vcm out ibias vdd vss
* divider, two equal lvt pfet diodes in strong inversion, each half in its own
* n-well with body to its source, so divider sits at vdd/2. It draws 44 nA at tt,
* 13 to 95 nA over the corners. A res_high_po divider at 0.1 uA would need 18 Mohm.
xdividertop1 upper1 divider vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ five in series, 100 um long
xdividertop2 upper2 divider upper1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdividertop3 upper3 divider upper2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdividertop4 upper4 divider upper3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdividertop5 divider divider upper4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdividerbottom1 lower1 vss divider divider sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdividerbottom2 lower2 vss lower1 divider sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdividerbottom3 lower3 vss lower2 divider sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdividerbottom4 lower4 vss lower3 divider sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdividerbottom5 vss vss lower4 divider sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* split filter capacitance, so divider follows vdd/2 on the supply ramp
xfiltertop divider vdd divider vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.4 pF to vdd, channel on divider
xfilterbottom vss divider vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.4 pF to vss
* follower, five-transistor ota in unity gain
xbiasdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes 100 nA from the bias block
xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=4 ad=1.86 as=1.86 pd=13.38 ps=13.38 $ tail 320 nA, 3.2 times the bias
xinput load divider tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ weak inversion for gm, large for offset
xfeedback out out tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloaddiode load load vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide, keeps load near vdd/2 for a small systematic offset
xload out load vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xdecouple1 out vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ eight cells, 20 pF in all
xdecouple2 out vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xdecouple3 out vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xdecouple4 out vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xdecouple5 out vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xdecouple6 out vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xdecouple7 out vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xdecouple8 out vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
cwireout out vss 10f $ wire
cwiredivider divider vss 3f $ wire
cwireload load vss 3f $ wire
.ends vcm
