.subckt selector common one two sel vdd vss size=1
xinvp selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static level, least area
xinvn selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xone common one sel selb vdd vss staticgate size={size}
xtwo common two selb sel vdd vss staticgate size={size}
.ends selector
