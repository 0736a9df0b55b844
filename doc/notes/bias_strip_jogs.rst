Strip jogs of the short bias devices left metal1 notches
=========================================================

In the bias layout every terminal of a device in the rows above the channel leaves on a
vertical stub, metal2 in the nmos row and metal4 in the pmos rows. The source and drain strips of
a 0.5 um device lie 0.395 um from its gate, too close for three stubs side by side, so each strip
jogs outwards on metal1 to a via 0.845 um from the device centre. The first jog was a strap
0.3 um high ending in the via's 0.4 um pad. Between the pad and the upper end of the strip it
left a notch of 0.135 um, and Magic's drc(full) style reported 147 met1.2 errors on the first
build of layout/bias.tcl. The same check found two smaller slips: the gate spine of the mirror
array, 0.3 um wide, left 0.04 um notches beside its via pads (16 met2.2 errors), and the
contact lines of the array's tap ring met the row taps' contact lines off centre at the four
corners (licon.1 and mcon.1, 4 errors each).

The jog strap is now as high as the pad, the spine is as wide as its pads, and the contact lines
of the ring and of the row taps start 0.12 um from their strip ends, so they overlap whole at the
corners. Magic's full rules then found no error, and ``signoff run signoff/bias.toml`` passed
both DRC decks.
