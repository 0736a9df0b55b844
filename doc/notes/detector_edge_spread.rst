Window edges spread past the follower's clip over mismatch
==========================================================

With every block extracted, the window bench at ff (``signoff sim signoff/bioamp.toml window
--corner ff -j 3``, commit f6d8b37, 20 samples) put the low edge between vref - 455 mV and
vref - 508 mV (sigma 13 mV) against the follower's clip near vref - 489 mV. The row fell to
-18.1 mV in sample 14 and to -10.6 mV in sample 7, both on the low side. The high edge spread
with a sigma of 20 mV. The nominal low edge at ff sat only 14 mV inside the clip, so the row
depended on the draw, and the previous sign-off run had passed with another one.

The spread came from small lvt devices. The sigma of an lvt pfet's threshold is 10.9 mV um over
the square root of its area, twice that of a pfet_01v8, and each comparator trips on a current
balance, so a threshold step in its mirror counts twice at the input. The kit's mismatch gives
these parts of the low edge's spread:

.. list-table::
   :header-rows: 1

   * - devices
     - old size
     - sigma at the input
     - new size
     - sigma at the input
   * - pair MLA, MLB (lvt pfet)
     - 2 um / 2 um
     - 7.7 mV
     - 2 um / 4 um
     - 5.4 mV
   * - mirror MLD, MLO
     - 1 um / 4 um, 2 um / 4 um
     - 4.1 mV
     - 2 um / 8 um, 4 um / 8 um
     - 2.1 mV
   * - replica MLR (lvt nfet)
     - 0.55 um / 4 um
     - 3.7 mV
     - 1 um / 10 um
     - 1.7 mV

The high edge took most of its spread from its lvt pfet mirror MHD, MHO at 2 um / 2 um and
4 um / 2 um (about 13 mV at the input), and from the tail and load MHT, MHL, which copy MLR. The
mirror is now 4 um / 4 um and 8 um / 4 um, at the same W/L, so the pair keeps its drain headroom
at ss. MLR at 1 um / 10 um runs at about 1.4 times its former current density. With the new
sizes the nominal low edge (extracted detector) moved 15 mV inward at ff and 10 mV outward at
ss, where the band to the in-range output was wider.

The same bench with the new sizes, every block taken from its extracted netlist in build/pex
(``signoff sim signoff/bioamp.toml window --corner tt,ss,ff -j 3``, 20 samples a corner), gives,
in mV from vref:

.. list-table::
   :header-rows: 1

   * - corner
     - low edge, mean (range)
     - high edge, mean (range)
     - least margin
   * - tt
     - -406 (-415 to -394)
     - 547 (529 to 564)
     - 22.1
   * - ss
     - -364 (-372 to -352)
     - 671 (653 to 688)
     - 20.4
   * - ff
     - -462 (-471 to -450)
     - 383 (364 to 400)
     - 19.2

The low edge's sigma is now 6.1 mV and the high edge's 13 mV. The least margin is the low edge
against the clip at tt and ff and the high edge against the clip at ss. The detector draws
42.8 nA to 49.0 nA over the corners and samples with ota_out at vref.
