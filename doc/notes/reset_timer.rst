Reset timer stepped the bias current
====================================

The first reset timer charged its 0.39 pF delay capacitor from two pfet_01v8 units of 0.5 um / 20 um
in series (about 2.5 nA) and released rst through a comparator with a 2.5 nA pull-up. When the
capacitor reached vdd, 290 us after the ramp, the timer current stopped, so the cascode-gate
branches of the bias cell stepped by 2.4 % of their 103 nA and the startup bench read 264 us at tt
(schematic), against the row's 100 us. A CMOS inverter in place of the pull-up would have drawn a
crowbar current of the same order while the delay ramped through its threshold.

The timer source is now four such units in series (about 1.2 nA) and never stops. It first
charges the capacitor and then flows through a clamp of two diode-connected nfet_01v8 of
1 um / 1 um, copies of the trip device, which hold the delay node near twice the trip voltage. rst
has no pull-up after en rises: it keeps the charge that MRU gave it while en was low, and the trip
device MRC discharges it once the delay passes its threshold. The bias cell then draws the same
current before and after the trip, and the startup bench reads 34.1 us at tt (schematic, commit
437957b). rst is released 121 us to 133 us after en rises at tt, 128 us to 141 us at ss and 89 us
to 97 us at ff (wake bench, 20 samples a corner, schematic). The delay ends at the clamp
voltage, so leakage cannot re-arm rst in operation.
