Design review
=============

The plan was reviewed by reading and hand calculation before any circuit was drawn, and a second
set of cases was read against the plan later. No simulation was run for either. Each case below
was worked with numbers from the kit's model files, and the plan or the testbench was changed to
meet it. The last column names the bench or test that shows the case in every sign-off run.

Rows C1 to C6 come from a reading and run of the first landed circuit, and rows D1 to D5 from a
review of the reset while disabled by reading and hand calculation, before it was built. Rows F1
to F5 come from a review of fast restore on overload by reading and hand calculation, with DC
sweeps of the follower alone and operating points of single devices, before it was built.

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
       of 1 s. With the pseudo-resistors alone the row is missed at tt and ss (14.5 s and over
       120 s, make recovery-long, schematic), as the design note Recovery after an electrode
       step records with three attempts. Fast restore (rows F1 to F5) meets it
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
     - model bench, row model_aliased_noise (4.00 uVrms at tt, 4.33 uVrms at ff, make test on
       commit 5e7ae7c); make record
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
     - The kit's n-well to substrate diode, with the drawn well area and perimeter, sits on each
       centre node, so every deck carries it, and the elements are sized to meet f_low with it.
       Since the coupling cell is drawn, the macro carries the two diodes (coupling_wells in
       spice/bioamp.spice), because extraction gives a well no diode (document Layout).
     - ac bench, row f_low, at every corner
   * - C1
     - The high-pass corner spreads about 1000 times from ss at 0 C to ff at 70 C, so a 300 mV
       step on one electrode leaves ota_out railed for 9 s to 24 s at tt and over 30 s at ss.
     - serious
     - None with this pseudo-resistor. The design note Recovery after an electrode step gives
       the analysis and three recorded attempts, and the row recovery stands unmet with its best
       figure. A low pulse of 100 us on en restores the channel (row restore).
     - recovery bench, the project's row recovery (listed in signoff/pending); restore bench,
       the project's row restore, over 20 samples a corner
   * - C2
     - With en low the ibias pin is pulled to vdd, so the system's 100 nA sink keeps drawing from
       vdd, while the macro itself draws picoamperes (design note Standby current through ibias).
     - moderate
     - The pin table says that the system turns its sink off while en is low. A standby bench
       measures the macro with en low and the sink off.
     - standby bench, the project's row standby
   * - C3
     - The follower's M2 is an nfet_g5v0d10v5, which the kit gives negative thermal noise when fully
       on, so .noise could read low.
     - moderate
     - The noise bench prints the largest contributions and the most negative one at every
       corner. The design note Noise contributions records that none is negative.
     - noise bench, rows noise and noise_stretch
   * - C4
     - The recovery deck existed twice, with two bounds.
     - minor
     - One deck whose bound is a parameter. make recovery-long sets it to 120 s.
     - recovery bench
   * - C5
     - After a long standby, or after a supply ramp with vref already present, ota_out rails when
       en rises and stays dead for seconds to minutes, while the startup row passes because it
       judges only the bias currents.
     - serious
     - Reset while disabled: S1 (inp to vref) and S2 (inn to ota_out) on rst, S3 (ota_out to vref)
       on en_b, with rst held for about 150 us after en rises by a timer in the bias cell.
     - wake bench, both cases, the project's row wake over 20 samples a corner; startup row
   * - C6
     - The cmrr bench divided the output of a 1 V differential drive by that of a 0.5 V
       common-mode drive, so it read 6.02 dB high.
     - moderate
     - The bench divides each output by its own input. The design note CMRR bench read 6 dB high
       finds that the OTA's mismatch sets the worst sample.
     - cmrr bench, stretch row cmrr
   * - D1
     - Released before the OTA is biased, the network forces the OTA's offset onto inn through Cf,
       so ota_out lands at about 106 times the offset (about 89 mV for one sigma).
     - serious
     - S1 and S2 stay closed for the timer's delay after en rises, so the OTA settles in unity gain
       and stores its own offset. The loop's phase margin in that connection is shown by the
       pm_ota bench (design note Phase margin of the reset loop).
     - wake and restore benches over 20 samples a corner; the project's rows pm_reset and
       ota_offset
   * - D2
     - A plain nfet_01v8 switch passes 0.8 V only weakly from a 1.62 V gate at ss and 0 C.
     - serious
     - The switches are nfet_01v8_lvt with their body on vref, so they have no body effect. en must
       be held low for 1 ms after the supplies are valid.
     - wake and restore benches at ss; row pm_reset at ss
   * - D3
     - A minimum n+ drain on inp or inn leaks about 70 fA to the substrate at ff and 70 C, and its
       shot noise is not simulated.
     - moderate
     - W of 0.42 um with minimum drains on inp and inn. Run on the circuit, that leakage moved both
       inputs 86 mV below vref at ff and raised the worst offset to 27 mV, so the switches sit in
       an isolated p-well with their body on vref, where their junctions are near zero bias
       (design note Reset switches moved the inputs off vref). The junction noise is an estimate
       in that note, for the model to add.
     - ac bench, row f_low at ff; offset bench, the project's row ota_offset; cmrr bench
   * - D4
     - A 0.15 V window lets a part start outside the follower's input range of 0.8 V plus or minus
       0.12 V.
     - minor
     - The wake and restore windows are 0.12 V.
     - wake and restore benches
   * - D5
     - Redefining the startup bench to judge ota_out would change the meaning of a locked row.
     - minor
     - The startup bench stays on the bias currents, and the wake bench and row are the
       project's own. The timer draws the same current before and after its trip, so the startup
       row does not see it (design note Reset timer stepped the bias current).
     - startup bench, row startup; wake bench
   * - F1
     - The follower clips before the OTA does: its gain stays above 0.98 only up to vref + 0.25 V
       at ff and down to vref - 0.30 V at ss. With edges near vref plus or minus 0.4 V, a 4 mV
       step at ss parks ota_out where the follower's output is flat and ovl is low, so nothing
       restores and the ADC reads an unmarked rail for seconds.
     - serious
     - The follower's range was widened first (design note Follower clipped inside the input
       range), and the edges are replicas of its limits, set between the largest in-range output
       and its flat point at every corner (design note Window edges of the overload detector).
     - window bench, the project's row window over 20 samples a corner; range bench, row range
   * - F2
     - A 1 ms dwell restores on an ordinary R wave of 4.5 mV, which stays out for about 7 ms, so
       the R peak is stored as the new zero and the ST segment is blanked on every beat.
     - serious
     - A dwell of about 130 ms to 200 ms, longer than the widest QRS, restarted whenever the
       comparators let go. A step still returns within 0.3 s.
     - recovery bench, rows dwell, recovery and recovery_300; no_false_restore bench and row
   * - F3
     - The bias block has no vref pin, and an edge made from a device voltage on vref spreads
       84 mV to 150 mV over the corners, more than the band it must fit.
     - moderate
     - The edges are replicas of the follower's limits, referred to vss as those limits are.
       vref carries only the gates of the hysteresis devices. Their spread over corners and
       mismatch is budgeted in the design note Window edges of the overload detector.
     - window bench, row window
   * - F4
     - In the built timer only en low pulls rst up, so discharging the delay alone would never
       close S1 and S2.
     - moderate
     - The detector's restore drives a discharge device on the delay (MRD) and a pull-up on rst
       (MRR) beside the en pull-up. Both hold until ota_out is back, and the timer then releases
       rst as after en rises.
     - recovery bench, rows recovery and recovery_300; ovl_mark bench
   * - F5
     - ota_out is back inside the window about 5 us after S2 closes while rst stays high for
       another 89 us to 141 us, so at 2 kS/s an unmarked sample that reads vref lands in 18 % to
       28 % of restores.
     - minor
     - ovl is high while ota_out is outside the window or rst is high.
     - ovl_mark bench, rows ovl_mark and ovl_response
   * - F6
     - At ss the OTA compresses short of the high edge, so an overload parked there spoils
       samples with ovl low and starts no restore.
     - moderate
     - Open (design note Window edges of the overload detector).
     - no bench
