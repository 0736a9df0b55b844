Operating point in a restore
============================

With fast high, ngspice's DC solution of the ac bench at ss (sample 1, schematic) had the
window comparator's output at 0.66 V, the dwell node at vss, restore high and rst at vdd, a
balance of the regenerative loops that no transient reaches. The AC gain read -82 dB. In other
runs the operating point failed over to ngspice's transient fallback, which ramps the supply,
so the power-on reset left rst high at t = 0.

The fixture now holds fast low through the operating point and raises it at 1 ms. The gate
then keeps restore low whatever the latches settle to, and the DC solution converges (the ac
bench at tt, ss and ff, 20 samples each, gave 39.864 dB to 39.882 dB with no fallback). Benches
that start from a state they cannot trust (recovery, no_false_restore, ovl_mark) also hold en
low for the first millisecond, so the reset centres the channel before their stimulus.

The recovery bench first forced steps of 25 us with pulse edges until 0.45 s, and each case
took about six minutes, because every edge restarts the step at 10 ns. It now takes steps of up
to 200 us, which ngspice shortens by itself through the restore (about 23 s a case at tt).
