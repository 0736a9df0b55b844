Wake after a supply ramp
========================

After a supply ramp the centre n-well of the inverting pseudo-resistor (node cn) starts near vss
and is charged only through its elements' junctions. While en is held low, S2 and S3 supply that
current, and cn reaches 0.64 V of its 0.77 V at the end of the 1 ms hold (tt, schematic). After rst
falls, the current that still flows from inn into cn is drawn through Cf, so ota_out drifts by
about 5 mV over 20 ms and then holds (the wake bench's case 1 at tt run on to 20 ms with a 2 us
step, at commit 437957b and again with reltol 1e-5 and chgtol 1e-17 at 304f31b). The drift stays far inside the 0.12 V window. A standby of some seconds, or the wake from a
standby operating point (case 2), leaves no drift.

A run of the same case on the first version of the switches (body on vss) with a maximum step of
20 us took the falling edge of rst in one step and showed ota_out jumping to 1.63 V. With 2 us
it does not, so the wake and restore benches hold the step to 2 us.

Once rst falls, inn floats on Cf, where a charge of 4 fC moves ota_out by 20 mV. With ngspice's
default tolerances the offsets that the benches print after 1.5 ms came out at up to 21 mV with
either sign at ff, 1.98 V and 0 C, and within 0.3 mV to 5.1 mV with a charge tolerance (chgtol)
of 1e-17 and a truncation factor (trtol) of 1 (crossing ff_198_0, four samples, commit 304f31b
with those options). The wake and restore decks set them. A reltol of 1e-5 gives the same
offsets, but the operating point then converges only through ngspice's transient fallback.
