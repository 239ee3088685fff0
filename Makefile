PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
RTL := rtl/scan_register.sv rtl/decoder.sv rtl/sequencer.sv rtl/controller.sv

.PHONY: all setup logic logic-flow layout layout-png datasheet-plots filter filter-step test signoff crossings latched-tone clean

all: logic

logic: build/controller.spice

build/controller.json: $(RTL) scripts/synthesize.tcl $(LIBERTY)
	mkdir -p build
	LIBERTY=$(LIBERTY) TMPDIR=/tmp yosys -q -l build/synthesize.log -c scripts/synthesize.tcl

build/controller.spice: build/controller.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py build/controller.json rtl/controller.sv $@

# the controller through the stock OpenROAD flow, about 2 minutes
logic-flow:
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

# the filter bench at half its solver step, outside CI
filter-step: setup logic layout
	signoff sim signoff/nikgic.toml filter --corner tt --at timestep=2.5e-7

# each block's shortest bench at the crossings of the ranges, outside CI; about 20 minutes on 8 cores
crossings: setup logic layout
	status=0; for bench in bias_startup ota vcm ota_loop filter; do \
	  signoff sim benches/crossings.toml $$bench || status=1; done; exit $$status

# a clipping highpass tone at f0 code 15 that must not trip the latch reset, outside CI, two to three hours
latched-tone: setup logic layout
	signoff sim benches/latched_tone.toml latched_tone --corner tt --out build/latched/tone

clean:
	rm -rf build
