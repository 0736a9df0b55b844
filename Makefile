CORNER ?= tt
SEED ?= 7
PYTHON ?= python3
PYTHON_EXE ?= python3
CELLS := bias ota coupling fvf detector
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/bioamp.toml

.PHONY: all netlist schematics layout pex plots model-tt record datasheet sim trim recovery-long range-sweep test pytest signoff clean

all: netlist

netlist: $(NETLISTS)

# xschem needs a settings folder in HOME, which CI starts without
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc -o build/xschem -N $*.spice xschem/$*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# the drawn blocks, placed from the kit's device generators in Magic
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

DRAWN := ota fvf coupling bias detector
LAYOUTS := $(DRAWN:%=build/layout/%.mag)

layout: $(LAYOUTS)

# every block's script writes its cell and the kit's generated devices into
# build/layout, whose hashed names keep the blocks apart
build/layout/ota.mag: layout/quad.tcl layout/mirror.tcl
build/layout/ota.mag build/layout/fvf.mag build/layout/coupling.mag: layout/paint.tcl

build/layout/%.mag: layout/%.tcl xschem/sizes.json
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && $(MAGIC) ../../layout/$*.tcl > $*.log 2>&1
	@test -s $@ || { echo "no $*.mag, see build/layout/$*.log"; exit 1; }

# the netlist that the macro's benches simulate: Magic's extraction, matched by
# signoff against the schematic, without the dummies, whose terminals all sit on
# one net and which only slow every bench
PEX := $(DRAWN:%=build/pex/%.spice)

pex: $(PEX)

build/pex/%.spice: build/layout/%.mag build/xschem/%.spice signoff/%.toml bioamp/pex.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) -m bioamp.pex build/extracted/$*.spice $@

build/layout/%.gds: build/layout/%.mag layout/gds.tcl
	cd build/layout && CELL=$* $(MAGIC) ../../layout/gds.tcl > $*_gds.log 2>&1
	@test -s $@ || { echo "no $*.gds, see build/layout/$*_gds.log"; exit 1; }

# the model bench at tt, the source of the records and of the datasheet's curves
MODEL_RUN := build/model/spec/model/tt
RUN ?= build/signoff/bioamp
CELL_RUNS ?= build/signoff

model-tt: netlist layout pex
	signoff sim $(CONFIG) model --corner tt --out build/model

record: model-tt
	$(PYTHON) -m bioamp.record $(MODEL_RUN)/model_parameters.json --plots doc/plots

plots: $(DRAWN:%=build/layout/%.gds) model-tt
	$(PYTHON_EXE) layout/plot.py build/layout/ota.gds doc/layout.png
	for cell in $(filter-out ota,$(DRAWN)); do \
		$(PYTHON_EXE) layout/plot.py build/layout/$$cell.gds doc/layout_$$cell.png || exit 1; \
	done
	$(PYTHON) -m bioamp.plots $(MODEL_RUN) --plots doc/plots

# the generator stops and names every plot that is missing. CELL_RUNS holds the run
# of every drawn cell alone, each in a folder named after the cell.
datasheet: plots
	$(PYTHON) -m bioamp.datasheet --run $(RUN) --cells $(CELL_RUNS) --out doc/datasheet.md

# every macro bench simulates the drawn blocks, so each needs their netlists as extracted
sim: netlist layout pex
	signoff sim $(CONFIG) tran --corner $(CORNER)

trim: netlist layout pex
	signoff sim $(CONFIG) trim --corner $(CORNER) --samples 2 --seed $(SEED)

# THD against tone amplitude at one corner, kept apart from the sign-off run's folder
range-sweep: netlist layout pex
	signoff sim $(CONFIG) range --corner $(CORNER) --at amplitude=6,6.5,7,7.5,8 -j 3 --out build/range/$(CORNER)

# the pseudo-resistors alone, fast restore off
recovery-long: netlist layout pex
	signoff sim $(CONFIG) recovery --corner $(CORNER) --samples 0 --at fast_on=0 --at bound=120

pytest:
	$(PYTHON) -m pytest -q tests

# the macro's configuration, then every block's own, three at a time with their
# reports kept whole
BLOCK_CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
.PHONY: $(BLOCK_CONFIGS:signoff/%.toml=signoff-%)

signoff: netlist layout pex
	signoff run $(CONFIG)
	$(MAKE) --no-print-directory -k -j 3 --output-sync=target $(BLOCK_CONFIGS:signoff/%.toml=signoff-%)

# a static pattern, because make looks up no implicit rule for a phony target.
# MAKEFLAGS is cleared so that the faults' own make commands do not inherit -j
# and build a netlist before its schematic is drawn.
$(BLOCK_CONFIGS:signoff/%.toml=signoff-%): signoff-%: netlist layout
	MAKEFLAGS= signoff run signoff/$*.toml

test: netlist pytest signoff

clean:
	rm -rf build

# bias and ota are typed out from their size table
schematics:
	$(PYTHON) xschem/draw.py

include crossings/crossings.mk
