# Dipsit: every step of the flow is a target (README, section Use)

PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TCLSH    ?= tclsh

.PHONY: all test test-tool check-sizes views signoff clean

all: views signoff

test: check-sizes test-tool

test-tool:
	$(TCLSH) tests/all.tcl

check-sizes:
	$(TCLSH) ./dipsit check-sizes --cell dipsit_ota --netlist cells/dipsit_ota.spice --sizes design/ota.sizes.tcl

views: build/layout/dipsit_ota.gds

build/layout/dipsit_ota.gds: layout/*.tcl design/ota.sizes.tcl cells/dipsit_ota.spice
	mkdir -p build/layout
	# a failed build leaves no stale view behind
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/views.tcl

signoff:
	signoff run signoff/dipsit.toml

clean:
	rm -rf build
