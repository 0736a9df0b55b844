Detector powered up armed and delayed the start-up bench
========================================================

The dwell capacitor CDW was returned to vss, so it started at 0 V with the supply. Its trip device
MTP (a pfet on vdd with its gate on dwell) then conducted from the first microsecond, armed rose
and, with fast high, the restore gate asserted restore before the window comparators had even
started. Nothing went wrong in function, because rst is high at power-up anyway, but armed only
fell as MDR recharged the 4 pF, and restore_b crossed mid-supply slowly about 120 us after the
ramp. Its edge reached the bias cell's supply through the gate overlap of MRR, and the start-up
bench's branch current left its 2 % band at 115.7 us at tt and 107.8 us at ss with every block
extracted (``signoff sim signoff/bioamp.toml startup``, commit a2561be with the detector of the
mismatch fix), against 100 us. With the schematic detector the same edge stayed inside the band
(23.0 us).

CDW now returns to vdd. dwell rises with the supply, MTP stays off and the detector powers up
disarmed. The capacitor's charge and the sink's current are unchanged, so the dwell is the same,
and MTP's gate now follows any step on vdd instead of seeing it. Start-up then took 22.6 us at tt,
47.2 us at ss and 12.2 us at ff, and recovery, recovery_300, dwell, no_false_restore, restore,
wake, ovl_mark and ovl_response stayed met (the same command with ``--samples 2``).
