Steps returned inside the window and stayed far from vref
=========================================================

The first detector restarted its dwell whenever ota_out was back inside the window. After a step
of -50 mV on eln at tt (recovery bench, schematic, tree of commit 29c7d32), ota_out railed high,
and the pseudo-resistors brought it inside the high edge (vref + 0.53 V) after about 40 ms,
before the dwell ended. From there they conduct little, and ota_out was still at vref + 0.385 V
after 0.29 s and outside 0.15 V after 1.2 s, so the recovery row failed with no restore.

Each comparator now holds once it trips. Its pair changes its reference side from the edge to a
device on vref, 16 times (low side) or 8 times (high side) the ota_out device, so it lets go only
when ota_out is back within 60 mV to 80 mV (low) or about 0.1 V (high) of vref. The dwell runs
until then, and a step that the pseudo-resistors bring back inside the window but leave away from
vref still restores. A beat or a tone outside the window crosses back within a period, so it
restarts the dwell as before. The release must lie farther from vref than any offset a restore
leaves (row ota_offset, 20 mV), or a restore would be followed by another.

Two faults came with the first hysteresis. The switches that pick the side were pfet_01v8 with
their body on vdd; with their source at 0.62 V at ff they dropped 0.1 V and moved the low edge by
130 mV, so the pair and its switches now share an n-well on low_tail and the switches are lvt.
The switch gates first followed the comparator outputs themselves, which made a negative loop
that parked inside_low at 0.66 V; both switches are now driven from gates. The kick of the
switches through the pair then made the gate chain ring at the threshold, so inside_low and
outside_high each carry about 50 fF. The high comparator's tail carries another 50 fF
(detector_switch_kick.rst).
