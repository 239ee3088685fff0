.subckt inputbuffer pad core vdd vss
* A pin driven through 1 kohm into its 2 pF pad rises in about 4 ns. Fed straight to fourteen
* clock pins, that edge loaded a wrong scan word at ss_cold and ff_hot, so every digital input is buffered.
xfirstp middle pad vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small, sees the slow pad edge
xfirstn middle pad vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsecondp core middle vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ four times, about 0.1 ns into the clock pins
xsecondn core middle vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
cwiremiddle middle vss 1f $ wire
cwirecore core vss 10f $ wire to the cells
.ends inputbuffer
