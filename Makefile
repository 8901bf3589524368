# skilta build and checks
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON ?= python3

SIZES := designs/chargeamp/sizes.json
SUBCELLS := chargeamp_ota chargeamp_fb chargeamp_tune
CELLS := $(SUBCELLS) chargeamp
SPICE := $(CELLS:%=designs/chargeamp/%.spice)
GDS := $(patsubst layout/%.tcl,build/gds/%.gds,$(wildcard $(CELLS:%=layout/%.tcl)))

.PHONY: all netlist layout chargeamp test clean

all: netlist layout

# Render the schematic netlists from the sizes
netlist: $(SPICE)

$(SPICE) &: $(SIZES) scripts/render_netlist.py
	$(PYTHON) scripts/render_netlist.py

# Draw each cell in Magic from the sizes, in a folder of its own
layout: $(GDS)

build/gds/%.gds: layout/%.tcl layout/draw.tcl $(SIZES)
	mkdir -p build/gds build/magic/$*
	rm -f $@
	cd build/magic/$* && SIZES=$(CURDIR)/$(SIZES) GDS_OUT=$(CURDIR)/$@ \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl < /dev/null > $(CURDIR)/build/magic/$*.log 2>&1 \
	  || { tail -40 $(CURDIR)/build/magic/$*.log; exit 1; }
	test -s $@

# The top cell reads the other three and their pins
build/gds/chargeamp.gds: layout/chargeamp.tcl layout/pins.py layout/draw.tcl $(SUBCELLS:%=build/gds/%.gds)
	$(PYTHON) layout/pins.py $(SUBCELLS:%=build/gds/%.gds) > build/gds/pins.tcl
	mkdir -p build/magic/chargeamp
	rm -f $@
	cd build/magic/chargeamp && PINS=$(CURDIR)/build/gds/pins.tcl GDS_DIR=$(CURDIR)/build/gds GDS_OUT=$(CURDIR)/$@ \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/chargeamp.tcl < /dev/null > $(CURDIR)/build/magic/chargeamp.log 2>&1 \
	  || { tail -40 $(CURDIR)/build/magic/chargeamp.log; exit 1; }
	test -s $@

# Build everything and run the sign-off
chargeamp: netlist layout
	signoff run signoff/chargeamp.toml

test:
	bash scripts/test.sh

clean:
	rm -rf build
