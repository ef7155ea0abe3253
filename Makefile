export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

LEAVES := bitcell column wdrv colmux preamp latch vbgen sechain
NETLISTS := $(LEAVES:%=build/spice/%.spice)
XSCHEM_HOME := $(CURDIR)/build/home
PYTHON ?= python3

.PHONY: all netlists read crossings test clean
all: netlists

netlists: $(NETLISTS)

# one xschem call at a time: several starting together can exit with no netlist
build/spice/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/spice $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/spice $< >build/spice/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; cat build/spice/$*.log; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "$@: a symbol was not found"; rm -f $@; exit 1; }

# the main job: FAST and ECO access and energy at tt (access_*, energy_*, swing_* rows)
read: netlists
	signoff sim signoff/mimsa.toml read --corner tt

# each block's shortest bench at the crossings of the ranges, outside CI: writes doc/crossings.md
crossings: netlists
	$(PYTHON) benches/crossings.py

test: netlists
	$(PYTHON) -m pytest -q tests
	signoff run signoff/mimsa.toml

clean:
	rm -rf build
