Cascode load bias tracked the threshold
=======================================

A weak-inversion lvt diode under the PMOS cascode replica set vcp one threshold below vdd, so the
voltage left across the load devices followed Vth instead of their Vdsat. It was 0.61 V at ss and
only 0.30 V at ff, too much at one end and too little at the other.

The replica now stands on a series stack of three lvt devices in triode (0.5 um / 16 um each), a
self-cascode composite as in Low Voltage Circuit Design Techniques, section Self-Cascode Composite
Transistor. It holds 0.35 V to 0.45 V across the load at every corner (ota_ol bench, schematic).
