.subckt gic vin vcm a b c va vb vout run reset lowpass highpass bandpass notch_bandpass notch_highpass notch_lowpass cn f0_0 f0_1 f0_2 f0_3 q_0 q_1 q_2 p1 p1b p2 p2b vdd vss
* input, vcm while in reset
xinput input vin vcm run vdd vss selector

* follower reset, no ota output ever tied to vcm
xreseta a vcm reset vdd vss switch
xresetb va b reset vdd vss switch
xresetc vb c reset vdd vss switch

* fixed elements
xy1 a va p1 p1b p2 p2b vdd vss bilinear
xy4 b vb p1 p1b p2 p2b vdd vss bilinear

* g3 serves as y2 or, in lowpass, as y8
xg3x g3x a c lowpass vdd vss selector
xg3y g3y vcm vb lowpass vdd vss selector
xg3 g3x g3y p1 p1b p2 p2b vdd vss bilinear

* g4 serves as y5 or y6
xg4y g4y input vcm notch_lowpass vdd vss selector
xg4 c g4y p1 p1b p2 p2b vdd vss bilinear

* bank 1 is always y3
xbank1 b va vcm f0_0 f0_1 f0_2 f0_3 vdd vss f0bank

* bank 2 serves as y2 in lowpass, otherwise as y7 or y8
xbank2top bank2top c a lowpass vdd vss selector
xbank2vb bank2bottom vb lowpass vdd vss switch
xbank2in bank2bottom input notch_highpass vdd vss switch
xbank2vcm bank2bottom vcm bandpass vdd vss switch
xbank2 bank2top bank2bottom vcm f0_0 f0_1 f0_2 f0_3 vdd vss f0bank

* lowpass trim on y3. In lowpass the stray on b raises f0 with nothing to cancel it,
* so four unit cells join bank 1 there. Otherwise the selector shorts them on va.
xtrimselect trimtop b va lowpass vdd vss selector
xtrim1 trimtop va sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ unit cell, sized by run on the extracted bank
xtrim2 trimtop va sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xtrim3 trimtop va sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xtrim4 trimtop va sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* q halves, across y3 in lowpass, otherwise on node a
xq1x q1x b a lowpass vdd vss selector
xq1in q1y input notch_bandpass vdd vss switch
xq1vcm q1y vcm highpass vdd vss switch
xq1va q1y va lowpass vdd vss switch
xq1 q1x q1y q_0 q_1 q_2 vcm p1 p1b p2 p2b vdd vss qhalf
xq2x q2x b a lowpass vdd vss selector
xq2in q2y input bandpass vdd vss switch
xq2vcm q2y vcm notch_highpass vdd vss switch
xq2va q2y va lowpass vdd vss switch
xq2 q2x q2y q_0 q_1 q_2 vcm p1 p1b p2 p2b vdd vss qhalf

* cn across y4 and y2 gives ota b feedback at half the phase rate
xcn4 b cn4 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01 $ 20 fF, moves f0 and q by under 0.01 %
xcn4switch cn4 vb cn vdd vss switch
xcn2 c cn2 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcn2switch cn2 vb cn vdd vss switch

* output, va in lowpass
xout vout va vb lowpass vdd vss selector

* dummy input and switch load on c, so that c carries what b carries
* b holds a second ota input and bank 1's top switches, sizes 1 to 8. c already holds two unit switches
* (g3 and bank 2), so three dummies of sizes 2, 4 and 8 bring it to 16 units against 15 on b.
* An input device's source and body sit on the tail, which follows its gate, so it loads its node
* little. The dummy copies that with source and body on c, in its own p-well as the pair has, and its
* drain on vdd, so its gate and source never differ and no channel path opens at any level of c.
xdummyinput vdd c c c sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pair size, regular threshold for 16 pA off-current at ff_hot
xdummyload2 dummyload2 c vcm vss vdd vss selector size=2
xdummyload4 dummyload4 c vcm vss vdd vss selector size=4
xdummyload8 dummyload8 c vcm vss vdd vss selector size=8

* With the drawn bank, b carries about 23 fF more than c at code 1 (strays bench, tt), the wire
* of bank 1's top plate. Bank 2 puts the same on c in lowpass alone, so this copy joins c in the others.
xdummywireselect dummywire vcm c lowpass vdd vss selector
xdummywire dummywire vss sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17 $ 22 fF

* wire on the signal nodes
cwirea a vss 5f
cwireb b vss 5f
cwirec c vss 5f
cwireva va vss 10f
cwirevb vb vss 10f
.ends gic
