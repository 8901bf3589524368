# skilta build and checks
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON ?= python3
VENV := build/venv
SKILTA := $(VENV)/bin/skilta

SIZES := designs/chargeamp/sizes.json
SUBCELLS := chargeamp_ota chargeamp_fb chargeamp_tune
CELLS := $(SUBCELLS) chargeamp
SPICE := $(CELLS:%=designs/chargeamp/%.spice)
GDS := $(patsubst layout/%.tcl,build/gds/%.gds,$(wildcard $(CELLS:%=layout/%.tcl)))

.PHONY: all venv lut bench-lut derive netlist layout chargeamp test clean

all: venv netlist layout

# Install skilta and its test tools into a virtual environment
venv: $(SKILTA)

$(SKILTA): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

# Characterise both devices at three lengths and every corner
lut: $(SKILTA)
	$(SKILTA) lut --dev nfet_g5v0d10v5,pfet_g5v0d10v5 --L 1,2,4 --out build/lut

# Work through the first stage's budget chain, building the one table it reads when that is missing
TABLES ?= build/lut
derive: $(SKILTA)
	$(SKILTA) derive specs/chargeamp.toml --tables $(TABLES) --build

# Time the full build against one ngspice run for each point
bench-lut: $(SKILTA)
	$(VENV)/bin/python scripts/bench_lut.py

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
