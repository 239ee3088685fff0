.subckt railsense va vb isense va_high va_low vb_high vb_low vdd vss
* gate lines
xsinkdiode isense isense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ takes isense, about 10 nA at tt
xsourcefeed1 source_gate isense source_feed1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ four in series, a quarter of isense
xsourcefeed2 source_feed1 isense source_feed2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsourcefeed3 source_feed2 isense source_feed3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsourcefeed4 source_feed3 isense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsourcediode source_gate source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pfet gate line, one unit a source

* va high
* The follower takes an nfet vgs off va, so the sense pfet trips where its vsg less that vgs
* equals the distance from vdd, about 0.2 V. The two move together over process and temperature.
xvahighfollower vdd va va_shift va_shift sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ own p-well with body on source, short for a small gate on va
xvashiftsink1 va_shift isense va_shift_sink1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a quarter of isense
xvashiftsink2 va_shift_sink1 isense va_shift_sink2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvashiftsink3 va_shift_sink2 isense va_shift_sink3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvashiftsink4 va_shift_sink3 isense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvahighsense va_high_sense va_shift vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, sets the threshold
xvahighsink1 va_high_sense isense va_high_sink1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a quarter of isense
xvahighsink2 va_high_sink1 isense va_high_sink2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvahighsink3 va_high_sink2 isense va_high_sink3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvahighsink4 va_high_sink3 isense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvahighfirstp va_high_first va_high_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, limits the crowbar current on the slow sense edge
xvahighfirstn va_high_first va_high_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvahighsecondp va_high_second va_high_first vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 0.5 um, the 0.15 um pfet leaks 20 nA at ff_hot
xvahighsecondn va_high_second va_high_first vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvahighthirdp va_high va_high_second vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xvahighthirdn va_high va_high_second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* va low
* The pfet follower adds a vsg to va and the nfet shifter takes a vgs back off, so the sense
* nfet trips where two nfet vgs less a pfet vsg equal the distance from vss, about 0.2 V.
xvalowfollower vss va va_up va_up sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own n-well with body on source, 1 um square for a small gate on va
xvalowfollowersource va_up source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one unit, a quarter of isense
xvalowshifter vdd va_up va_down va_down sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ own p-well with body on source, its length sets the threshold
xvadownsink1 va_down isense va_down_sink1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a quarter of isense
xvadownsink2 va_down_sink1 isense va_down_sink2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvadownsink3 va_down_sink2 isense va_down_sink3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvadownsink4 va_down_sink3 isense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvalowsense va_low_sense va_down vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, sets the threshold
xvalowsource va_low_sense source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one unit, a quarter of isense
xvalowfirstp va_low_first va_low_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, limits the crowbar current
xvalowfirstn va_low_first va_low_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvalowsecondp va_low va_low_first vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xvalowsecondn va_low va_low_first vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vb high, as va
xvbhighfollower vdd vb vb_shift vb_shift sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ own p-well with body on source, short for a small gate on vb
xvbshiftsink1 vb_shift isense vb_shift_sink1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a quarter of isense
xvbshiftsink2 vb_shift_sink1 isense vb_shift_sink2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvbshiftsink3 vb_shift_sink2 isense vb_shift_sink3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvbshiftsink4 vb_shift_sink3 isense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvbhighsense vb_high_sense vb_shift vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, sets the threshold
xvbhighsink1 vb_high_sense isense vb_high_sink1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a quarter of isense
xvbhighsink2 vb_high_sink1 isense vb_high_sink2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvbhighsink3 vb_high_sink2 isense vb_high_sink3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvbhighsink4 vb_high_sink3 isense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvbhighfirstp vb_high_first vb_high_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, limits the crowbar current on the slow sense edge
xvbhighfirstn vb_high_first vb_high_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvbhighsecondp vb_high_second vb_high_first vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 0.5 um, the 0.15 um pfet leaks 20 nA at ff_hot
xvbhighsecondn vb_high_second vb_high_first vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvbhighthirdp vb_high vb_high_second vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xvbhighthirdn vb_high vb_high_second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vb low, as va
xvblowfollower vss vb vb_up vb_up sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own n-well with body on source, 1 um square for a small gate on vb
xvblowfollowersource vb_up source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one unit, a quarter of isense
xvblowshifter vdd vb_up vb_down vb_down sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ own p-well with body on source, its length sets the threshold
xvbdownsink1 vb_down isense vb_down_sink1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a quarter of isense
xvbdownsink2 vb_down_sink1 isense vb_down_sink2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvbdownsink3 vb_down_sink2 isense vb_down_sink3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvbdownsink4 vb_down_sink3 isense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvblowsense vb_low_sense vb_down vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, sets the threshold
xvblowsource vb_low_sense source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one unit, a quarter of isense
xvblowfirstp vb_low_first vb_low_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, limits the crowbar current
xvblowfirstn vb_low_first vb_low_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvblowsecondp vb_low vb_low_first vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xvblowsecondn vb_low vb_low_first vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

cwireisense isense vss 5f $ wire from the bias block
cwiresourcegate source_gate vss 5f $ wire
cwirevashift va_shift vss 2f $ wire
cwirevahighsense va_high_sense vss 2f $ wire
cwirevaup va_up vss 2f $ wire
cwirevadown va_down vss 2f $ wire
cwirevalowsense va_low_sense vss 2f $ wire
cwirevahigh va_high vss 5f $ wire to the controller
cwirevalow va_low vss 5f $ wire to the controller
cwirevbshift vb_shift vss 2f $ wire
cwirevbhighsense vb_high_sense vss 2f $ wire
cwirevbup vb_up vss 2f $ wire
cwirevbdown vb_down vss 2f $ wire
cwirevblowsense vb_low_sense vss 2f $ wire
cwirevbhigh vb_high vss 5f $ wire to the controller
cwirevblow vb_low vss 5f $ wire to the controller
.ends railsense
