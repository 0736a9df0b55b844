CORNER ?= tt
SEED ?= 7
PYTHON ?= python3
CELLS := bias ota coupling fvf
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/bioamp.toml

.PHONY: all netlist schematics sim trim recovery-long test pytest signoff clean

all: netlist

netlist: $(NETLISTS)

# xschem needs a settings folder in HOME, which CI starts without
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc -o build/xschem -N $*.spice xschem/$*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

sim: netlist
	signoff sim $(CONFIG) tran --corner $(CORNER)

trim: netlist
	signoff sim $(CONFIG) trim --corner $(CORNER) --samples 2 --seed $(SEED)

recovery-long: netlist
	signoff sim $(CONFIG) recovery --corner $(CORNER) --at bound=120

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run $(CONFIG)

test: netlist pytest signoff

clean:
	rm -rf build

# bias and ota are typed out from their size table
schematics:
	$(PYTHON) xschem/draw.py

include crossings/crossings.mk
