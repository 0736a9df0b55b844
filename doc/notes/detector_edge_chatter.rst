High comparator chattered with switching wires beside its edge level
====================================================================

To shield the comparator outputs, one drawing of the detector put each output's track beside the
track of its own edge level. The window bench on the extracted detector then stopped at ff with
"ovl did not rise and fall twice along the ramp" (``signoff run signoff/detector.toml``): ovl
rose at 5.2830 ms and fell 0.36 us later. A rising outside_high pulled edge_high up through the
tracks' coupling and undid the trip before the hysteresis switches had turned, which CHO does
not cover.

With the edge levels on the first tracks of each channel, and vss, ibias and vdd between them and
the outputs, the bench still stopped the same way (ovl fell 0.3 us after it rose), because risers
of the logic ran beside the edge_high riser. Once risers kept 3.6 um from the risers of edge_low,
edge_high and ibias the bench passed, but 5.7 fF remained between above, which drives the high
hysteresis switch, and edge_high: the riser of above passed 1 um from the gate and drain rises of
MHR1. With that one capacitor tripled in the extracted ff deck, the comparator chattered again.

Risers now keep 3.6 um from the rises of those three nets as well. The largest coupling of a
switching net to an edge level was then 1.0 fF (outside_high to edge_high), and the window row
was met at every corner. With the longer pairs and mirrors of detector_edge_spread.rst it is
1.6 fF, and the row is met in every mismatch sample.
