Noise contributions and the follower's M2
=========================================

The follower's M2 is an nfet_g5v0d10v5, and the kit's model of that device can give negative
thermal noise when it is fully on. A negative contribution would lower the noise bench's figure
without any sign in vin_uvrms.

The noise bench therefore runs .noise with a summary (one point per summary) and with sqrnoise
set, so that every device's integral from 1 Hz to 500 Hz stays a signed noise power. It prints
the ten largest shares of the input-referred noise power and the least one, and it fails if any
device has a negative or undefined contribution. The whole printout of the integrals, every
device and every noise source within it, is left in contributions.txt in the run folder.
vin_uvrms and vout_uvrms are unchanged.

At tt, ss and ff none of the 4756 integrals in the printout (input- and output-referred, for 179
devices and each of their noise sources) is negative or not a number. The shares below are of
the input-referred noise power (noise bench, schematic, commit 437957b).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Contribution
     - tt
     - ss
     - ff
   * - vin_uvrms
     - 2.989 uVrms
     - 2.944 uVrms
     - 3.101 uVrms
   * - xota.xm1a and xota.xm2a, input devices into the recycling diodes
     - 39.2 %
     - 38.6 %
     - 38.0 %
   * - xota.xm3a and xota.xm4a, recycling diode stacks
     - 37.7 %
     - 38.1 %
     - 36.4 %
   * - xota.xm3b and xota.xm4b, K = 3 sinks
     - 12.9 %
     - 13.2 %
     - 12.9 %
   * - xota.xm1b and xota.xm2b, input devices into the folding nodes
     - 5.3 %
     - 5.1 %
     - 5.9 %
   * - whole OTA
     - 99.86 %
     - 99.89 %
     - 98.02 %
   * - coupling cell (pseudo-resistors, well diodes, reset switches)
     - 0.032 %
     - 0.008 %
     - 1.87 %
   * - xfvf.xm2 (nfet_g5v0d10v5)
     - 0.00021 %
     - 0.00023 %
     - 0.00022 %

The largest single devices are the top devices of the two diode stacks, xm3a[3] and xm4a[3], at
10.3 % to 11.4 % each, followed by the eight input devices of xm1a and xm2a at 4.75 % to 4.90 %
each. The OTA's flicker noise is 76 % of the total at tt, 79 % at ss and 70 % at ff. M2's share
is almost all flicker, and its thermal part is positive at every corner, about 2e-7 % of the
total.
