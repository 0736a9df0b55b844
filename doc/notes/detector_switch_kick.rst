High comparator chattered when its switches changed side
========================================================

The window bench at ff stopped in two of 20 mismatch samples with "window: ovl did not rise and
fall twice along the ramp" (``signoff sim signoff/bioamp.toml window --corner ff -j 3``, every
block extracted, commit f6d8b37, samples 8 and 9). ovl rose at the high edge and fell again
0.24 us later. With the detector from its schematic, sample 11 did the same.

On the ramp of 0.3 V/ms the comparator's output outside_high rises by about 10 mV/us and sits at
the threshold of MWI for several microseconds. When inside_high falls far enough, above snaps to
vdd and turns MHSV on. Its gate, 1 um / 0.35 um, and the wiring of above lifted high_tail by
60 mV to 130 mV within 0.1 us, which cut MHA's current to a fraction of the tail. The load MHL
then pulled outside_high back below the threshold before the tail had moved to MHA, above fell
again, and the gate chain rang until the ramp carried outside_high through. CHO holds
outside_high against the switches' kick through the pair, but not against a loss of the pair's
current.

Both high switches are now 0.42 um wide, which leaves about a third of their gate charge. That
alone ended the chatter of sample 8 above and of two schematic samples, but the resized detector
still chattered at ff in the nominal run of ``signoff run signoff/detector.toml``, because the
wiring of above couples 1.2 fF to high_tail and 1.1 fF to high_mirror. high_tail therefore also
carries a MIM unit of about 50 fF (CHT). In that run 25 fF on high_tail was already enough. The
high edge's trip is otherwise unchanged, because high_tail follows ota_out through MHA at the
ramp's rate. With both changes the window row was met in all 20 samples at tt, ss and ff with
every block extracted.
