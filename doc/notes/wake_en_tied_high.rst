Wake with en tied to the supply
===============================

With en tied to vdd through the supply ramp and vref present, only en low could raise rst, so
the reset never ran. The channel came up with ota_out at the rail and drew 3.10 uA 2 ms after
the ramp at tt, and returned inside 0.12 V only after about 16 s at tt (extracted ota).

A MIM unit of about 0.2 pF (CPOR) now ties rst to vdd, against about 20 fF on the node, so rst
follows the ramp. The delay starts at vss and the timer releases rst as it does after en rises.
The wake bench's third case ramps vdd in 10 us with en following it: ota_out is inside the
window 6.7 us after the ramp at tt, 15.9 us at ss and 1.8 us at ff, and rst is released 155 us,
158 us and 118 us after it (schematic, nominal).
