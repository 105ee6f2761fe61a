PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/home
CONFIG := signoff/sustrio.toml

LEAVES := lna tripler lo_amp mixer ota ifamp_fb ifamp detector test_switch bias lo_loop
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
LAYOUT := build/layout/tripler.gds build/layout/lo_amp.gds
LOADS := build/subckt/mixer.spice build/subckt/detector.spice build/subckt/bias.spice build/subckt/lo_loop.spice
MODELS := $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))
PYTHON_EXE ?= python3

.PHONY: all netlists layout model channel sim crossed test signoff datasheet clean rtl

all: netlists model

netlists: $(NETLISTS) $(LOADS)

# xschem runs that start together need their own HOME with a .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/coil.sym xschem/ota.sym xschem/ifamp_fb.sym xschem/ota.sch xschem/ifamp_fb.sch
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o build/xschem -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

# The lochain bench's loads and bias as plain subcircuits, for signoff/lo_core.toml, which
# lists only the drawn cells.
build/subckt/%.spice: build/xschem/%.spice
	@mkdir -p build/subckt
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@

# the Verilog-A channel model, one module a block
model: $(MODELS)

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf -o $@ $<

layout: $(LAYOUT)

# Magic goes on after a Tcl error, so the script's last line is the proof that it ran through.
$(LAYOUT) &: layout/lo_core.tcl layout/extblock.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  layout/lo_core.tcl < /dev/null > build/layout/lo_core.log 2>&1
	@grep -q '^lo_core done$$' build/layout/lo_core.log || { grep -i error build/layout/lo_core.log; rm -f $(LAYOUT); exit 1; }
	$(PYTHON_EXE) layout/extblock.py $(LAYOUT)

channel: netlists layout
	signoff sim $(CONFIG) channel --corner tt

sim: netlists layout rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

# crossings of the specified ranges, outside the locked corners: the channel at the band edges and
# with the LO 3 dB low, each block's shortest bench (and the IF amplifier's distortion bench, sized at
# slow process, 1.14 V and 85 C) and the model
CROSSED_CORNERS := x01,x02,x03,x04,x05,x06,x07,x08,x09,x10,x11,x12,x13,x14,x15,x16
CROSSED_BENCHES := channel channel_57 channel_64 channel_lo3 lochain lochain_low lochain_high lochain_high_weak lo_loop_step bias_startup lna mixer ifamp_loop ifamp detector testmode lo_screen model

crossed: netlists layout model rtl
	signoff sim crossed/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --samples 0 --out build/crossed $(if $(JOBS),-j $(JOBS))

# the test port must read cleanly in every tool that takes it; the testmode bench runs its vvp
RTL := rtl/test_port.sv

rtl:
	@mkdir -p build/rtl
	verilator --lint-only -Wall $(RTL)
	iverilog -g2012 -Wall -o build/rtl/test_port.vvp $(RTL)
	yosys -q -l build/rtl/yosys.log -p 'read_slang $(RTL); hierarchy -check -top test_port; synth -top test_port; check -assert'

build/.pydeps: Makefile
	@mkdir -p build
	python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check pytest numpy matplotlib
	@touch $@

test: build/.pydeps
	python3 -m pytest -q tests

# curves, layout picture and figure table of doc/datasheet.rst, from the last `make signoff`; the
# OTA noise bench has no row, so it is run here for the noise estimate
datasheet: build/.pydeps $(LAYOUT)
	signoff sim $(CONFIG) ifamp_noise --samples 0 --out build/datasheet/noise
	python3 scripts/datasheet.py --run build/signoff/sustrio --noise-run build/datasheet/noise --doc doc

signoff: netlists layout model rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
