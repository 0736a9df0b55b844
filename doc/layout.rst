Layout
======

Every leaf cell of the macro is drawn by a short Magic script of its own in layout/, which places
the kit's device generators at explicit coordinates and wires them by hand, with the matching
that the cell's ratios need. ``make layout`` writes the five cells and their generated devices
into build/layout, ``make pex`` writes the netlists that the macro's benches simulate, and
``make plots`` writes each cell's GDS and its plot (doc/layout.png for the ota,
doc/layout_CELL.png for the others). No GDS or extraction output is committed. The macro itself
stays hand-written SPICE above the leaves. No top level is drawn, so the estimated wire loads
between the cells in spice/bioamp.spice stay.

============ ========================================= ================ ========= ======= ======== ==============================
cell         script                                    size (um)        area      LVS     wiring   own configuration and row
                                                                        (um2)     devices (fF)
============ ========================================= ================ ========= ======= ======== ==============================
ota          ota.tcl with quad.tcl and mirror.tcl       101.0 x 114.5   11,569    64      1635     signoff/ota.toml, ota_dc_gain
coupling     coupling.tcl                               360.2 x 156.6   56,401    209     2947     signoff/coupling.toml, gain
bias         bias.tcl                                   95.9 x 71.6     6,865     103     849      signoff/bias.toml, startup
fvf          fvf.tcl                                    83.4 x 81.1     6,764     19      301      signoff/fvf.toml, pm_fvf
detector     detector.tcl                               140.5 x 102.4   14,382    94      1244     signoff/detector.toml, window
============ ========================================= ================ ========= ======= ======== ==============================

Areas, device counts and wiring capacitances are signoff's figures from the run of each cell's
configuration in the CI run of 2be50cc on a clean clone, and the rows' figures below come from the
same runs.

============ ===================== ===== ========= ========= =========
cell         row                   unit  tt        ss        ff
============ ===================== ===== ========= ========= =========
ota          ota_dc_gain, min 85   dB    92.94     92.28     91.48
coupling     gain, 39.5 to 40.5    dB    39.898    39.898    39.909
bias         startup, max 100      us    21.88     27.14     11.61
fvf          pm_fvf, min 60        deg   81.03     81.85     80.21
detector     window, min 0         mV    33.0      42.4      29.7
============ ===================== ===== ========= ========= =========

Each configuration of its own judges one drawn cell: zero DRC errors in Magic's full rules and
the kit's KLayout deck, an LVS match against the cell's schematic netlist, capacitance-only
extraction, and one row on the extracted cell at tt, ss and ff, with the other cells taken from
their schematics (benches/blocks.inc). The extraction's device counts leave out the dummies,
which LVS drops as shorted.

Extracted netlists in the macro
-------------------------------

In signoff/bioamp.toml each drawn cell carries its layout, capacitance-only parasitics and the
netlist that ``make pex`` writes. The target runs ``signoff extract`` on the cell's own
configuration and passes Magic's netlist through bioamp/pex.py, which leaves out every device
whose terminals all sit on one net: the 16 dummy transistors of the ota, the 36 of the bias
array and the 136 dummy MIM units of the coupling arrays. Such a device carries no current and
holds no changing charge, so no figure moves, but each is a model instance that every time step
evaluates. On the wake bench at tt the pruned netlists ran in 23 s to 25 s against 26 s to 28 s
with Magic's own (``signoff sim`` of the bench alone, all cells extracted, commit a2561be).
signoff matches every such netlist against the cell's schematic before a bench uses it, and
refuses one that does not match.

Well junctions of the pseudo-resistors
--------------------------------------

Each pseudo-resistor element of the coupling cell sits in an n-well on its centre node (cp or
cn), and that well's junction to the substrate leaks enough at ff and 70 C to matter for f_low.
Magic's sky130 extraction gives an n-well over the substrate only a capacitance, never a diode,
so a diode in the schematic would fail LVS (design note Well diodes in the coupling schematic
failed LVS). The coupling schematic therefore holds no diode, and cp and cn are ports of the
cell. LVS compares the cell without the junctions and matches. The macro adds both junctions one
level up, as the subcircuit coupling_wells in spice/bioamp.spice with its anodes on vss, sized
from the drawn well of the generator (2.56 um x 2.61 um, 6.68 um2 and 10.34 um a side). Every
bench that simulates the extracted coupling cell therefore still carries a well junction on cp
and cn. With the junctions at the drawn size, f_low at ff is 0.929 Hz with the schematic coupling
cell and 0.870 Hz with the extracted one (``signoff sim signoff/coupling.toml ac``, with and
without ``--schematic``), against 0.884 Hz before with the schematic's smaller estimate.


OTA
---

The ota cell is drawn by layout/ota.tcl, a Magic script that places the kit's device generators
at explicit coordinates and wires them by hand. The input quad and the recycling mirrors are
drawn by layout/quad.tcl and layout/mirror.tcl as subcells of their own. ``make layout`` writes
build/layout/ota.mag with its subcells, and ``make plots`` writes its GDS and doc/layout.png. No
GDS or extraction output is committed.

.. image:: layout.png

Floorplan
~~~~~~~~~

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
~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/ota.toml`` judges the drawn cell on its own: zero DRC errors in Magic's
full rules and the kit's KLayout deck, an LVS match of 64 devices and 8 ports (dummies dropped),
and the row ota_dc_gain on the extracted netlist at tt, ss and ff. Its bench, ota_ol, takes the
bias block and the follower from their schematic netlists as its fixture, because a row of a
configuration of kind analog is measured only where every listed cell is drawn. The extraction
is capacitance only and finds 1635 fF of wiring capacitance (signoff/ota.toml in .ci/run on a clean clone of commit 73ae743).

The ota was the first cell drawn. The table below gives the macro's rows when only it was
extracted.

The ota extracted alone
~~~~~~~~~~~~~~~~~~~~~~~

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
draws a different set of mismatch values. They stay within their limits. The recovery row was
unmet on both at that commit; fast restore has met it since.

Coupling network
----------------

.. image:: layout_coupling.png

The coupling cell is drawn by layout/coupling.tcl. Every capacitor is an instance of one
cap_mim_m3_1 unit of 10 um x 10 um, generated once and placed 338 times. The pseudo-resistor
elements and the reset switches are placed from the kit's generators. ``make
build/layout/coupling.mag`` writes the cell into build/layout.

Floorplan
~~~~~~~~~

The cell measures 360.2 um x 156.6 um (56,401 um2). Two capacitor arrays, inp on the left and
inn on the right, are mirror images about the centre line, and a column of 20 um between them
holds the small devices.

=========== =====================================================================================
region      contents
=========== =====================================================================================
left array  Cinp (100 units) and Cfp (1 unit) in an 11 x 11 core, 20 core dummies, 48 ring
            dummies, 13 x 13 units
right array Cinn and Cfn, placed as the left array turned over
centre      Mrp1 and Mrn1 at the height of 100 um, Mrp2 and Mrn2 at 56 um, each pfet_01v8 in the
            generator's own n-well and tap ring on cp or cn; S1, S2 and S3 at 74 um in one
            p-well over a deep n-well, with an n-well ring tapped to vdd
bottom      vss rail on metal3 under both arrays, with a substrate tap on each side of the centre
=========== =====================================================================================

The units sit at a pitch of 13.06 um across and 12 um up. A bottom plate must keep 1.34 um from
the MIM layer of a unit whose bottom plate is on another net (capm.11). The unit's via3 column
takes 1.66 um on one side, so the pitch across cannot be less than 13.0 um. This makes the cell
about 25 um wider than a 12 um pitch would.

Every top plate leaves its array on metal4. The plates of each column are joined by metal4
bridges across the row gaps, and one metal4 bus in the row gap just above Cf crosses every column
and runs to the centre. The bottom plates of the Cin units are merged into one metal3 sheet
across the gaps, and the dummies' plates into a second one on vss, which joins the rail. Neither
sheet can cross the other on metal3, so the plates leave on metal2 beneath the arrays. The
electrode plate (elp, eln) drops to metal2 in the outermost core column and leaves at the outer
edge under the ring. Cf's bottom plate (vref, out) drops to metal2 at the centre, runs down its
column beneath the Cin sheet and along the bottom dummy row to the centre. The electrode and
dummy sheets above it shield it from the inn top plates.

Ports are labelled in the top cell. vref, rst, en_b and out are on metal2 at the bottom of the
centre column, vdd on metal2 at its top, vss on the metal3 rail, elp and eln on metal2 at the outer
edges, inp and inn on their metal4 buses, and cp and cn on their metal2 verticals.

Matching
~~~~~~~~

The gain is the ratio of Cin to Cf, so each array places its 100 Cin units symmetrically about
its Cf unit. The 11 x 11 core has Cf at its centre and a dummy in each of the five places at every
corner (the corner place and the two next to it along each edge). The remaining Cin units are then
symmetric about Cf in both directions and share its centroid, so a linear gradient in either
direction leaves the ratio alone. The ring of dummy units gives the outer Cin units the same
surroundings as the inner ones, and every unit of an array has the same orientation.
Every dummy has both plates on vss.

The gain also depends on every femtofarad from out to inn, which adds to Cf. out and inn never run
side by side or cross. inn reaches the centre on its metal4 bus at the height of 86 um and runs on
metal2 from 74 um to 100 um, and out comes from below on metal2 and ends at the switches at 74 um,
so the two meet only at S2. The inp and inn routes, the pseudo-resistors and S1 and S2 mirror each
other, so both inputs see the same capacitance to the electrodes. S3 and the vdd tap have no
partner on the inp side.

Each pseudo-resistor element sits in its own n-well on its centre node. The reset switches share
one isolated p-well on vref, whose deep n-well is on vdd, with minimum drains on inp and inn.

Extraction and checks
~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/coupling.toml`` judges the drawn cell on its own: zero DRC errors in
Magic's full rules and the kit's KLayout deck, an LVS match of 209 devices and 12 ports (the 136
dummies dropped as shorted), and the row gain on the extracted netlist at tt, ss and ff. Its bench
is the macro's ac bench, with the other blocks taken from their schematics. The extraction is
capacitance only and finds 2947 fF of wiring capacitance. The planted layout fault
(tests/cases/out_plate_over_inn_array.patch) spreads out on metal5 over the inn array, which LVS
passes, and the gain row catches it.

The extracted capacitances that bear on the gain and the inputs are these
(build/extracted/coupling.spice):

============ ========= =========================================================================
nets         fF        source
============ ========= =========================================================================
elp to inp   1137.8    11.4 fF for each of the 100 Cin units
eln to inn   1137.8    as elp to inp
out to inn   10.8      9.5 fF within the Cf unit, 1.3 fF from the wiring around it
vref to inp  11.2      as out to inn, for Cfp
inp to vss   25.6      top plates and bus to the dummy plates and the substrate
inn to vss   25.3      as inp to vss
elp to vss   226.8     the Cin sheet to the substrate and to the dummy sheet beside it
cp to vss    6.4       well and wiring
cn to vss    6.0       well and wiring
============ ========= =========================================================================

Magic extracts 9.5 fF between the plates of a lone unit of 10 um x 10 um, beside the device
itself (a cell of one unit, ``signoff extract``). The value is consistent with the top plate being
counted again as metal4 over metal3. Every unit carries it, so it leaves the ratio of Cin to Cf
nearly unchanged. Out of the 10.8 fF from out to inn, the wiring adds 1.3 fF, and each Cin unit
carries 1.9 fF more than a lone unit from the bridges and the merged sheets. The junctions of the
pseudo-resistor wells to the substrate are not extracted, and the macro adds them (note
coupling_well_junction).

Schematic against extracted
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each cell gives the schematic figure, then the figure with the extracted coupling cell, from
``signoff sim signoff/coupling.toml ac`` with and without ``--schematic`` on the tree of commit
ad92594. Both use the well junctions sized from the drawn wells. The extracted gain is the same
in the coupling configuration's run of the CI of 2be50cc.

============ ===== ============ ================= =================== =================
row          unit  limit        tt                ss                  ff
============ ===== ============ ================= =================== =================
gain         dB    39.5 to 40.5 39.875 / 39.898   39.879 / 39.898     39.886 / 39.908
f_low        Hz    max 3        0.01077 / 0.01011 0.001910 / 0.001818 0.9294 / 0.8699
============ ===== ============ ================= =================== =================

The gain rises by 0.02 dB because each Cin unit gains slightly more capacitance than Cf. f_low
falls by about 6 % at ff, mostly because Cf carries its extracted 10.8 fF. The ss figure of f_low is
partly numerical, because gmin of 1e-15 S across the well junctions pulls the floating OTA inputs
below vref there.

Bias
----

.. image:: layout_bias.png

The bias cell is drawn by layout/bias.tcl in the same way as the ota. Each device size is
generated once by the kit's generator and every device is an instance of that cell, placed by
its origin. ``make build/layout/bias.mag`` writes the cell into build/layout.

Floorplan
~~~~~~~~~

The cell measures 95.9 um x 71.6 um (6,865 um2). The mirror array sits at the bottom left and the
two MIM capacitors at the bottom right. Above them a routing channel carries one metal3 track for
each of 26 nets, at a pitch of 0.8 um. The remaining devices stand in four rows above the channel.
No device has a guard ring of its own. Instead every row sits on a tap strip with its supply rail
on metal1, which keeps every diffusion within 7 um of a tap, well inside the 15 um of LU.2 and
LU.3.

============ ==================================================================================
region       contents
============ ==================================================================================
array        the 64 mirror units in an 8 x 8 core with a ring of 36 dummies, all pfet_01v8 of
             1 um / 4 um at a pitch of 5.4 um x 3.2 um, in one nwell. The ring of taps and the
             taps under every row are joined to vdd. 54.6 um x 32.4 um with its ring.
verticals    one metal2 line for each output net of the array, left of its ring
CD, CPOR     cap_mim_m3_1 of 14 um x 14 um each, side by side right of the array, each with its
             two metal4 plate stubs up to the channel
channel      26 metal3 tracks at 0.8 um between the array and the device rows
nmos row     MIN0 to MIN3, MINE, MDN, MDM, MDC, MRD, MRC, the clamp MDK1 and MDK0, and the
             cascode-gate stacks MK1, MK2, MC2, MC1 on a p-tap rail (vss)
pmos row     MP1, the four trim slices (MIPk beside MSk), MIPE, MUB, MUP, MRU, MRR on an n-tap
             rail (vdd)
vcp row      MP2, MP3, MP4 and the timer's MTD3
timer row    MTD0, MTD1, MTD2
============ ==================================================================================

A terminal leaves its device on a vertical stub to its net's track, on metal2 from the array and
the nmos row and on metal4 from the three pmos rows and the capacitor plates. Series devices
(the clamp, MK1 with MK2, MC2 with MC1, the vcp stack and the timer) are joined strip to strip on
metal1, and a device whose source is the supply goes straight to its rail, so only the nets that
leave a group reach the channel. The nmos row starts right of the array's verticals, whose
metal2 its stubs would meet, while the pmos rows start at the left edge of the cell, because
their metal4 stubs cross the verticals freely. MK2 and MC2 are drawn as four fingers of 6 um,
which LVS merges into the schematic's single 24 um device. The timer's capacitor and its trip
device MRC sit apart from the array, with the channel between them.

Ports are labelled on their tracks in the channel, and the internal net delay is labelled on its
track too.

Matching
~~~~~~~~

The start-up current, the trim window and the held trim all assume that every unit on the ibias
gate line carries the same current, so the reference, the fixed tail and the trim groups share
one array. The core, with row 0 at the bottom, is::

    row 7   F F T T N F F F
    row 6   T T T 3 3 T T T
    row 5   T T 2 0 1 2 T T
    row 4   T 3 T R R T 3 T
    row 3   T 3 T R R T 3 T
    row 2   T T 2 1 T 2 T T
    row 1   T T T 3 3 T T T
    row 0   F F F N T T F F

===== ======== ===== ===========================================================================
key   devices  units placement
===== ======== ===== ===========================================================================
R     MR       4     the centre 2 x 2
3     MT3      8     a pair on each side of the reference, one cell away from it, mirror
                     symmetric about both axes
2     MT2      4     the four diagonal corners of the inner 4 x 4, mirror symmetric about both
                     axes
1     MT1      2     rows 2 and 5, point symmetric
0     MT0      1     directly above the reference, 5.5 um from the array centre
T     MT       33    the rest, 32 of them in point-symmetric pairs
F     MF       10    the top and bottom rows, point symmetric
N     MN       2     the top and bottom rows, point symmetric
===== ======== ===== ===========================================================================

Every group except MT0 maps onto itself under a half turn about the array centre, so its
centroid is the centre and a linear gradient in any direction moves its current as it moves
the reference's. MT0 is a single unit and cannot share the centre of an even array. It takes the
nearest cell outside the reference, and the tail unit opposite it completes the pair, so the
tail together with MT0 is symmetric as well. The tail alone is then off centre by 1/33 of 5.5 um
(0.17 um), and MT0 carries the error of one unit over 5.5 um of gradient.

Every unit has its source on the left, its drain stub on the right and the same tap strip
0.3 um below its diffusion. The ring of dummies, with gate, source and drain on vdd, gives the
outer units of the core the same neighbours as the inner ones. The gate line is one metal1 bar
along each core row, joined by a metal2 spine in the first column gap. Each group's drain track
keeps the same place in every row's band.

Area
~~~~

The plan's target is about 80 um x 80 um. The cell is 15.9 um wider and 8.4 um lower. It was
80.5 um wide until CPOR grew from 10 um x 10 um to 14 um x 14 um (design note Reset switches
barely conducted with en tied high at ss and low passives), which no longer fits between CD's
stubs and sits beside CD. The array with its dummies and verticals takes about a third of the
area and the channel more than a quarter. The nmos row is 80 um wide, and MK2 and MC2 take 35 um
of it. The two upper pmos rows are nearly as wide, because MTD0 to MTD3 are 20 um long each and
MP2 to MP4 16 um.

Extraction and checks
~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/bias.toml`` judges the drawn cell on its own: zero DRC errors in Magic's
full rules and the kit's KLayout deck, an LVS match of 103 devices and 16 ports (dummies
dropped), and the row startup on the extracted netlist at tt, ss and ff. Its bench,
benches/startup.sp, is the macro's start-up bench, with every other block taken from its
schematic netlist through benches/blocks.inc. The extraction is capacitance only and finds
849 fF of wiring capacitance.

======= ===== ======= ===================== ===================== =====================
row     unit  limit   tt                    ss                    ff
======= ===== ======= ===================== ===================== =====================
startup us    max 100 22.14 / 21.88         26.95 / 27.14         15.45 / 11.61
======= ===== ======= ===================== ===================== =====================

Each cell gives the schematic figure, then the extracted one. The schematic figures come from
``signoff sim signoff/bias.toml startup --schematic`` on commit c6034d2, whose circuits are those
of 2be50cc, the extracted ones from ``signoff run signoff/bias.toml`` in the CI run of 2be50cc.
The supply current settles last at every corner on the schematic.

Follower
--------

.. image:: layout_fvf.png

The follower is drawn by layout/fvf.tcl. ``make build/layout/fvf.mag`` writes the cell into
build/layout.

Floorplan
~~~~~~~~~

The cell measures 83.4 um x 81.1 um (6,764 um2). Cc fills the lower half as a grid of 10 um x 10 um
cap_mim_m3_1 units, three high, filled column by column, so its 17 units take five full columns and
two places of the sixth. M1 stands above the grid's left end and M2 to its right.

========= ==========================================================================================
device    drawing
========= ==========================================================================================
M1        nfet_01v8_lvt of 32 um / 4 um as one finger in the generator's tap ring, inside a deep
          n-well whose n-well ring and tap are on vdd. The ring taps the isolated p-well, and it is
          tied to out with the source, so the body follows the output.
M2        nfet_g5v0d10v5 of 0.42 um / 6 um in its own tap ring on vss, 10 um from the deep n-well's
          ring. The generator draws the thick-oxide layers, so Magic grows the marker around it alone.
Cc        17 units. The top plates of each column are joined by a metal4 spine and the spines by a
          bar above the grid, which M1's drain reaches on metal2. The bottom plates reach metal4 at
          each unit's right edge, where a second spine runs down to a vss bar below the grid.
========= ==========================================================================================

out leaves M1's source on metal2 under M2 and rises to M2's drain. vss runs from M2's source and
ring over M2 and down the right edge to the bottom bar. in, ifvf, gate and out are labelled on
metal2, vdd on metal1 at the deep n-well ring and vss on metal2. M2's gate is a port of its own,
which the macro ties to ifvf, so the stability bench breaks the loop between the two.

Cc sets the loop's dominant pole and no ratio depends on it, so it has no dummies. The number of
units is one variable of the script, which the follower's planted fault changes together with the
schematic.

Extraction and checks
~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/fvf.toml`` judges the drawn cell on its own: zero DRC errors in Magic's full
rules and the kit's KLayout deck, an LVS match of 19 devices and 6 ports, and the row pm_fvf on
the extracted netlist at tt, ss and ff. The extraction is capacitance only and finds 301 fF of
wiring capacitance, 187 fF of it from ifvf to vss (the spines over the bottom plates), which adds
about 5 % to Cc.


Detector
--------

.. image:: layout_detector.png

The detector cell is drawn by layout/detector.tcl, which places the kit's device generators at
the centres given in its row table and wires them by a fixed pattern. ``make
build/layout/detector.mag`` writes build/layout/detector.mag with its generated devices. Every
transistor sits in the generator's own tap ring, and the rings of a group are joined by li along
the bottom edge of the row and tied to the group's body net at its left end. Above each row lies
a channel of metal3 tracks at a 0.65 um pitch, one a net, whose order and heights the table
lists. Each source, drain and gate rises on metal2 to the track of its net, and facing sources
and drains of neighbours on the same net are strapped on metal2 instead. A net that meets more
than one row rises on metal4 at the x that the riser table gives and joins its track in each
channel. The dwell capacitor lies over the top channel. Only its size is computed, from
xschem/sizes.json as in the schematic, so a change of dwell_units redraws it.

Floorplan
~~~~~~~~~

The cell measures 140.5 um x 102.4 um (14,382 um2). The channels take 44 um of the height and
the dwell capacitor 23 um.

======== =========================================================================================
row      contents
======== =========================================================================================
0        dwell sink MDS0 to MDS4 as a run of five nfet_01v8 units of 0.5 um / 20 um, then MFB, MFS,
         MFL and MAL
1        MDP, MDR, MTP and the edge and tail stacks MEL, MEH and MLT, each a run of three
         pfet_01v8 units of 1 um / 4 um, in one n-well on vdd; MDB and the nmos of the restore and
         ovl gates
2        low comparator: MLV, MLSV, MLA, MLB and MLSB in one n-well on low_tail; its mirror MLD and
         MLO, the nmos of its output gates and CLO; the load stack MLL, MLE and the pmos of the
         gates in an n-well on vdd
3        high comparator: MHT, MHA, MHB, MHSB, MHSV, MHV, the low replica MLR and CHT; its mirror
         MHD and MHO with MWIP in an n-well on vdd; MHL, MHE, MWIN, CHO and the high replicas MHR1
         and MHR2
top      CDW as 2 x 10 cap_mim_m3_1 units of 10 um x 10 um, one generated unit and 19 instances
======== =========================================================================================

The low comparator's n-well on low_tail keeps 2 um from the n-wells on vdd. MHR2 is an
nfet_g5v0d10v5 at the end of row 3, 2 um from the thin-oxide devices, so the thick-oxide marker
that Magic grows around it crosses no other device. Each MIM unit in a row sits 1.2 um above the
row's bottom line and 1.5 um from its left neighbour (capm.11).

Ports and the probed nets are labelled on metal3 in the top cell, each on a track of its lowest
channel.

========================================================================= =======
label                                                                     channel
========================================================================= =======
vss, dwell                                                                0
vdd, ibias, edge_low, edge_high, en_b, fast, rst, ovl, restore, restore_b 1
in, vref, en                                                              2
========================================================================= =======

Matching
~~~~~~~~

Each input pair is split into units of half its width (1 um / 4 um) and drawn ``A B B A``, A
for the ota_out device and B for the edge device, with every unit's source on the same side, so
both share one centroid and a linear gradient moves them alike. The reference switch of the
pair (MLSB, MHSB) and the hysteresis device on vref (MLV as four units of 8 um / 4 um, MHV as
two) stand beside it in the same well or ring. LVS merges the parallel units back to the
schematic's devices. Each mirror (MLD with MLO, MHD with MHO) sits in the row of its pair, with
its two devices side by side.

The edge stacks MEL and MEH and the tail and load stacks MLT and MLL are runs of identical
units, the edge stacks next to each other, so the currents that set both window edges share
one gradient. MHR1 sits beside the thick-oxide MHR2 below it in the stack.

CDW sets the dwell with the sink current, and no ratio depends on it, so the array has no dummy
ring. Its bottom plates are joined on metal3 across every gap and drop to the vdd track, and its
top plates are joined on metal4 down each column and along a bar under the array (design note
Detector powered up armed and delayed the start-up bench).

Coupling
~~~~~~~~

The comparator outputs (inside_low, outside_high), the edge levels, ibias and high_tail are nodes
of a few nanoamperes. Each comparator's output net stays in its own row, so it needs one track,
and carries 26 fF (inside_low) and 15 fF (outside_high) of wiring besides CLO and CHO. The edge
levels take the first tracks of a channel, then vss, ibias and vdd, then the outputs, so no
output runs beside its own edge level and ibias lies between the supplies. Risers keep 3.6 um
from the risers and rises of edge_low, edge_high and ibias. The largest coupling of a switching
net to an edge level is 1.6 fF (outside_high to edge_high). above couples 1.2 fF to high_tail,
which CHT (about 50 fF) holds as the high comparator changes side.
doc/notes/detector_output_wiring.rst, doc/notes/detector_edge_chatter.rst and
doc/notes/detector_switch_kick.rst give the failures that set these rules.

Extraction and checks
~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/detector.toml`` judges the drawn cell on its own: zero DRC
errors in Magic's full rules and the kit's KLayout deck, an LVS match of 94 devices and
12 ports (102 drawn devices with the split units), and the row window on the extracted detector
at tt, ss and ff. The bias block and the follower come from their schematics through
benches/blocks.inc. The extraction is capacitance only and finds 1244 fF of wiring capacitance.

The window bench gives, in mV from vref, the schematic figure, then the figure with the
extracted detector (``signoff sim signoff/detector.toml window --schematic`` on the detector's
sizes of commit 3fb2753, and ``signoff run signoff/detector.toml`` in the CI run of 2be50cc).

============== ================= ================= =================
figure         tt                ss                ff
============== ================= ================= =================
edge_low       -400.3 / -403.9   -357.7 / -361.7   -454.9 / -459.7
release_low    -82.8 / -63.6     -79.8 / -62.4     -89.4 / -67.9
edge_high      543.8 / 545.8     668.0 / 669.7     379.3 / 381.2
release_high   100.2 / 102.6     96.8 / 99.6       103.3 / 103.2
clip_low       -436.9 / -436.9   -404.4 / -404.4   -489.4 / -489.4
clip_high      605.2 / 605.2     717.3 / 717.3     469.3 / 469.3
window margin  36.6 / 33.0       46.7 / 42.4       34.5 / 29.7
detector_na    44.49 / 44.49     45.11 / 45.11     45.56 / 45.57
============== ================= ================= =================

The wiring on inside_low delays the low comparator's trip and release on the 0.3 V/ms ramp, so
the low edge moves 4 mV to 5 mV out and the low release 17 mV to 21 mV in towards vref. The
least margin of the nominal runs stays at ff, between the low edge and the follower's clip. With
every block extracted and 20 mismatch samples a corner (``signoff sim signoff/bioamp.toml window
--corner tt,ss,ff -j 3``), the least margin is 22.1 mV at tt, 20.4 mV at ss and 19.2 mV at ff
(doc/notes/detector_edge_spread.rst).
The macro with every cell extracted
-----------------------------------

Each cell gives the worst figure at that corner (the worst of 20 samples for a row with samples)
with only the ota extracted, then with all five cells extracted. The first figures come from
``signoff run signoff/bioamp.toml`` in the CI run of commit 3128d2f, the second from the same
command in the CI run of commit 2be50cc, each on a clean clone. The extracted netlists hold
their devices in another order than the schematics, so each fixed seed draws other mismatch
values, and the rows with samples move for that reason as well.

================== ====== ================ ================= ================= =================
row                unit   limit            tt                ss                ff
================== ====== ================ ================= ================= =================
function           dB     39.5 to 40.5     39.88 / 39.91     39.88 / 39.91     39.89 / 39.95
gain               dB     39.5 to 40.5     39.87 / 39.90     39.88 / 39.90     39.88 / 39.91
gain_mismatch      dB     39.5 to 40.5     39.86 / 39.89     39.87 / 39.89     39.87 / 39.90
noise              uVrms  max 6            3.026 / 3.022     2.978 / 2.976     3.143 / 3.147
f_low              Hz     max 3            0.01074 / 0.01011 0.00193 / 0.00182 0.8842 / 0.8699
f_high             Hz     min 2000         3459 / 3418       3210 / 3174       3517 / 3465
thd                %      max 1            0.0056 / 0.0042   0.0045 / 0.0034   0.0267 / 0.0827
range              %      max 1            0.085 / 0.091     0.268 / 0.300     0.544 / 0.508
idd                uA     max 5            2.422 / 2.423
trim               %      max 6            1.33 / 0.97       1.45 / 1.10       1.28 / 0.91
trim_spread        %      reported         2.49 / 2.45       2.49 / 2.44       2.50 / 2.46
trim_hold          %      max 6            1.33 / 0.97       2.45 / 1.92       1.11 / 1.13
pm_ota             deg    min 60           87.78 / 87.81     88.05 / 88.07     87.61 / 87.65
pm_reset           deg    min 45           51.39 / 52.01     50.34 / 50.95     50.30 / 50.95
pm_fvf             deg    min 60           80.73 / 81.17     81.61 / 81.96     79.83 / 80.37
startup            us     max 100          23.07 / 22.60     27.99 / 47.22     22.15 / 12.23
wake               us     max 1000         12.21 / 11.86     26.02 / 30.08     2.59 / 1.92
restore            us     max 1000         0 / 0             0 / 0             0 / 0
recovery           ms     max 1000         201.0 / 213.6     201.8 / 213.0     128.8 / 137.9
recovery_300       ms     max 300          213.5 / 232.2     214.0 / 231.5     140.8 / 160.5
dwell              ms     min 120          200.9 / 213.6     201.6 / 213.0     128.6 / 137.8
no_false_restore   -      max 0            0 / 0             0 / 0             0 / 0
window             mV     min 0            26.79 / 22.09     19.59 / 20.42     4.28 / 19.21
ovl_mark           -      max 0            0 / 0             0 / 0             0 / 0
ovl_response       us     max 20           8.78 / 10.88      10.76 / 15.73     6.94 / 7.13
standby            nA     max 10           1.816 / 1.805     1.620 / 1.631     3.275 / 2.751
cmrr               dB     min 60, stretch  80.45 / 79.12     83.06 / 81.41     66.53 / 66.21
ota_dc_gain        dB     min 85           92.94 / 92.92     92.28 / 92.22     91.48 / 91.49
ota_offset         mV     max 20           4.43 / 5.49       3.34 / 4.04       3.34 / 4.24
out_centre         mV     max 20           0.43 / 0.07       0.79 / 0.06       0.54 / 3.97
model_noise        %      max 20           2.29 / 2.45       2.19 / 2.21       11.01 / 9.58
================== ====== ================ ================= ================= =================

The detector between the two runs is not the same circuit. With every cell extracted its window
margin fell below zero at ff in some samples and its high comparator chattered, and its sizes
changed before this run (design notes Window edges spread past the follower's clip over mismatch
and High comparator chattered when its switches changed side). The dwell capacitor now returns to vdd
(design note Detector powered up armed and delayed the start-up bench), and the bias cell's CPOR
grew (design note Reset switches barely conducted with en tied high at ss and low passives).

The wiring adds to the capacitance of the inputs and of ota_out, so the upper corner falls by
1.1 % to 1.5 %. Each Cin unit gains slightly more extracted capacitance than Cf, so the gain at
100 Hz rises by 0.02 dB to 0.03 dB, and f_low at ff falls by 1.6 %. With the drawn and resized
detector the dwell grows by 6 % to 7 %, so the recovery rows take 9 ms to 20 ms longer and stay
inside their limits. Start-up at ss takes
47 us, set by the supply current, against 28 us before. The THD of the 2 mVpp tone at ff rose to
0.083 % and stays far under 1 %.
