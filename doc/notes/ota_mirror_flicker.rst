Recycling mirror flicker noise
==============================

With the recycling diodes and sinks at L = 16 um, the macro's input-referred noise was about
10 uVrms at ff, because the flicker of M3a and M4a reaches the output K = 3 times. In this kit the
drain flicker current of a device in strong inversion falls about as 1/L and barely depends on W.

Each mirror unit is now four nfet_01v8 of 2.5 um / 20 um in series (80 um of channel), with the
K = 3 sinks built of three copies of that stack. The noise bench gives 2.99 uVrms at tt and about
3.1 uVrms at ff (schematic).
