MIM units draw their own mismatch
=================================

The kit's cap_mim_m3_1 model draws one AGAUSS term per instance, scaled by sw_mm_cmim/sqrt(area),
which gives a sigma of 0.046% for a 10 um unit (4.7e-3 over 10.15 um sides). Cin is 100 separate
instances on each side and Cf is one, so in a mismatch sample each unit should take its own value.
A single instance with m=100 would share one draw and hide the averaging over the array.

A scratch deck was run with the coupling cell alone under the header that signoff writes for tt
sample 1 (MC_MM_SWITCH=1, seed 1). It took an operating point and printed each unit with
``show c.xcoupling.xcinp[0].c1 : capacitance``. ngspice refuses the form
``print @c.xcoupling.xcinp[0].c1[capacitance]``, because it reads the brackets of the xschem
instance array as a vector index.

============  ================
unit          capacitance (fF)
============  ================
Cinp[0]       205.963
Cinp[1]       206.021
no mismatch   206.045
============  ================

Over all 202 units of the cell the spread is 0.050% (one sigma), against 0.046% from the model,
and the deck with MC_MM_SWITCH=0 gives 206.045 fF for every unit. Each unit therefore draws its own
mismatch.
