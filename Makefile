PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
RTL := rtl/scan_register.sv rtl/decoder.sv rtl/sequencer.sv rtl/controller.sv

.PHONY: all setup logic filter test signoff clean

all: logic

logic: build/controller.spice

build/controller.json: $(RTL) scripts/synthesize.tcl $(LIBERTY)
	mkdir -p build
	LIBERTY=$(LIBERTY) TMPDIR=/tmp yosys -q -l build/synthesize.log -c scripts/synthesize.tcl

build/controller.spice: build/controller.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py build/controller.json rtl/controller.sv $@

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

filter: setup logic
	signoff sim signoff/nikgic.toml filter --corner tt

test: setup logic
	$(PYTHON) -m pytest tests -q

signoff: logic
	signoff run signoff/nikgic.toml

clean:
	rm -rf build
