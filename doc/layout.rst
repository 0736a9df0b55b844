OTA layout
==========

The ota cell is drawn by layout/ota.tcl, a Magic script that places the kit's device generators
at explicit coordinates and wires them by hand. The input quad and the recycling mirrors are
drawn by layout/quad.tcl and layout/mirror.tcl as subcells of their own. ``make layout`` writes
build/layout/ota.mag with its subcells, and ``make plots`` writes its GDS and doc/layout.png. No
GDS or extraction output is committed.

.. image:: layout.png

Floorplan
---------

The cell measures 101.0 um x 114.5 um (11,569 um2). The recycling mirrors (ota_mirror,
96.1 um x 43.0 um) sit at the bottom, with the load capacitor CL drawn over them as MIM. Above
them a routing channel of 7.5 um carries recycle_a, recycle_b, fold_a, fold_b and vss on metal3
tracks. The input quad (ota_quad, 56.3 um x 58.3 um) sits above the channel on the left, and the
cascodes and the load mirror form a column on its right, with the nmos cascodes M5a and M5b
nearest the channel and the folding nodes.

============ =====================================================================================
region       contents
============ =====================================================================================
ota_quad     M1a, M1b, M2a, M2b as 16 pfet_01v8_lvt units of 25 um / 2.5 um and 4 dummies, in one
             nwell on tail with its own n-tap ring
ota_mirror   M3a, M3b0 to M3b2, M4a, M4b0 to M4b2 as 32 nfet_01v8 of 2.5 um / 20 um in stacks of
             four, 3 dummy rows, a p-tap ring and strips
column       M5a, M5b, M7a, M7b and the four M6 units, each in the generator's own tap ring
CL           4 x 2 cap_mim_m3_1 units of 22.5 um x 22.5 um over the mirrors, bottom plate on vss
============ =====================================================================================

The plan's target of 100 um x 100 um is missed by 14.5 um in height. The channel and the
overhang of CL below the mirrors (5.7 um) take most of it.

Ports are labelled on metal in the top cell: inp and inn on metal2 at the top of the quad, tail on
metal2 at its bottom, out on metal2 in the column, vss on its metal3 track, and vdd, vcn and vcp
on metal3 at the right edge of the column.

Matching
--------

The input quad is two rows of eight units, ``A B C D D C B A`` above ``D C B A A B C D`` (A to D
are M1a, M1b, M2a, M2b), with a dummy at both ends of each row. Each half has two units in each
row, so all four halves share the centre of the array and a linear gradient in either direction
moves them alike. Every unit has the same orientation, with its source on the same side, and the
dummies give the end units the same surroundings as the inner ones. The four drain verticals run
the same length, so the recycling and folding nodes see matched wiring capacitance.

Each recycling mirror group (M3 and M4) is a 4 x 4 Latin square: column c holds the c-th series
device of every stack, and row r holds stack (r + c) mod 4 at column c. Every stack meets every
row and every column once, so the diode stack and its three copies share one centroid and a
gradient cannot skew the ratio of 3. Dummy rows lie above and below each group, and the row
between the groups serves both.
The number of devices in series in a stack is read from xschem/sizes.json, the
size table that the schematic is typed from, so a change there redraws both.

The load mirror is a cross quad, M6a on one diagonal and M6b on the other, with every unit's
source on the same side.

Extraction and checks
---------------------

``signoff run signoff/ota.toml`` judges the drawn cell on its own: zero DRC errors in Magic's
full rules and the kit's KLayout deck, an LVS match of 64 devices and 8 ports (dummies dropped),
and the row ota_dc_gain on the extracted netlist at tt, ss and ff. Its bench, ota_ol, takes the
bias block and the follower from their schematic netlists as its fixture, because a row of a
configuration of kind analog is measured only where every listed cell is drawn. The extraction
is capacitance only and finds 1635 fF of wiring capacitance (signoff/ota.toml in .ci/run on a clean clone of commit 73ae743).

In signoff/bioamp.toml the ota cell carries its layout, so every macro bench simulates the
extracted ota. The estimated wire loads between the blocks in spice/bioamp.spice stay.

Schematic against extracted
---------------------------

Each cell gives the schematic figure, then the figure with the extracted ota, as the worst at that
corner (the worst of 20 samples for the mismatch rows). The schematic figures come from .ci/run on
a clean clone of commit e150d7b, the extracted ones from .ci/run on a clean clone of commit
73ae743. The follower, the bias block and the coupling network are schematic in both.

============= ===== ================== ================= ================== =================
row           unit  limit              tt                ss                 ff               
============= ===== ================== ================= ================== =================
function      dB    39.5 to 40.5       39.89 / 39.89     39.89 / 39.89      39.89 / 39.89
gain          dB    39.5 to 40.5       39.88 / 39.87     39.88 / 39.88      39.88 / 39.88
noise         uVrms max 6              2.989 / 2.999     2.944 / 2.953      3.101 / 3.112
f_low         Hz    max 3              0.01069 / 0.01062 0.00194 / 0.001912 0.8843 / 0.8842
f_high        Hz    min 2000           3647 / 3468       3363 / 3217        3735 / 3528
thd           %     max 1              0.00459 / 0.00472 0.00868 / 0.00819  0.02897 / 0.02896
idd           uA    max 5              2.379 / 2.379
trim          %     max 6              1.265 / 1.361     1.387 / 1.332      1.223 / 1.414
trim_spread   %     reported (stretch) 2.129 / 2.215     2.117 / 2.204      2.136 / 2.221
trim_hold     %     max 6              1.265 / 1.361     2.561 / 2.224      0.9558 / 1.503
pm_ota        deg   min 60             87.77 / 87.78     88.05 / 88.05      87.57 / 87.6
pm_fvf        deg   min 60             75.27 / 75.27     75.82 / 75.82      74.84 / 74.84
startup       us    max 100            33.69 / 35.89     41.22 / 43.24      25.65 / 27.71
cmrr          dB    min 60 (stretch)   79.43 / 80        82.45 / 83.13      63.72 / 64.65
recovery      ms    max 1000           1200 / 1200       1200 / 1200        184.5 / 184.7
ota_dc_gain   dB    min 85             92.94 / 92.94     92.28 / 92.28      91.47 / 91.48
out_centre    mV    max 20             0.1813 / 0.4111   0.8689 / 0.6556    0.537 / 0.5378
standby       nA    max 10             1.806 / 1.806     1.622 / 1.622      2.111 / 2.111
pm_reset      deg   min 45             52.07 / 51.47     51.08 / 50.42      50.91 / 50.37
wake          us    max 1000           0 / 0             0 / 0              0 / 0
restore       us    max 1000           0 / 0             0 / 0              0 / 0
gain_mismatch dB    39.5 to 40.5       39.86 / 39.86     39.87 / 39.87      39.87 / 39.86
ota_offset    mV    max 20             6.087 / 4.228     4.31 / 4.118       4.826 / 4.404
============= ===== ================== ================= ================== =================

The upper corner falls by 4 % to 5 % at every corner, because the wiring adds to the capacitance
on ota_out and on the folding nodes. Start-up takes 2 us longer. The mismatch rows (trim,
trim_spread, trim_hold, cmrr, gain_mismatch, ota_offset) change more than the others because the
extracted netlist holds its devices in another order and under other names, so each fixed seed
draws a different set of mismatch values. They stay within their limits. The recovery row stays
unmet, as on the schematic, and is listed in signoff/pending.
