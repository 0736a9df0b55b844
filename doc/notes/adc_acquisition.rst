ADC acquisition time
====================

The fixture closes the sampling switch for 250 us, half the 2 kS/s period, onto 2 pF that is
emptied to vss in the other half. The follower must recharge the emptied capacitor from vss in
every acquisition, so a short acquisition holds a value that has not settled.

The tran bench was rerun with the switch closed for 5 us and for 10 us of every period, the
capacitor emptied for the rest, and the tone measurement reading the held value at the end of
the shorter phase (every cell extracted, no mismatch, commit 4c72cec):

=========== ========================= =========================
acquisition tone gain (dB) tt, ss, ff THD (%) tt, ss, ff
=========== ========================= =========================
5 us        40.74, 40.71, 40.80       0.98, 1.14, 1.20
10 us       39.90, 39.90, 39.93       0.13, 0.45, 0.22
250 us      39.91, 39.91, 39.95       0.0042, 0.0034, 0.083
=========== ========================= =========================

The 250 us line is the CI run of commit 2be50cc, worst over its samples. A 5 us acquisition
misses the tone gain row (39.5 dB to 40.5 dB) at every corner and the THD row (at most 1 %) at ss
and ff. The fix is on the system's side: an ADC set to 10 us or more of acquisition meets both
rows at tt, ss and ff. The pins tables state it.
