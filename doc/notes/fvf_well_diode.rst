Follower's p-well diode gave a false operating point
====================================================

A kit isolated p-well diode (pw2dn, anode on out, cathode on vdd) was first added to the follower
to model M1's well. It gave a false operating point with out at 0.04 V and a loop gain of 3e-7.
The kit's pw2dn and pd2nw models have a series resistance of 9e-10 ohm, and with the anode off
ground the rounding error acts as a current of 0.2 uA to 8 uA. The diode was removed from the
follower. The coupling cell's n-well diodes keep their anode on vss, where the error vanishes.
