PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
RTL := rtl/scan_register.sv rtl/decoder.sv rtl/sequencer.sv rtl/controller.sv
FLOW := scripts/logic_flow.sh scripts/logic_flow/config.mk scripts/logic_flow/controller.sdc scripts/logic_flow/figures.tcl
ROUTED := build/flow/results/sky130hd/controller/base/6_final.v

.PHONY: all setup logic logic-flow layout layout-png datasheet-plots filter convergence test signoff crossings latched-tone clean

# a flow whose figures fail leaves no routed netlist behind
.DELETE_ON_ERROR:

all: logic

# the synthesised netlist for the whole-circuit benches, the RTL for d_cosim, and the routed netlist that the logic bench also simulates
logic: build/controller.spice build/controller_cosim.vvp $(ROUTED)

build/controller.json: $(RTL) scripts/synthesize.tcl $(LIBERTY)
	mkdir -p build
	LIBERTY=$(LIBERTY) TMPDIR=/tmp yosys -q -l build/synthesize.log -c scripts/synthesize.tcl

build/controller.spice: build/controller.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py build/controller.json rtl/controller.sv $@

# the RTL for the benches that run it in ngspice's d_cosim
build/controller_cosim.vvp: $(RTL) benches/logic/controller_cosim.sv
	mkdir -p build
	iverilog -g2012 -s controller_cosim -o $@ benches/logic/controller_cosim.sv $(RTL)

# the controller through the stock OpenROAD flow into build/flow, about 2 minutes
logic-flow: $(ROUTED)

$(ROUTED): $(RTL) $(FLOW)
	SIGNOFF_DIR=build/flow scripts/logic_flow.sh

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

filter: setup logic layout
	signoff sim signoff/nikgic.toml filter --corner tt

test: setup logic
	$(PYTHON) -m pytest tests -q

signoff: logic layout
	signoff run signoff/nikgic.toml

layout: build/layout/f0bank.gds

build/layout/f0bank.gds: scripts/f0bank_layout.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../scripts/f0bank_layout.tcl </dev/null >magic.log 2>&1
	test -s $@

layout-png: doc/f0bank_layout.png

doc/f0bank_layout.png: build/layout/f0bank.gds scripts/f0bank_layout_png.py
	klayout -zz -rd gds=build/layout/f0bank.gds -rd png=$@ -r scripts/f0bank_layout_png.py

# the datasheet's plots, from the model at tt and the agreement bench's transistor records at every corner, outside CI
datasheet-plots: setup logic layout
	signoff sim signoff/nikgic.toml model --corner tt --out build/datasheet/model
	signoff sim signoff/nikgic.toml agreement --out build/datasheet/agreement
	PYTHONPATH=. $(PYTHON) scripts/datasheet_plots.py build/datasheet doc

# the core record at eighteen solver settings at tt and ss_cold, outside CI, about two hours on four cores
convergence: setup logic layout
	CONVERGENCE_WORKERS=2 signoff sim benches/convergence.toml convergence --corner tt --out build/convergence/tt & tt=$$!; \
	CONVERGENCE_WORKERS=2 signoff sim benches/convergence.toml convergence --corner ss_cold --out build/convergence/ss_cold & ss_cold=$$!; \
	status=0; wait $$tt || status=1; wait $$ss_cold || status=1; exit $$status

# each block's shortest bench at the eight crossings beyond the specification's corners, outside CI, about an hour on 8 cores
CROSSINGS := ss_cold_high,ss_hot_low,ss_hot_high,ff_hot_low,ff_cold_low,ff_cold_high,ss_cold_passives_low,ff_hot_passives_high
crossings: setup logic layout
	status=0; \
	signoff sim -j 3 benches/crossings.toml bias_startup ota vcm ota_loop railsense --corner $(CROSSINGS) --out build/crossings/small || status=1; \
	signoff sim -j 3 benches/crossings.toml filter --corner $(CROSSINGS) --out build/crossings/filter || status=1; \
	exit $$status

# a clipping highpass tone at f0 code 15 that must not trip the latch reset, outside CI, two to three hours
latched-tone: setup logic layout
	signoff sim benches/latched_tone.toml latched_tone --corner tt --out build/latched/tone

clean:
	rm -rf build
