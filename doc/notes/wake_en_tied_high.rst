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

This works only for a fast ramp. CPOR couples en into rst in proportion to en's slope, so on a
slow ramp rst rises too little for the reset switches to centre inp and inn, they keep the
levels they had partway up the ramp, and the offset drains only through the pseudo-resistors.
The wake bench's third case was rerun with vdd and vref ramped together over longer times, the
sampling switch held closed and no mismatch (every cell extracted, commit 4c72cec, whose
circuits are those of 2be50cc). The table gives the peak of rst and the distance of ota_out from
vref 1.5 ms after the ramp, against the wake row's 0.12 V.

====== ======================== ======================== ========================
ramp   tt                       ss                       ff
====== ======================== ======================== ========================
100 us 1.63 V, 0.3 mV           1.49 V, -66.9 mV         1.52 V, -1.2 mV
300 us 0.68 V, 839 mV           0.67 V, 775 mV           0.53 V, 482 mV
1 ms   0.33 V, 153 mV           0.38 V, 38 mV            0.26 V, 468 mV
====== ======================== ======================== ========================

With en held low through a 1 ms ramp and raised 1 ms after it (the first case with the same
ramp), ota_out ended 0.3 mV to 0.4 mV from vref at every corner. The startup and wake benches
ramp the supply in 10 us only, so they cannot show the slow case, and the pins table asks for en
to be held low.
