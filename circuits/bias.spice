.subckt bias ibias_a ibias_b ibias_vcm monitor isense vdd vss
* beta multiplier, 100 nA a branch at tt
* weak inversion sets I = n UT ln(8) / R, near 67 mV across the resistor
xnunit nleft ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, weak inversion, long for matching
xnunitcas ngate ngate nleft vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt self-cascode, holds the unit drain near 0.13 V
xnwide1 nright ngate rtop vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight units, ratio 8
xnwide2 nright ngate rtop vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnwide3 nright ngate rtop vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnwide4 nright ngate rtop vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnwide5 nright ngate rtop vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnwide6 nright ngate rtop vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnwide7 nright ngate rtop vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnwide8 nright ngate rtop vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnwidecas pgate ngate nright vss sky130_fd_pr__nfet_01v8_lvt w=128 l=1 ad=37.12 as=37.12 pd=256.58 ps=256.58 $ eight cascodes, drains of both sides match
xres1 rtop res1 vss sky130_fd_pr__res_high_po w=0.35 l=83 $ 669 kohm in eight segments
xres2 res1 res2 vss sky130_fd_pr__res_high_po w=0.35 l=83
xres3 res2 res3 vss sky130_fd_pr__res_high_po w=0.35 l=83
xres4 res3 res4 vss sky130_fd_pr__res_high_po w=0.35 l=83
xres5 res4 res5 vss sky130_fd_pr__res_high_po w=0.35 l=83
xres6 res5 res6 vss sky130_fd_pr__res_high_po w=0.35 l=83
xres7 res6 res7 vss sky130_fd_pr__res_high_po w=0.35 l=83
xres8 res7 vss vss sky130_fd_pr__res_high_po w=0.35 l=83
* the regular pfet has about 0.5 V more threshold than its lvt cascode, so one
* gate line biases both and holds every mirror drain without a cascode bias branch
xpleft pleft pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit, 100 nA
xpleftcas ngate pgate pleft vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt self-cascode
xpright pright pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprightcas pgate pgate pright vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpgatecap pgate vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, holds the mirror gates to vdd on steps and on the ramp, bottom plate on vdd
* start-up
* with no current ngate is low, so the pull-up charges start to pgate and the kick
* device sinks current from the mirror. Once running, pgate minus ngate is below the
* pfet threshold and the pull-down holds start at vss, so the kick draws no current.
xstartup start ngate pgate vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-up, a few pA once running
xstartdown start ngate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-down, sinks up to 5 nA once running
xstartkick pgate start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick
* outputs, one unit each, 100 nA into diodes of one unit
xmirrora mirror_a pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascodea ibias_a pgate mirror_a vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirrorb mirror_b pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascodeb ibias_b pgate mirror_b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirrorvcm mirror_vcm pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascodevcm ibias_vcm pgate mirror_vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* monitor, one unit into a diode of its own so the test bus load stays off the core
xmirrormonitor mirror_monitor pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascodemonitor monitor pgate mirror_monitor vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmonitordiode monitor monitor vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 0.53 V at 100 nA
* rail detector, two units of 4/20 in series give about 10 nA. A narrow device does not
* scale, 0.42/20 gave 15 nA against the 2 nA of its ratio.
xmirrorsense1 mirror_sense pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit width, 20 um is the longest model
xmirrorsense2 isense pgate mirror_sense vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwirepgate pgate vss 5f $ wire
cwirengate ngate vss 5f $ wire
cwirestart start vss 2f $ wire
.ends bias
