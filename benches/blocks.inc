* every leaf from its schematic, for a configuration that lists fewer blocks.
* ngspice keeps the first definition of a subcircuit, and signoff's own cells
* come first, so a listed block is simulated as signoff gives it.
.include ../build/xschem/bias.spice
.include ../build/xschem/ota.spice
.include ../build/xschem/coupling.spice
.include ../build/xschem/fvf.spice
.include ../build/xschem/detector.spice
