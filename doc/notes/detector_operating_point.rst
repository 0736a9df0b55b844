Operating point in a restore
============================

With fast high, ngspice's DC solution of the ac bench at ss (sample 1, schematic) had the window
comparator's output at 0.66 V, the dwell node at vss, restore high and rst at vdd, a balance of
the regenerative loops that no transient reaches. The AC gain read -82 dB. In other runs the
operating point failed over to ngspice's transient fallback, which ramps the supply and so starts
a power-on reset.

The fixture now holds fast low through the operating point and raises it at 1 ms. The gate then
keeps restore low whatever the latches settle to, and the DC solution converges (the ac bench at
tt, ss and ff, 20 samples each, gave 39.864 dB to 39.882 dB with no fallback).

At the default tolerances a single time step could land the detector's latches in their other
stable state. In one case in several the recovery bench lost a comparator's hold as the dwell
tripped (case 4 at tt, schematic), and no_false_restore saw dwell fall from vdd to vss within one
step during the inverted beat and restore (tt sample 11, schematic). In both the capacitors on
the latch nodes held too little charge for the step control to notice. The dwell feedback (MFB,
MFS) now runs through MFL, limited to about 0.6 nA, fifty times the dwell sink, so dwell cannot
reach vss within a step, and the benches that run a restore set reltol to 1e-4, chgtol to 1e-17
and trtol to 1. With both (commit 3128d2f), recovery_300 and no_false_restore met their rows in
all 20 samples at tt. Their operating point then fails over to the transient one, so they hold en
low for the first millisecond and let the reset centre the channel before their stimulus. The CI
run of commit 208d90d left that wake out: six samples at tt started with ota_out railed, restored
after the dwell and missed no_false_restore.

The recovery bench first forced steps of 25 us with pulse edges until 0.45 s, and each case took
about six minutes, because every edge restarts the step at 10 ns. It forces 2 us steps only
through the wake's release and takes up to 200 us after.
