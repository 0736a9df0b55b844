Follower clipped inside the input range
=======================================

With M1 at 8 um / 4 um and M2 at 0.42 um / 2 um, the follower's DC transfer with its sampling
capacitor (bias cell at code 7, schematic, commit 762be60 sizes) went flat (gain 0.5) at
vref - 0.35 V at ss and at vref + 0.36 V at ff. A 6 mVpp tone puts ota_out 0.30 V either side of
vref, and its THD through the whole channel was already 0.54 % at ff and 1.23 % at 7 mVpp (tran
deck with the amplitude raised, extracted ota). That left a band of 50 mV to 60 mV for the edges
of the overload window at the tightest corner of each side, less than a device voltage spreads
over the corners.

The low side ends where out reaches vss, at ota_out near VGS1, and the high side where M1 leaves
saturation, at ota_out near VGS1 + VGS2. M1 is now 32 um / 4 um, which lowers VGS1 by about
40 mV, and M2 is 0.42 um / 6 um, which raises VGS2 by about 0.16 V while X stays below 1.14 V at
ss. The flat points are now:

.. list-table::
   :header-rows: 1

   * - corner
     - low (gain 0.5)
     - high (gain 0.5)
     - gain 0.98 from
     - to
   * - tt
     - vref - 0.437 V
     - vref + 0.605 V
     - vref - 0.35 V
     - vref + 0.505 V
   * - ss
     - vref - 0.404 V
     - vref + 0.717 V
     - vref - 0.305 V
     - vref + 0.62 V
   * - ff
     - vref - 0.489 V
     - vref + 0.469 V
     - vref - 0.40 V
     - vref + 0.36 V

The flat points are from the window bench in the CI run of commit 3128d2f (schematic follower,
0.3 V/ms ramp, nominal), and the 0.98 points from a DC sweep of the follower alone with its bias
cell at the sizes of commit 29c7d32. With the wider follower the largest tone with THD at most
1 % is 8 mVpp at tt, about 7.1 mVpp at ss and 6.9 mVpp at ff (range bench, same CI run).
