Reset switches moved the inputs off vref
========================================

S1, S2 and S3 were first drawn as nfet_01v8_lvt of 0.42 um / 0.15 um with their body on vss. A
minimum drain on inp or inn (0.12 um2, 1.42 um) then leaks 74 fA to the substrate at ff and 70 C
(operating point of one switch with 0.8 V on its drain, ff corner files, schematic). The
pseudo-resistors carry that current back from vref and ota_out, so at ff both OTA inputs sat at
0.714 V instead of 0.8 V. Each pseudo-resistor then worked 86 mV into its exponential region,
where its conductance follows its element's threshold, and the mismatch between the two sides
set the output:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - ff, 20 samples
     - body on vss
     - body on vref
   * - ota_offset_mv, worst
     - 27.2 mV
     - 4.8 mV
   * - cmrr_db, worst
     - 47.2 dB
     - 63.7 dB
   * - f_high_hz, nominal
     - 3192 Hz
     - 3735 Hz
   * - f_low_hz, nominal
     - 0.791 Hz
     - 0.884 Hz

The figures come from ``signoff sim signoff/bioamp.toml offset|cmrr|ac --corner ff`` on the
schematic, before and after the change. The switches now sit in an isolated p-well over a deep
n-well on vdd, with their body on vref. Their junctions on inp, inn and ota_out then see only the
few millivolts between those nodes and vref. Each acts as a conductance of 1.7 pS to vref at ff and
70 C (the same operating point with the drain 10 mV above the body), which carries no DC current
at inp and none at inn, where the OTA holds the input at vref. The p-well to deep n-well junction
lies between vref and vdd, and the model leaves it out, as it does for the follower's M1.

The junctions' noise is not simulated, because ngspice gives the MOS junctions no shot noise. At
zero bias a junction of 1.7 pS has a current noise of 4kTG, about 1.8e-16 A/rtHz at 70 C. On inn
it reaches the output through Cf, which gives an estimated 1.6 uVrms referred to the input from
1 Hz to 500 Hz, and on inp, behind 20 pF, about 1.4 uVrms. These are estimates, and the model
gives its own estimate beside the noise figure (document Behavioural model, section Results).
