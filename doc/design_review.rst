Design review
=============

The plan was reviewed by reading and hand calculation before any circuit was drawn, and a second
set of cases was read against the plan later. No simulation was run for either. Each case below
was worked with numbers from the kit's model files, and the plan or the testbench was changed to
meet it. The last column names the bench or test that shows the case in every sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ff, 70 C and low capacitance, a p+ diffusion on inn with its n-well on ota_out is a
       junction across Cf. Its leakage rises about a hundredfold from 27 C, ngspice adds 1 pS of
       gmin across it, and a 180 fF Cf then allows only 3.4 pS for 3 Hz. The first plan gave
       4 Hz to 14 Hz.
     - serious
     - Each pseudo-resistor is two back-to-back MOS-bipolar elements whose n-wells sit on their
       shared centre node, so no well is tied to inp, inn or ota_out. Every deck sets gmin to
       1e-15. The conductance budget is worked at ff with low capacitance.
     - ac bench, row f_low, at every corner
   * - R2
     - At ff and 70 C the single junction rectifies the 100 mV output swing (HD2 of 0.8 % to
       1.9 %), and the DC it pumps drifts 15 mV across the window, which leaks into the harmonic
       bins of a plain DFT.
     - serious
     - Back-to-back elements give an odd I-V law, so HD2 cancels. The tone starts at cosine
       phase, and the THD measurement fits the mean and a linear drift together with the
       harmonics.
     - tran bench, row thd; THD test with a known HD2 on a linear drift
   * - R3
     - The noise budget was worked at typical only. At 70 C flicker and weak-inversion thermal
       noise grow and the pseudo-resistor channel noise grows with f_low, giving 5.7 uVrms to
       8 uVrms against 6 uVrms.
     - serious
     - The budget is worked at ff. The input quad gets 200 um2 to 300 um2 a half device, the
       recycling mirrors and sinks run in strong inversion, and the pseudo-resistor share of
       f_low is held near 1 Hz at ff.
     - noise bench, row noise, at every corner
   * - R4
     - After a 50 mV electrode step of one polarity, a pseudo-resistor with gates on its own
       terminals and wells elsewhere passes only its off current (about 6 fA), so the output
       stays railed for minutes. No bench that starts from an operating point sees it.
     - serious
     - The MOS-bipolar element conducts exponentially in both polarities, through its channel
       one way and its junction into the centre well the other.
     - recovery bench, a 50 mV step of each polarity on each electrode, the project's own row
       of 1 s. The row is missed at tt and ss (14.5 s and over 120 s, recovery_long bench,
       schematic), and the design note Recovery after an electrode step records the analysis and
       three attempts
   * - R5
     - The loop-gain error 1/(A0 beta) is 1.06 % (0.09 dB) at 80 dB and holds at any frequency.
       At 70 dB the gain is 39.58 dB, 0.08 dB from the limit.
     - moderate
     - The OTA must reach 85 dB of DC gain at every corner over the output swing, and the gain
       budget carries the corrected term.
     - ota_ol bench, the project's row ota_dc_gain; rows gain and function
   * - R6
     - At ff, 70 C and low capacitance the thick-oxide M2 has gm near 2.8 uS, and with 2 pF of
       Cc the follower's phase margin is about 61 degrees before parasitic poles.
     - moderate
     - Cc of about 3.5 pF, sized at ff with low capacitance, with M2 in strong inversion.
     - pm_fvf bench, row pm_fvf, at every corner
   * - R7
     - The trim window was stated backwards and spans only -12.7 % to +20 % of a common mirror
       error. Clamping the computed code turned a reading of the wrong sign or unit into a valid
       looking code 15.
     - moderate
     - 33 fixed units with mid code 7. A missing, garbled, non-finite, wrong-sign or
       out-of-window reading is an error, a code outside 0 to 15 is a trim failure, and a
       confirming reading more than one step off is an error.
     - trim tests (each bad reading, each end of the range, both orders); row trim
   * - R8
     - The thermal floor up to f_high near 4.4 kHz folds into the 1 kHz band of the 2 kS/s ADC,
       so about 6 uVrms lands in 1 Hz to 500 Hz of the samples while .noise reads 4.8 uVrms.
     - moderate
     - f_high near 3.5 kHz at typical. The model prints the folded figure beside the .noise
       figure, as an estimate.
     - model bench and make record (not built yet, listed in signoff/pending)
   * - S1
     - ngspice takes a SIN source's value at t = 0 for the transient's operating point. With
       cosine phase the coupling capacitors settle with the +1 mV peak applied, so ota_out
       swings from 0.8 V down to 0.6 V and the upper half of the follower's range, its tightest
       at ff, is never tested.
     - serious
     - The tone source is zero at the operating point and rises to its cosine peak within
       1 us. The tone measurement prints the distance of ota_out's mean from vref, held to a
       bound of the project's own.
     - tran bench, the project's row out_centre
   * - S2
     - The floating centre n-well of each pseudo-resistor has a junction to the substrate that
       the four-terminal pfet model lacks. At ff and 70 C its leakage is fed from ota_out and
       biases one element forward, so the series conductance tends to that of the other element
       alone, and 0.25 pA pushes f_low past 3 Hz.
     - serious
     - The kit's n-well to substrate diode, with the drawn well area and perimeter, is part of
       the coupling schematic on each centre node, so every deck carries it, and the elements
       are sized to meet f_low with it.
     - ac bench, row f_low, at every corner
