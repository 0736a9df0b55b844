Folding nodes in triode
=======================

The first vcn generator was a stack of tied-gate NMOS devices with a bottom device in triode.
It left the OTA's folding nodes at 0.06 V to 0.1 V, so the recycling sinks ran in triode and the
gain collapsed. A triode bottom device that sets the right voltage at 50 nA would need a W/L near
1/400.

The fix is a replica of the NMOS cascode at a tenth of its current density, standing on a diode in
weak inversion (24 um / 4 um). The folding nodes now sit at 0.35 V to 0.47 V over the three
corners (ota_ol bench, schematic).
