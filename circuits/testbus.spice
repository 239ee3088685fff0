.subckt testbus pad vout va vb vcm monitor sel_vout sel_va sel_vb sel_vcm sel_monitor vdd vss
xvout vout bus sel_vout vdd vss switch
xva va bus sel_va vdd vss switch
xvb vb bus sel_vb vdd vss switch
xvcm vcm bus sel_vcm vdd vss switch
xmonitor monitor bus sel_monitor vdd vss switch
xisolate bus pad vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm, keeps the 10 pF pad off the ota output
cwire bus vss 10f
.ends testbus
