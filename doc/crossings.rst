Corner crossings
================

The three locked corners pair slow transistors with the low supply, 0 C and high resistance and
capacitance, and fast transistors with the high supply, 70 C and low resistance and capacitance.
The specification's ranges (1.62 V to 1.98 V, 0 C to 70 C) also allow the other pairings, so each
block's shortest bench is run once more at the eight crossings below. They are defined in
crossings/crossings.toml, which includes the sign-off configuration and adds only corners. It
sits outside signoff/ because CI runs every configuration there whole.

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 15 35

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_198_0
     - ss
     - 1.98
     - 0
     - high
   * - ff_162_70
     - ff
     - 1.62
     - 70
     - low
   * - ss_162_70
     - ss
     - 1.62
     - 70
     - high
   * - ff_198_0
     - ff
     - 1.98
     - 0
     - low
   * - tt_0
     - tt
     - 1.8
     - 0
     - typical
   * - tt_70
     - tt
     - 1.8
     - 70
     - typical
   * - ss_lowrc
     - ss
     - 1.62
     - 0
     - low
   * - ff_highrc
     - ff
     - 1.98
     - 70
     - high

Running the crossings
---------------------

``make crossings`` runs the benches idd, ota_ol, pm_ota, pm_fvf, startup, ac, noise, offset,
trim, wake and restore at every crossing, and ota_ol at trim codes 0 and 15 at ss, ff and the six
ss and ff crossings. Each run is one command, two at a time on one core each::

    signoff sim crossings/crossings.toml BENCH --corner CORNER -j 1 --out build/crossings/BENCH/CORNER

The trim, wake and restore runs add ``--samples 2`` (fixed seeds 1 and 2), and the trim code runs
add ``--at code=0,15``. The ac and offset runs take the 20 fixed-seed samples that the rows
gain_mismatch and ota_offset ask for. The printed output of each run is kept as
build/crossings/BENCH/CORNER.log beside its run folder. A run that misses a row or cannot run
leaves CORNER.failed.log instead, and the next ``make crossings`` repeats it. The sweep is not
part of CI and takes about nine minutes on two cores.

Results
-------

Every figure below comes from the schematic netlists of commit ba5b56e and was printed by
``make crossings``. No layout is drawn, so no figure is extracted. Every row is met at every
crossing, and no run failed. The worst figure of each row over the eight crossings is:

.. list-table::
   :header-rows: 1
   :widths: 40 22 14 24

   * - Row
     - Limit
     - Worst
     - Crossing
   * - gain at 100 Hz (dB)
     - 39.5 to 40.5
     - 39.864
     - ff_198_0
   * - gain at 100 Hz, worst of 20 samples (dB)
     - 39.5 to 40.5, own row
     - 39.852
     - ff_198_0
   * - high-pass corner (Hz)
     - at most 3
     - 0.884
     - ff_162_70
   * - upper corner (Hz)
     - at least 2000
     - 2944
     - ff_highrc
   * - input-referred noise, 1 Hz to 500 Hz (uVrms)
     - at most 6, stretch 4
     - 3.111
     - ff_162_70
   * - supply current at code 7 (uA)
     - at most 5 at tt
     - 2.390
     - ff_198_0
   * - supply error after trim, 27 C and 1.8 V (%)
     - at most 6
     - 0.74
     - the three ss crossings
   * - supply error before trim, sigma of two samples (%)
     - reported
     - 0.061
     - the three ss crossings
   * - supply error with the trim held at the crossing (%)
     - at most 6
     - 1.59
     - ss_lowrc
   * - OTA loop phase margin (deg)
     - at least 60
     - 87.5
     - ss_lowrc
   * - OTA phase margin in reset (deg)
     - at least 45, own row
     - 48.0
     - ss_lowrc
   * - follower loop phase margin (deg)
     - at least 60
     - 74.0
     - ff_198_0
   * - bias start-up (us)
     - at most 100
     - 39.4
     - ss_198_0
   * - OTA open-loop DC gain at code 7 (dB)
     - at least 85, own row
     - 89.87
     - ff_162_70
   * - OTA open-loop DC gain at code 0 (dB)
     - at least 85, own row
     - 91.65
     - ff_162_70
   * - OTA open-loop DC gain at code 15 (dB)
     - at least 85, own row
     - 87.38
     - ff_162_70
   * - OTA output offset, worst of 20 samples (mV)
     - at most 20, own row
     - 6.19
     - ff_198_0
   * - wake, worst of two samples (us)
     - at most 1000, own row
     - 0
     - every crossing
   * - restore, worst of two samples (us)
     - at most 1000, own row
     - 0
     - every crossing

The figures at each crossing follow. The specification bounds the supply current at the typical
corner only, so the idd figures are held to 5 uA for reference. The trim and trim_spread rows run
at 27 C and 1.8 V with the crossing's process and passives, as the rows ask.

.. list-table::
   :header-rows: 1
   :widths: 20 8 12 7 7 7 7 7 7 7 7

   * - Row
     - Bench
     - Limit
     - ss_198_0
     - ff_162_70
     - ss_162_70
     - ff_198_0
     - tt_0
     - tt_70
     - ss_lowrc
     - ff_highrc
   * - gain at 100 Hz (dB)
     - ac
     - 39.5 to 40.5
     - 39.880
     - 39.877
     - 39.895
     - 39.864
     - 39.872
     - 39.889
     - 39.867
     - 39.887
   * - gain at 100 Hz, worst of 20 samples (dB)
     - ac
     - 39.5 to 40.5, own row
     - 39.869
     - 39.865
     - 39.884
     - 39.852
     - 39.861
     - 39.878
     - 39.856
     - 39.875
   * - high-pass corner (Hz)
     - ac
     - at most 3
     - 0.00192
     - 0.884
     - 0.655
     - 0.00249
     - 0.00219
     - 0.754
     - 0.00252
     - 0.681
   * - upper corner (Hz)
     - ac
     - at least 2000
     - 3406
     - 3699
     - 3037
     - 4231
     - 3763
     - 3383
     - 4275
     - 2944
   * - input-referred noise, 1 Hz to 500 Hz (uVrms)
     - noise
     - at most 6, stretch 4
     - 2.935
     - 3.111
     - 3.071
     - 2.994
     - 2.969
     - 3.087
     - 2.981
     - 3.050
   * - supply current at code 7 (uA)
     - idd
     - at most 5 at tt
     - 2.385
     - 2.363
     - 2.369
     - 2.390
     - 2.374
     - 2.383
     - 2.354
     - 2.389
   * - supply error after trim, 27 C and 1.8 V (%)
     - trim
     - at most 6
     - 0.74
     - 0.54
     - 0.74
     - 0.54
     - 0.60
     - 0.60
     - 0.74
     - 0.54
   * - supply error before trim, sigma of two samples (%)
     - trim
     - reported
     - 0.061
     - 0.052
     - 0.061
     - 0.052
     - 0.057
     - 0.057
     - 0.061
     - 0.052
   * - supply error with the trim held at the crossing (%)
     - trim
     - at most 6
     - 0.30
     - 1.35
     - 1.08
     - 0.19
     - 0.77
     - 0.51
     - 1.59
     - 0.27
   * - OTA loop phase margin (deg)
     - pm_ota
     - at least 60
     - 88.0
     - 87.6
     - 87.9
     - 87.6
     - 87.8
     - 87.7
     - 87.5
     - 88.1
   * - OTA phase margin in reset (deg)
     - pm_ota
     - at least 45, own row
     - 54.1
     - 50.3
     - 50.9
     - 51.2
     - 52.5
     - 51.6
     - 48.0
     - 54.3
   * - follower loop phase margin (deg)
     - pm_fvf
     - at least 60
     - 75.9
     - 74.8
     - 76.5
     - 74.0
     - 74.9
     - 75.6
     - 75.3
     - 75.4
   * - bias start-up (us)
     - startup
     - at most 100
     - 39.4
     - 26.3
     - 34.3
     - 28.2
     - 33.9
     - 29.8
     - 29.3
     - 33.8
   * - OTA open-loop DC gain at code 7 (dB)
     - ota_ol
     - at least 85, own row
     - 92.55
     - 89.87
     - 92.23
     - 92.13
     - 92.26
     - 92.46
     - 92.28
     - 91.47
   * - OTA open-loop DC gain at code 0 (dB)
     - ota_ol
     - at least 85, own row
     - 92.95
     - 91.65
     - 93.37
     - 92.88
     - not run
     - not run
     - 92.73
     - 93.13
   * - OTA open-loop DC gain at code 15 (dB)
     - ota_ol
     - at least 85, own row
     - 91.92
     - 87.38
     - 90.57
     - 91.08
     - not run
     - not run
     - 91.61
     - 88.89
   * - OTA output offset, worst of 20 samples (mV)
     - offset
     - at most 20, own row
     - 4.64
     - 4.87
     - 4.97
     - 6.19
     - 5.28
     - 4.91
     - 4.31
     - 4.83
   * - wake, worst of two samples (us)
     - wake
     - at most 1000, own row
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - restore, worst of two samples (us)
     - restore
     - at most 1000, own row
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

Wake and restore
~~~~~~~~~~~~~~~~

The output ota_out never left the 0.12 V window after en rose, in either case of either sample at
any crossing, so both rows read 0 us. In the restore bench the 300 mV step first drove ota_out
0.60 V to 1.18 V away from vref before en fell. The benches also print when rst was released
after en rose, and the offset of ota_out from vref 1.5 ms after that edge. The tables give the
range over both samples. In wake, case 1 follows a supply ramp and case 2 a standby operating
point. In restore, case 1 follows the positive step and case 2 the negative one.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - wake, rst released (us)
     - wake, offset case 1 (mV)
     - wake, offset case 2 (mV)
   * - ss_198_0
     - 132 to 138
     - 1.0 to 3.9
     - 0.8 to 1.3
   * - ff_162_70
     - 91 to 95
     - 2.5 to 3.2
     - 0.4 to 1.1
   * - ss_162_70
     - 134 to 141
     - 1.9 to 2.6
     - 0.5 to 1.0
   * - ff_198_0
     - 126 to 132
     - -18.2 to 20.9
     - -0.3 to 6.7
   * - tt_0
     - 131 to 137
     - 2.5 to 5.4
     - 0.8 to 0.9
   * - tt_70
     - 111 to 117
     - 2.2 to 2.7
     - 0.8 to 2.1
   * - ss_lowrc
     - 108 to 113
     - 1.3 to 2.4
     - 0.3 to 1.1
   * - ff_highrc
     - 110 to 116
     - 2.5 to 3.3
     - 0.2 to 1.3

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - restore, rst released (us)
     - restore, offset case 1 (mV)
     - restore, offset case 2 (mV)
   * - ss_198_0
     - 132 to 137
     - 6.3 to 7.2
     - -3.9 to -3.0
   * - ff_162_70
     - 90 to 95
     - 4.1 to 4.5
     - -4.0 to -2.8
   * - ss_162_70
     - 134 to 140
     - 5.9 to 6.0
     - -4.8 to -4.2
   * - ff_198_0
     - 125 to 131
     - -7.2 to 1.0
     - -14.0 to -3.4
   * - tt_0
     - 130 to 136
     - 7.1 to 7.7
     - -5.8 to -2.9
   * - tt_70
     - 111 to 116
     - 4.3 to 5.4
     - -4.7 to -3.2
   * - ss_lowrc
     - 108 to 112
     - 5.1 to 5.6
     - -3.8 to -3.7
   * - ff_highrc
     - 110 to 115
     - 2.9 to 7.6
     - -5.8 to -4.5

Other figures
~~~~~~~~~~~~~

The same runs printed the figures below, which no row judges.

.. list-table::
   :header-rows: 1
   :widths: 28 8 8 8 8 8 8 8 8 8

   * - Figure
     - Bench
     - ss_198_0
     - ff_162_70
     - ss_162_70
     - ff_198_0
     - tt_0
     - tt_70
     - ss_lowrc
     - ff_highrc
   * - OTA tail at code 7 (uA)
     - ota_ol
     - 1.002
     - 1.003
     - 0.998
     - 1.007
     - 0.998
     - 1.007
     - 0.988
     - 1.014
   * - OTA transconductance (uS)
     - ota_ol
     - 20.52
     - 17.69
     - 18.37
     - 20.14
     - 20.22
     - 18.24
     - 20.26
     - 17.86
   * - OTA unity-gain frequency (kHz)
     - ota_ol
     - 159.6
     - 160.3
     - 141.0
     - 184.2
     - 170.7
     - 151.0
     - 182.9
     - 141.2
   * - OTA loop crossover (kHz)
     - pm_ota
     - 3.28
     - 3.54
     - 2.93
     - 4.04
     - 3.61
     - 3.25
     - 4.08
     - 2.84
   * - reset loop crossover (kHz)
     - pm_ota
     - 72.3
     - 74.4
     - 63.6
     - 85.3
     - 78.0
     - 69.3
     - 84.5
     - 63.3
   * - follower loop crossover (kHz)
     - pm_fvf
     - 109.6
     - 129.0
     - 91.1
     - 155.8
     - 130.2
     - 108.8
     - 140.8
     - 100.3
   * - follower gain (dB)
     - pm_fvf
     - -0.050
     - -0.051
     - -0.049
     - -0.051
     - -0.051
     - -0.050
     - -0.050
     - -0.051
   * - supply current after start-up (uA)
     - startup
     - 2.383
     - 2.365
     - 2.369
     - 2.391
     - 2.372
     - 2.383
     - 2.351
     - 2.391
   * - trim code, two samples
     - trim
     - 9, 9
     - 9, 9
     - 9, 9
     - 9, 9
     - 9, 9
     - 9, 9
     - 9, 9
     - 9, 9

Reading of the results
----------------------

The locked corners quoted here were run on the same commit with
``signoff sim crossings/crossings.toml BENCH --corner tt,ss,ff -j 2`` (trim, wake and restore
with ``--samples 2``).

The reset loop has the least margin of any row. It reads 48.0 deg at ss_lowrc, against 51.1 deg
at ss and 50.9 deg at ff. In reset the OTA drives CL and, through S2, Cin, and both are MIM
capacitors, so low capacitance raises the loop's crossover from 71.3 kHz at ss to 84.5 kHz at
ss_lowrc, further above the recycling mirrors' pole-zero doublet that the design note Phase
margin of the reset loop describes. ff_198_0 crosses over as high (85.3 kHz) and keeps 51.2 deg,
so the loss comes from low capacitance together with slow transistors at 1.62 V, a pairing that
no locked corner covers. The row is met with 3 degrees to spare.

Temperature, not process, sets the high-pass corner. Every 70 C crossing lands between 0.65 Hz
and 0.88 Hz, and ff_162_70 (0.884 Hz) equals the ff corner because the pseudo-resistors do not
depend on the supply. High capacitance lowers it to 0.68 Hz at ff_highrc. At 0 C the corner sits
near 2 mHz for every process. That is where the pseudo-resistor conductance meets the 1e-15 S of
gmin that ngspice places across their junctions, so the 0 C figures are partly numerical. They
are far below the limit whatever their exact value.

The upper corner is lowest where the OTA is hot and its load capacitance high: 2944 Hz at
ff_highrc and 3037 Hz at ss_162_70, against 3363 Hz at the ss corner. The OTA transconductance
falls from about 20 uS at 0 C to about 18 uS at 70 C, and high MIM capacitance raises CL, so
the two add. Both stay more than 45 % above the limit.

The OTA's DC gain is lowest at ff_162_70, with 89.9 dB at code 7 and 87.4 dB at code 15 against
91.5 dB and 88.9 dB at ff. The loss is at the top of the output swing (ota_out at vref plus
0.12 V), where the PMOS cascode load has the least drain voltage at 1.62 V and 70 C.

Start-up follows the capacitance. It takes 33.8 us to 39.4 us with high capacitance and 26.3 us
to 29.3 us with low, so ss_lowrc (29.3 us) is 12 us faster than the ss corner (41.2 us) and
ff_highrc (33.8 us) 8 us slower than ff (25.7 us). Noise follows the temperature, from 2.94 uVrms
to 2.99 uVrms at 0 C to 3.05 uVrms to 3.11 uVrms at 70 C, and meets the stretch limit of 4 uVrms
everywhere. The signal-path phase margins of the OTA and the follower stay within a degree of the
locked corner of the same process. The worst OTA offset of 20 samples lies between 4.3 mV and
6.2 mV at the crossings, the same range as the locked corners (4.3 mV at ss to 6.1 mV at tt).

The trim code and its residual at 27 C and 1.8 V repeat the locked corners of the same process,
because the crossings change only the conditions of the held reading. The held error is largest
at 1.62 V (1.59 % at ss_lowrc, equal to ss, 1.35 % at ff_162_70 and 1.08 % at ss_162_70), and
the passives do not move it. Seeds 1 and 2 happen to draw almost the same untrimmed current
(2.3936 uA and 2.3956 uA at tt), so the sigma of two samples (0.05 % to 0.06 %) does not measure
the spread. The same configuration run at tt with 20 samples
(``signoff sim crossings/crossings.toml trim --corner tt -j 2 --samples 20``, schematic) gives
2.13 %, with codes 8 to 11 and at most 1.26 % after trim.

rst is released 90 us to 141 us after en rises, earliest at ff_162_70 and latest at ss_162_70,
and always well after the bias has started (39.4 us at most). After the release ota_out settles
a few millivolts from vref: 0.2 mV to 5.4 mV in wake, and 2.8 mV to 7.7 mV in restore, where the
sign follows the sign of the step. The exception is ff_198_0, whose printed offsets reach
20.9 mV and -18.2 mV in wake case 1 and -14.0 mV in restore case 2, with a different sign in each
sample. These figures are numerical. Once rst falls, inn holds its charge on Cin and Cf, and
ngspice's default tolerances (reltol of 1e-3, chgtol of 1e-14 C) allow an error in that charge
larger than the 4 fC that moves ota_out by 20 mV through the 200 fF of Cf. The same two sample
decks of ff_198_0, rerun in ngspice with ``.option reltol=1e-5 chgtol=1e-17`` added, give the
offsets below. No row reads these offsets, and all of them stay far inside the 0.12 V window.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - ff_198_0, seeds 1 and 2
     - default tolerances (mV)
     - reltol 1e-5, chgtol 1e-17 (mV)
   * - wake, case 1
     - 20.9, -18.2
     - 0.7, 1.3
   * - wake, case 2
     - -0.3, 6.7
     - -1.2, -0.6
   * - restore, case 1
     - -7.2, 1.0
     - 3.0, 3.6
   * - restore, case 2
     - -3.4, -14.0
     - -5.3, -4.7

Not run
-------

The whole-macro benches (tran, cmrr, recovery) and the standby bench are not part of the sweep,
so the rows function_tt, function, thd, out_centre, cmrr, recovery and standby have no figures at
the crossings. The model_noise row has no model to run. ota_ol at trim codes 0 and 15 is run at
the ss and ff crossings only, so tt_0 and tt_70 read not run in that row.
