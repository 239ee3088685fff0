set liberty $::env(LIBERTY)

yosys read_slang rtl/scan_register.sv rtl/decoder.sv rtl/sequencer.sv rtl/controller.sv --top controller
yosys synth -flatten -top controller
yosys dfflibmap -liberty $liberty -dont_use *lpflow*
yosys abc -liberty $liberty -dont_use *lpflow*
yosys opt_clean -purge
# the load clock drives fourteen clock pins, so the and2 that makes it is the strongest
yosys select -set load_gate w:scan.load_clock %x1 t:sky130_fd_sc_hd__and2_* %i
yosys select -assert-count 1 @load_gate
yosys chtype -set sky130_fd_sc_hd__and2_4 @load_gate
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
yosys stat -liberty $liberty
yosys write_json build/controller.json
yosys write_verilog -noattr build/controller.v
