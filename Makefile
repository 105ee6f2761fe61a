PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/home
CONFIG := signoff/sustrio.toml

LEAVES := lna tripler lo_amp mixer ota ifamp_fb ifamp detector test_switch bias
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists channel sim crossed test signoff clean

all: netlists

netlists: $(NETLISTS)

# xschem runs that start together need their own HOME with a .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/coil.sym xschem/ota.sym xschem/ifamp_fb.sym xschem/ota.sch xschem/ifamp_fb.sch
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o build/xschem -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

channel: netlists
	signoff sim $(CONFIG) channel --corner tt

sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

# crossings of process, supply and temperature, outside the locked corners
CROSSED_CORNERS := slow_cold_high,fast_hot_low,slow_hot_low,typical_cold_high,slow_bcs_cold,slow_bcs_hot,fast_wcs_cold,fast_wcs_hot
CROSSED_BENCHES := channel lochain bias_loops lna mixer ifamp_loop ifamp_startup ifamp_tone ifamp_servo detector

crossed: netlists
	signoff sim crossed/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --samples 0 --out build/crossed $(if $(JOBS),-j $(JOBS))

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
