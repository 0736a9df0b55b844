Recovery attempt 2: anti-parallel two-finger elements
=====================================================

Design: on each side an anti-parallel pair of pfet_01v8 with two fingers of 0.42 um / 0.6 um. The
shared middle diffusion (the drain) goes with the gate to the outer node, so the junction that
conducts into the other element's well has 0.58 um of isolation edge instead of 1.0 um, while the
channel doubles. Kit n-well diodes of 2.60 um2 and 7.0 um.

Recovery after a 50 mV electrode step, cases 1 to 4 in ms (recovery bench with a 120 s bound,
schematic, before the reset switches were added):

- tt: 0.11 / 1188.1 / 0.12 / 403.1, worst 1188 ms
- ss: 20253 / 17431 / 27595 / 27595, worst 27595 ms
- ff: 1.24 / 0.13 / 2.41 / 0.17, worst 2.4 ms

Other rows at ff (ac and tran benches, schematic): f_low 2.38 Hz; gain 39.72 dB (ac) and
39.69 dB (tran); THD 0.62 %; noise 3.19 uVrms.

Outcome: meets f_low but misses the 1 s row at tt (case 2) and at ss by a factor of 28. Not
adopted.
