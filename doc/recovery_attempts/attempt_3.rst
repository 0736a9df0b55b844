Recovery attempt 3: four pairs on the non-inverting side
========================================================

Design: attempt 2 on the inverting side, and four anti-parallel two-finger pairs on the
non-inverting side (wells of 8.31 um2 and 17.7 um). The non-inverting side holds 100 times the
capacitance, so it can take four times the conductance with almost no change to f_low, and after
a step on elp it carries part of the current that returns ota_out.

Recovery after a 50 mV electrode step, cases 1 to 4 in ms (recovery bench with a 120 s bound,
schematic, before the reset switches were added):

- tt: 235.0 / 645.6 / 117.4 / 166.4, worst 646 ms
- ss: 0.10 / 14198 / 17312 / 17312, worst 17312 ms, the best figure at ss of the three attempts
- ff: 1.22 / 0.12 / 1.62 / 0.16, worst 1.6 ms

Other rows at ff (ac and tran benches, schematic): f_low 2.38 Hz; gain 39.72 dB (ac) and
39.69 dB (tran); THD 0.63 %; noise 3.28 uVrms.

Outcome: meets every locked row it was run on and the 1 s row at tt and ff, but stays 17 times
too slow at ss. Scaling the elements until ss recovers within 1 s would put f_low near 40 Hz at
ff. Not adopted.
