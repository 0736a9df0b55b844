CMRR bench read 6 dB high, and the OTA sets its worst sample
============================================================

The cmrr bench drives the electrode pair at 50 Hz twice, first with 0.5 V on each electrode in
antiphase (1 V differential) and then with 0.5 V on both in phase (0.5 V common mode). It divided
the two output amplitudes directly, so every figure read 20 log10(2) = 6.02 dB high. The bench now
divides each output by the input of its own kind and prints differential_gain_db and
common_mode_gain_db beside cmrr_db. Every sample moved down by 6.02 dB (tt sample 8 went from
86.86 dB to 80.84 dB).

Hand check
----------

Without mismatch the only difference between the two inputs is the estimated 1 fF wire load
cw_feedback from ota_out to inn, which adds to Cf on the inverting side alone. A common-mode input
reaches inp scaled by a = Cin/(Cin + Cf + Cp), and the output is then

.. code-block:: text

   Acm = a * Cw / (Cf + Cw)

A 10 um unit gives Cf = 206.0 fF at tt (2 fF/um^2 over 10.15 um sides). With Cw = 1 fF and
a = 0.989 (v(inp) over the common-mode input, read from the same run), Acm is 4.78e-3 (-46.4 dB)
and the differential gain Cin/(Cf + Cw) is 99.5 (39.96 dB), so the CMRR is 86.4 dB. The bench at
tt without mismatch gives a differential gain of 39.88 dB, a common-mode gain of -46.61 dB and a
CMRR of 86.49 dB. With cw_feedback removed in a scratch copy of that run it gives 109.1 dB, so
this wire load sets the figure of the circuit without mismatch.

Results
-------

The runs are ``signoff sim signoff/bioamp.toml cmrr --corner C --samples 20 -j 2`` (seeds 1 to 20)
and the same with ``--samples 0``, on the schematic at commit 9188388.

======  ====================  ================  ======  ============  ================
corner  CMRR, nominal (dB)    CMRR, worst (dB)  sample  CM gain (dB)  DM gain (dB)
======  ====================  ================  ======  ============  ================
tt      86.49                 80.84             8       -40.96        39.873 to 39.889
ss      87.46                 82.64             8       -42.76        39.876 to 39.892
ff      86.67                 60.19             19      -20.31        39.879 to 39.896
======  ====================  ================  ======  ============  ================

Nominal is the run without mismatch. The common-mode (CM) gain is that of the worst sample, and the
differential (DM) gain spans the 20 samples. The specification's stretch row (at least 60 dB)
holds at ff by 0.19 dB. At ss the OTA inputs sit near 0.68 V instead of at vref because of gmin
(design note Input common mode under gmin), so the ss figures are taken at that operating point.

Worst sample at ff
------------------

Sample 19 at ff was rerun in scratch copies of its deck with one group of devices at a time
pointed at copies of the kit subcircuits (pfet_01v8, pfet_01v8_lvt, nfet_01v8, nfet_01v8_lvt,
cap_mim_m3_1) whose AGAUSS term is multiplied by zero. The AGAUSS call stays in place, so every
other device keeps its own draw. The printed Cinp[0], Cfp, Cfn and the delvto of Mrp1, Mrn1,
M1a[0] and M2a[0] were unchanged in every rerun except where their group was removed, and
removing every group gave 86.67 dB, the ff figure without mismatch.

=========================================  =========  ===========
mismatch removed                           CMRR (dB)  change (dB)
=========================================  =========  ===========
none                                       60.19
pseudo-resistors (Mrp1, Mrp2, Mrn1, Mrn2)  60.24      +0.05
Cin and Cf (all 202 units)                 60.26      +0.07
bias block                                 60.88      +0.69
follower and ADC sampling switch           60.19      0.00
OTA, every device                          88.80      +28.61
OTA input pair only (M1a, M1b, M2a, M2b)   75.74      +15.55
=========================================  =========  ===========

The OTA sets the worst sample. With the OTA's mismatch alone kept the sample gives 61.02 dB, and
with the input pair's alone 62.91 dB. Removing any one of the four input quads gains between
0.2 dB and 3.7 dB, so no single device carries it.

The error shows at the OTA inputs. Under common-mode drive, v(inp) - v(inn) is 0.953 mV per volt
in sample 19 and 9.6 uV per volt with the OTA's mismatch removed. Multiplied by the noise gain of
about 101, it accounts for the whole common-mode output of 0.0965 V/V, so the OTA itself rejects
common mode by only about 60.4 dB in this sample. The error is in phase with the drive. An ideal
1.046 uA source in place of the bias block's tail output leaves 60.18 dB, so the conversion does
not pass through the tail's output conductance.

The worst samples at tt and ss (sample 8 at both) were taken apart the same way. Removing the
OTA's mismatch brings them to 86.02 dB and 86.94 dB, back to the figure without mismatch, while
removing the pseudo-resistors' or the capacitors' mismatch moves them by less than 0.35 dB.

The stretch row gates nothing, and no change to the OTA is made for it.

With the reset switches
-----------------------

The reset switches were added after the runs above. With their body on vref the worst samples of
the CI run on a clean clone of commit 304f31b are 79.4 dB at tt, 82.4 dB at ss and 63.7 dB at ff
(cmrr bench, 20 samples a corner, schematic), so the stretch row holds at ff by 3.7 dB. With the
switches' body on vss the worst sample at ff had been 47.2 dB (design note Reset switches moved the
inputs off vref). The decomposition above was not repeated on the circuit with the switches.
