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

+----------------+------------------------------------------------------------------------+
| region         | contents                                                               |
+================+========================================================================+
| ota_quad       | M1a, M1b, M2a, M2b, 16 units of pfet_01v8_lvt 25 um / 2.5 um, 4 dummies, |
|                | one nwell on tail with its own n-tap ring                              |
+----------------+------------------------------------------------------------------------+
| ota_mirror     | M3a, M3b0 to M3b2, M4a, M4b0 to M4b2, 32 nfet_01v8 2.5 um / 20 um in     |
|                | stacks of four, 3 dummy rows, p-tap ring and strips                    |
+----------------+------------------------------------------------------------------------+
| column         | M5a, M5b, M7a, M7b and the four M6 units, each in the generator's ring |
+----------------+------------------------------------------------------------------------+
| CL             | 4 x 2 cap_mim_m3_1 of 22.5 um x 22.5 um over the mirrors, bottom plate |
|                | on vss                                                                 |
+----------------+------------------------------------------------------------------------+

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

The load mirror is a cross quad, M6a on one diagonal and M6b on the other, with every unit's
source on the same side.

Extraction and checks
---------------------

``signoff run signoff/ota.toml`` judges the drawn cell on its own: zero DRC errors in Magic's
full rules and the kit's KLayout deck, an LVS match of 64 devices and 8 ports (dummies dropped),
and the row ota_dc_gain on the extracted netlist at tt, ss and ff. Its bench, ota_ol, takes the
bias block and the follower from their schematic netlists as its fixture, because a row of a
configuration of kind analog is measured only where every listed cell is drawn. The extraction
is capacitance only and finds WIRING_FF fF of wiring capacitance.

In signoff/bioamp.toml the ota cell carries its layout, so every macro bench simulates the
extracted ota. The estimated wire loads between the blocks in spice/bioamp.spice stay.

Schematic against extracted
---------------------------

RESULTS
