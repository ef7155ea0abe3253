export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

LEAVES := bitcell column wdrv colmux preamp latch vbgen sechain
NETLISTS := $(LEAVES:%=build/spice/%.spice)
XSCHEM_HOME := $(CURDIR)/build/home
PYTHON ?= python3

# the project's python, with the packages of requirements.txt, comes first once `make venv` (or .ci/run)
# has made it: the benches' scripts run as python3
VENV := $(CURDIR)/build/venv
export PATH := $(VENV)/bin:$(PATH)

LVS := build/lvs/colmux.spice build/lvs/preamp.spice
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all venv pins netlists lvs layout plots read crossings record test clean
all: pins netlists lvs layout

venv: $(VENV)/bin/python

$(VENV)/bin/python: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet -r requirements.txt
	touch $@

# each leaf's symbol against its schematic: xschem takes the .subckt port order from the symbol
pins:
	$(PYTHON) xschem/pins.py $(LEAVES:%=xschem/%.sch)

netlists: $(NETLISTS)

# one xschem call at a time: several starting together can exit with no netlist; a netlist holds the
# leaves that its schematic places (the column its bitcells), so it follows every leaf schematic
build/spice/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(LEAVES:%=xschem/%.sch) xschem/xschemrc
	@mkdir -p build/spice $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/spice $< >build/spice/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; cat build/spice/$*.log; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "$@: a symbol was not found"; rm -f $@; exit 1; }

# the drawn core's LVS schematic: the leaves without their estimated wire loads, which extraction replaces
lvs: $(LVS)

build/lvs/%.spice: build/spice/%.spice
	@mkdir -p build/lvs
	grep -v ' cparasitic ' $< >$@
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# the drawn core: Magic from the kit's generators, then KLayout adds what Magic leaves out of rhigh
layout: build/layout/sense_core.gds

build/layout/sense_core.gds: layout/sense_core.tcl layout/resistor_layers.py
	@mkdir -p build/layout
	rm -f build/layout/sense_core_magic.gds $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/sense_core.tcl \
	  </dev/null >magic.log 2>&1
	@test -s build/layout/sense_core_magic.gds || { echo "magic wrote no GDS"; tail -20 build/layout/magic.log; exit 1; }
	klayout -b -r layout/resistor_layers.py -rd source=build/layout/sense_core_magic.gds -rd target=$@

# the datasheet's plots from fresh runs in build/plots, committed beside their script
PLOTS := build/plots

# read.png is the read bench at tt; access.png takes the read bench's worst read and the model bench's
# access at each corner. vbstart.png shows tt and ss_cold,
# whose starts from a 10 ns ramp and from zero current are the latest. record.png comes from make record.
plots: venv netlists lvs doc/plots/layout.png record
	signoff sim signoff/mimsa.toml read -j 5 --out $(PLOTS)/read
	signoff sim signoff/mimsa.toml model -j 5 --out $(PLOTS)/model
	signoff sim signoff/mimsa.toml snm --corner ff_hot --at vdd=1.08 --out $(PLOTS)/snm
	signoff sim signoff/mimsa.toml vbstart --corner tt,ss_cold -j 2 --out $(PLOTS)/vbstart
	$(PYTHON) doc/plots/plots.py $(PLOTS) doc/plots

doc/plots/layout.png: build/layout/sense_core.gds doc/plots/layout.py
	klayout -zz -r doc/plots/layout.py -rd gds=$< -rd png=$@

# the main job: FAST and ECO access and energy at tt (access_*, energy_*, swing_* rows)
read: netlists lvs layout
	signoff sim signoff/mimsa.toml read --corner tt

# each block's shortest bench at the crossings of the ranges, outside CI: writes doc/crossings.md
crossings: netlists lvs layout
	$(PYTHON) benches/crossings.py

# the model's long record over supply, temperature and process, outside CI: writes doc/record.md and
# doc/plots/record.png (about 100 block runs; some 40 minutes on 8 cores)
record: venv netlists lvs layout
	$(PYTHON) model/record.py -j $(shell nproc)

test: pins netlists lvs layout
	$(PYTHON) -m pytest -q tests
	signoff run signoff/mimsa.toml
	signoff run signoff/sense_core.toml

clean:
	rm -rf build
