Window edges of the overload detector
=====================================

Each edge must sit between the largest in-range output (vref plus or minus 0.30 V) and the
follower's flat point. A device voltage on a gate tied to vref spreads more than that band over
the corners, so the edges are replicas of the follower's own limits, referred to vss as the
limits are, and vref carries only the gates of the hysteresis devices.

The low edge is an lvt diode of 0.55 um / 4 um at about 9.5 nA, denser than M1 by about eight
times, so it sits 35 mV to 60 mV above M1's VGS, where out reaches vss. The high edge stacks an
lvt diode of 1 um / 4 um on a thick-oxide diode of 0.42 um / 10 um at the same current, which
tracks VGS1 + VGS2. A 0.42 um lvt replica put the low edge 20 mV from the in-range output at ss
(vref - 0.320 V), and 0.84 um put it 18 mV from the flat point at ff, so 0.55 um was kept.

Each comparator trips with its pair balanced: the mirror output is twice the diode against a
load equal to the tail. A load of a single long device (0.5 um / 20 um) carried about 8 nA of a
9.5 nA tail at ss and moved the low edge 35 mV.

Window bench, schematic, 20 samples a corner (the row window is the least of the four distances
to the band and of the two release margins below):

.. list-table::
   :header-rows: 1

   * - corner
     - low edge
     - high edge
     - sigma low, high
     - least margin
   * - tt
     - vref - 0.389 V
     - vref + 0.532 V
     - 7.8 mV, 16.9 mV
     - 26.8 mV
   * - ss
     - vref - 0.338 V
     - vref + 0.655 V
     - 7.8 mV, 16.0 mV
     - 19.6 mV
   * - ff
     - vref - 0.461 V
     - vref + 0.364 V
     - 9.4 mV, 17.2 mV
     - 4.4 mV

The least margin at ff is the low edge against the follower's flat point (sample 1). Its
spread comes from the pair (lvt pfet, 4 um2), the replica diode (2.2 um2) and the mirror. The
detector draws 44.6 nA at tt with ota_out at vref (41.7 nA to 50.4 nA over the samples).
