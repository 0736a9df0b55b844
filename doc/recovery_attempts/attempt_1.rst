Recovery attempt 1: anti-parallel elements
==========================================

Design: on each side an anti-parallel pair of pfet_01v8 of 0.42 um / 0.6 um in place of the series
pair. Each element has its gate and source on one outer node and its well on the other, so wells
sit on inp, vref, inn and ota_out, each with a kit n-well diode (parasitic pd2nw) of 1.65 um2 and
5.2 um.

Recovery after a 50 mV electrode step, cases 1 to 4 in ms (recovery bench with a 120 s bound,
schematic, before the reset switches were added):

- tt: 342.7 / 864.0 / 87.7 / 61.3, worst 864 ms
- ss: 16743 / 16063 / 24725 / 24724, worst 24725 ms
- ff: 0.59 / 7.83 / 0.16 / 0.64, worst 7.8 ms

Other rows at ff (ac and tran benches, schematic): f_low 3.24 Hz, over the specification's 3 Hz;
gain 39.79 dB (ac) and 39.71 dB (tran); THD 0.88 %; noise 3.16 uVrms.

Outcome: misses the 1 s row at ss by a factor of 25 and breaks f_low at ff. Not adopted.
