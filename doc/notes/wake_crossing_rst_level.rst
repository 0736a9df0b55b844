Reset switches barely conducted with en tied high at ss and low passives
=========================================================================

With en tied to the supply ramp, only the power-on reset capacitor CPOR raises rst, as a divider
against the rest of the node. Once bias and coupling were drawn, rst carried about 31 fF of gates
and wiring against CPOR's 0.2 pF, so it rose to 1.405 V (0.87 vdd) at ss with 1.62 V, 0 C and low
passives. The lvt reset switches then had about 0.6 V of gate drive over vref and barely
conducted. The OTA did not settle in unity gain before the timer released rst, and the wake
bench's third case ended 401 mV to 669 mV off vref (``make crossings``, crossing ss_lowrc, on
commit ad92594 with ota, coupling, bias and follower extracted). The schematic passed, because
its rst node held only the 10 fF wire estimate.

The same deck with CPOR alone scaled in the extracted netlist gave these offsets after the
release:

============== ======== ==========
CPOR           rst      offset
============== ======== ==========
10 um x 10 um  1.405 V  658 mV
12 um x 12 um  1.459 V  33 mV
14 um x 14 um  1.496 V  2.4 mV
17 um x 17 um  1.532 V  1.5 mV
============== ======== ==========

CPOR is now 14 um x 14 um, placed beside the timer capacitor CD because the space between CD's
plate stubs holds only a 10 um unit. The bias cell grew from 80.5 um to about 96 um in width.
Both samples of the crossing then woke within 26 us, with offsets of -3.2 mV and 17.8 mV.
