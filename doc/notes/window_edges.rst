Window edges of the overload detector
=====================================

Each edge must sit between the largest in-range output (vref plus or minus 0.30 V) and the
follower's flat point. A device voltage on a gate tied to vref spreads more than that band over
the corners, so the edges are replicas of the follower's own limits, referred to vss as the
limits are, and vref carries only the gates of the hysteresis devices.

The low edge is an lvt diode of 1 um / 10 um at about 9.5 nA, denser than M1 by about eleven
times, so it sits 30 mV to 45 mV above M1's VGS, where out reaches vss. The high edge stacks an
lvt diode of 1 um / 4 um on a thick-oxide diode of 0.42 um / 10 um at the same current, which
tracks VGS1 + VGS2. The first replica was 0.55 um / 4 um, because a 0.42 um one put the low edge
20 mV from the in-range output at ss (vref - 0.320 V), and 0.84 um put it 18 mV from the flat
point at ff. Its mismatch later took the low edge past the clip in some samples, and
detector_edge_spread.rst gives the present sizes of the replica, the pairs and the mirrors.

Each comparator trips with its pair balanced: the mirror output is twice the diode against a
load equal to the tail. A load of a single long device (0.5 um / 20 um) carried about 8 nA of a
9.5 nA tail at ss and moved the low edge 35 mV.

The window bench in the CI run of commit 3128d2f (schematic detector and follower, 20 samples a
corner) gives, in mV from vref (the row window is the least of the four distances to the band
and of the two release margins of the design note Steps returned inside the window and stayed
far from vref):

.. list-table::
   :header-rows: 1

   * - corner
     - low edge, mean (range)
     - high edge, mean (range)
     - least margin
   * - tt
     - -398 (-409 to -387)
     - 529 (500 to 565)
     - 26.8
   * - ss
     - -347 (-358 to -336)
     - 653 (627 to 687)
     - 19.6
   * - ff
     - -471 (-486 to -457)
     - 361 (330 to 396)
     - 4.3

The least margin at ff is the low edge against the follower's flat point. The edges' spread over
the samples (sigma about 8 mV low and 17 mV high) came from the pair (lvt pfet, 4 um2), the
replica diodes and the mirrors, and the high edge was wider because of its lvt pfet mirror. The detector draws 44.8 nA at tt with ota_out at vref
(42.1 nA to 50.4 nA over the corners and samples).

At ss the OTA's own output compresses before ota_out reaches the high edge, so the replicas of
the follower's limits leave a gap there. With the tran bench's fixture driven by a differential
ramp to 30 mV over 30 ms, fast low and the sampling switch held closed (every cell extracted, no
mismatch, commit 4c72cec), the gain from the input to ota_out fell to half its small-signal value
at 6.25 mV of input, with ota_out 561 mV above vref, while ovl rose only at 10.3 mV (662 mV above
vref). The CI run of commit 2be50cc shows the same gap at ss: THD is 2.02 % at 8 mVpp (row
range_sweep) while the high edge sits 653 mV to 688 mV above vref (window bench). An overload that parks ota_out in the gap spoils samples with ovl
low and starts no restore, and only the pseudo-resistors bring the channel back. The window and
ovl_mark rows judge ovl against the edges alone, so they cannot see it. This is open.
