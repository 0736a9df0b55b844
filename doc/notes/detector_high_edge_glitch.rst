ovl glitched at the high window edge in some mismatch samples
=============================================================

In about one window sample in twenty to forty at ff, ovl rises at the high edge and falls again
0.3 us to 0.7 us later, and the window bench stops with "ovl did not rise and fall twice". The
sign-off run's own draws of commit 3fb2753 and 2be50cc pass all 60 window samples. Other draws
do not: on commit bf68bc0 (the same detector) the sign-off run's sample 3 at ff glitched, and
``signoff sim signoff/bioamp.toml window --corner ff --seed 2`` found one more in 20 samples
(seed 3 none).

The waveform of seed 5, sample 50007, written from inside the signoff run with the larger CHT of
the table below, shows the cause. The
high comparator's output outside_high rises at about 0.17 V/us, slowed by the 50 fF of CHO, so
inside_high, the output of the inverter MWI, passes mid-supply over about 1 us. Its fall switches
the NAND (outside) and the inverter MWA (above), and each couples about 2 fF back into
inside_high, which carries about 35 fF in all. The kick lifts inside_high by tens of millivolts
while it sits at the gates' threshold, outside and ovl swing back, and ovl glitches before the
trip settles. The comparator itself trips cleanly.

Two changes were tried on commit bf68bc0 and taken back:

==================================== ==========================================================
change                               result
==================================== ==========================================================
CHT from 5 um x 5 um to 6 um x 8 um  no change: 4 glitches in 60 samples at ff (seeds 4 to 6)
CHO returned to above, not vss       no glitch at the high edge in 80 samples at ff, but the
                                     recovery bench's cases 1 and 4 never restored at tt and
                                     one sample glitched at the low edge at tt
==================================== ==========================================================

The fix to make is a hysteresis on the digital side, a Schmitt inverter in place of MWI, so
that inside_high switches once outside_high crosses and a kick of tens of millivolts cannot take
it back, and wiring that keeps outside and above away from inside_high. It is open. Until then
a glitch of under a microsecond can appear on ovl at the moment ota_out crosses the high edge,
and the same glitch restarts the dwell, which does no harm to the restore.

ovl also toggles as ota_out comes back slowly through the high release. The window bench with its
maximum step cut from 2 us to 0.5 us (every cell extracted, no mismatch, commit 4c72cec) found
these extra pulses of ovl at the high release, and none at the low one:

====== ============ ========================== ======================================
corner extra pulses from the first fall to the last ota_out at the release (mV from vref)
====== ============ ========================== ======================================
tt     3            1.9 us                     101.3 to 101.8
ss     4            6.7 us                     98.6 to 100.6
ff     1            0.9 us                     102.7 to 103.0
====== ============ ========================== ======================================

With the bench's own 2 us step none shows, so the window row never saw them. They fall where
ota_out is already in range, so no spoiled sample goes unmarked, but a system that counts ovl
edges or takes them as interrupts sees several per overload. Whether the kick described above
also causes them was not checked.
