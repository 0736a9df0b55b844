Input common mode under gmin
============================

ngspice places gmin (1e-15 S in every deck) across each junction, including the n-well diodes on
the pseudo-resistors' centre nodes. At ss and 0 C the pseudo-resistors conduct about 1.3 fS, so
this artificial conductance to vss is comparable and pulls the floating OTA inputs to about 0.68 V
instead of 0.8 V (0.77 V at tt). The output stays at vref because both inputs move together. The
real well leakage at 0 C is near 0.2 aA, so silicon keeps the inputs at vref. The macro benches
at ss therefore see more tail headroom than silicon would. The ota_ol bench drives both inputs at
0.8 V and shows the real margin, 0.28 V across the tail source at ss (schematic). No fix is
applied, because every deck keeps gmin at 1e-15.
