# skilta build and checks
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON ?= python3

SIZES := designs/chargeamp/sizes.json
OTA_SPICE := designs/chargeamp/chargeamp_ota.spice
OTA_GDS := build/gds/chargeamp_ota.gds

.PHONY: all netlist layout chargeamp test clean

all: netlist layout

# Render the schematic netlist from the sizes
netlist: $(OTA_SPICE)

$(OTA_SPICE): $(SIZES) scripts/render_netlist.py
	$(PYTHON) scripts/render_netlist.py

# Draw the layout in Magic from the sizes
layout: $(OTA_GDS)

$(OTA_GDS): $(SIZES) $(wildcard layout/*.tcl)
	mkdir -p build/gds build/magic
	rm -f $(OTA_GDS)
	cd build/magic && SIZES=$(CURDIR)/$(SIZES) GDS_OUT=$(CURDIR)/$(OTA_GDS) \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/chargeamp_ota.tcl < /dev/null > $(CURDIR)/build/magic/chargeamp_ota.log 2>&1 \
	  || { tail -40 $(CURDIR)/build/magic/chargeamp_ota.log; exit 1; }
	test -s $(OTA_GDS)

# Build everything and run the sign-off
chargeamp: netlist layout
	signoff run signoff/chargeamp.toml

test:
	bash scripts/test.sh

clean:
	rm -rf build
