PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
RTL := rtl/scan_register.sv rtl/decoder.sv rtl/sequencer.sv rtl/controller.sv

.PHONY: all setup logic layout layout-png filter filter-step test signoff crossings clean

all: logic

logic: build/controller.spice

build/controller.json: $(RTL) scripts/synthesize.tcl $(LIBERTY)
	mkdir -p build
	LIBERTY=$(LIBERTY) TMPDIR=/tmp yosys -q -l build/synthesize.log -c scripts/synthesize.tcl

build/controller.spice: build/controller.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py build/controller.json rtl/controller.sv $@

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

# the filter bench at half its solver step, outside CI
filter-step: setup logic layout
	signoff sim signoff/nikgic.toml filter --corner tt --at timestep=2.5e-7

# each block's shortest bench at the crossings of the ranges, outside CI; about 20 minutes on 8 cores
crossings: setup logic layout
	status=0; for bench in bias_startup ota vcm ota_loop filter; do \
	  signoff sim benches/crossings.toml $$bench || status=1; done; exit $$status

clean:
	rm -rf build
