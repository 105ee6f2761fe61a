PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/home
CONFIG := signoff/sustrio.toml

LEAVES := lna tripler lo_amp mixer ota ifamp detector test_switch bias
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
DRAWN := $(LEAVES:%=build/schematics/%.sch) build/schematics/ota.sym

.PHONY: all netlists schematics channel sim test signoff clean

all: netlists $(DRAWN)

netlists: $(NETLISTS) $(DRAWN)

# leaf schematics come from the device tables; the committed copies must match
build/schematics/%.sch: schematics/%.py scripts/schematic.py
	python3 scripts/schematic.py $< build/schematics

build/schematics/ota.sym: build/schematics/ota.sch

schematics: $(DRAWN)
	cp $(DRAWN) xschem/

# xschem runs that start together need their own HOME with a .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/coil.sym xschem/ota.sym
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o build/xschem -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

channel: netlists
	signoff sim $(CONFIG) channel --corner tt

sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

build/.pydeps:
	@mkdir -p build
	python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check pytest numpy
	@touch $@

test: build/.pydeps
	python3 -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build
