Wake with en tied to the supply
===============================

With en tied to vdd through the supply ramp and vref present, only en low could raise rst, so
the reset never ran. The channel came up with ota_out at the rail and drew 3.10 uA 2 ms after
the ramp at tt, and returned inside 0.12 V only after about 16 s at tt (extracted ota).

A MIM unit of about 0.2 pF (CPOR) now couples every rise of en into rst, against about 20 fF on
the node, so rst follows en up with the ramp. The delay starts at vss and the timer releases rst
as it does after en rises. With en held low during the ramp, MRU holds rst high as before.

CPOR first tied rst to vdd. MRC then returned its charge through the bias cell's supply when the
timer tripped, and the startup bench's branch current left its 2 % band until 135 us to 167 us
after the ramp (the CI run of commit 208d90d), against 100 us. Tied to en, the charge comes from
the en driver, and the branch current settles in 19 us to 25 us.

The wake bench's third case ramps vdd in 10 us with en following it. Its figures stand in the
results of the README.
