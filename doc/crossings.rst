Corner crossings
================

The three locked corners pair slow transistors with the low supply, 0 C and high resistance and
capacitance, and fast transistors with the high supply, 70 C and low resistance and capacitance.
The specification's ranges (1.62 V to 1.98 V, 0 C to 70 C) also allow the other pairings, so each
block's shortest bench is run once more at the ten crossings below. They are defined in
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
   * - ff_198_0_highrc
     - ff
     - 1.98
     - 0
     - high
   * - ss_162_70_lowrc
     - ss
     - 1.62
     - 70
     - low

Running the crossings
---------------------

``make crossings`` runs the benches idd, ota_ol, pm_ota, pm_fvf, startup, ac, noise, offset,
trim, wake and restore at every crossing, and ota_ol at trim codes 0 and 15 at ss, ff and the eight
ss and ff crossings. Each run is one command, on one core, two at a time unless CROSSINGS_JOBS
says otherwise::

    signoff sim crossings/crossings.toml BENCH --corner CORNER -j 1 --out build/crossings/BENCH/CORNER

The trim, wake and restore runs add ``--samples 2`` (fixed seeds 1 and 2), and the trim code runs
add ``--at code=0,15``. The ac and offset runs take the 20 fixed-seed samples that the rows
gain_mismatch and ota_offset ask for. The printed output of each run is kept as
build/crossings/BENCH/CORNER.log beside its run folder. A run that misses a row or cannot run
leaves CORNER.failed.log instead, and the next ``make crossings`` repeats it. The sweep is not
part of CI. With every cell extracted it took about 13 minutes with ``CROSSINGS_JOBS=7``.

Results
-------

Every figure below was printed by ``make crossings CROSSINGS_JOBS=7`` on a clean clone of commit
c6034d2, whose circuits and layouts are those of commit 2be50cc, with all five cells extracted
from their layouts. Every row is met at every crossing but one. The wake row misses at ss_lowrc,
where the second seed's sample, in the case with en tied to the supply ramp, woke 595 mV off vref
and never came within 0.12 V in the bench's 1.5 ms (the bench prints 1500 us for that). The worst
figure of each row over the ten crossings is:

.. list-table::
   :header-rows: 1
   :widths: 40 22 14 24

   * - Row
     - Limit
     - Worst
     - Crossing
   * - gain at 100 Hz (dB)
     - 39.5 to 40.5
     - 39.889
     - ff_198_0
   * - gain at 100 Hz, worst of 20 samples (dB)
     - 39.5 to 40.5, own row
     - 39.879
     - ff_198_0
   * - high-pass corner (Hz)
     - at most 3
     - 0.869
     - ff_162_70
   * - upper corner (Hz)
     - at least 2000
     - 2774
     - ff_highrc
   * - input-referred noise, 1 Hz to 500 Hz (uVrms)
     - at most 6, stretch 4
     - 3.168
     - ss_162_70_lowrc
   * - supply current at code 7 (uA)
     - at most 5 at tt
     - 2.434
     - ff_198_0, ff_highrc, ff_198_0_highrc
   * - supply error after trim, 27 C and 1.8 V (%)
     - at most 6
     - 0.73
     - ff_162_70, ff_198_0, ff_highrc, ff_198_0_highrc
   * - supply error with the trim held at the crossing (%)
     - at most 6
     - 1.12
     - ff_198_0, ff_198_0_highrc
   * - OTA loop phase margin (deg)
     - at least 60
     - 87.4
     - ss_162_70_lowrc
   * - OTA phase margin in reset (deg)
     - at least 45, own row
     - 47.8
     - ss_162_70_lowrc
   * - follower loop phase margin (deg)
     - at least 60
     - 80.1
     - ff_198_0
   * - bias start-up (us)
     - at most 100
     - 61.9
     - ss_lowrc
   * - OTA open-loop DC gain at code 7 (dB)
     - at least 85, own row
     - 89.88
     - ff_162_70
   * - OTA open-loop DC gain at codes 0 and 15 (dB)
     - at least 85, own row
     - 87.40
     - ff_162_70
   * - OTA output offset, worst of 20 samples (mV)
     - at most 20, own row
     - 4.91
     - ff_198_0, ff_198_0_highrc
   * - wake, worst of two samples (us)
     - at most 1000, own row
     - 1500.0
     - ss_lowrc
   * - restore, worst of two samples (us)
     - at most 1000, own row
     - 0
     - every crossing

The figures at each crossing follow. The specification bounds the supply current at the typical
corner only, so the idd figures are held to 5 uA for reference. The trim rows run at 27 C and
1.8 V with the crossing's process and passives, as the rows ask.

.. list-table::
   :header-rows: 1
   :widths: 20 8 12 6 6 6 6 6 6 6 6 6 6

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
     - ff_198_0_highrc
     - ss_162_70_lowrc
   * - gain at 100 Hz (dB)
     - ac
     - 39.5 to 40.5
     - 39.898
     - 39.905
     - 39.911
     - 39.889
     - 39.894
     - 39.910
     - 39.892
     - 39.907
     - 39.894
     - 39.911
   * - gain at 100 Hz, worst of 20 samples (dB)
     - ac
     - 39.5 to 40.5, own row
     - 39.889
     - 39.894
     - 39.902
     - 39.879
     - 39.884
     - 39.901
     - 39.882
     - 39.897
     - 39.884
     - 39.901
   * - high-pass corner (Hz)
     - ac
     - at most 3
     - 0.00182
     - 0.869
     - 0.655
     - 0.00234
     - 0.00205
     - 0.749
     - 0.00234
     - 0.679
     - 0.00183
     - 0.838
   * - upper corner (Hz)
     - ac
     - at least 2000
     - 3214
     - 3431
     - 2867
     - 3931
     - 3526
     - 3169
     - 3972
     - 2774
     - 3143
     - 3584
   * - input-referred noise, 1 Hz to 500 Hz (uVrms)
     - noise
     - at most 6, stretch 4
     - 2.966
     - 3.157
     - 3.114
     - 3.025
     - 3.000
     - 3.131
     - 3.012
     - 3.092
     - 2.988
     - 3.168
   * - supply current at code 7 (uA)
     - idd
     - at most 5 at tt
     - 2.430
     - 2.408
     - 2.412
     - 2.434
     - 2.417
     - 2.426
     - 2.399
     - 2.434
     - 2.434
     - 2.412
   * - supply error after trim, 27 C and 1.8 V (%)
     - trim
     - at most 6
     - 0.58
     - 0.73
     - 0.58
     - 0.73
     - 0.69
     - 0.69
     - 0.58
     - 0.73
     - 0.73
     - 0.58
   * - supply error with the trim held at the crossing (%)
     - trim
     - at most 6
     - 0.99
     - 0.93
     - 0.72
     - 1.12
     - 0.46
     - 0.83
     - 0.74
     - 1.08
     - 1.12
     - 0.72
   * - OTA loop phase margin (deg)
     - pm_ota
     - at least 60
     - 88.1
     - 87.7
     - 88.0
     - 87.7
     - 87.9
     - 87.8
     - 87.6
     - 88.1
     - 88.2
     - 87.4
   * - OTA phase margin in reset (deg)
     - pm_ota
     - at least 45, own row
     - 53.9
     - 50.3
     - 50.7
     - 51.2
     - 52.4
     - 51.6
     - 48.0
     - 54.2
     - 54.5
     - 47.8
   * - follower loop phase margin (deg)
     - pm_fvf
     - at least 60
     - 82.0
     - 80.3
     - 82.1
     - 80.1
     - 81.0
     - 81.2
     - 81.5
     - 80.9
     - 80.7
     - 81.6
   * - bias start-up (us)
     - startup
     - at most 100
     - 25.4
     - 18.1
     - 33.3
     - 20.0
     - 23.9
     - 20.3
     - 61.9
     - 14.5
     - 21.5
     - 33.4
   * - OTA open-loop DC gain at code 7 (dB)
     - ota_ol
     - at least 85, own row
     - 92.49
     - 89.88
     - 92.25
     - 92.11
     - 92.23
     - 92.48
     - 92.22
     - 91.49
     - 92.11
     - 92.25
   * - OTA open-loop DC gain at codes 0 and 15 (dB)
     - ota_ol_codes
     - at least 85, own row
     - 91.87
     - 87.40
     - 90.62
     - 91.07
     - not run
     - not run
     - 91.55
     - 88.92
     - 91.07
     - 90.62
   * - OTA output offset, worst of 20 samples (mV)
     - offset
     - at most 20, own row
     - 4.25
     - 4.22
     - 4.38
     - 4.91
     - 4.32
     - 4.31
     - 4.04
     - 4.24
     - 4.91
     - 4.38
   * - wake, worst of two samples (us)
     - wake
     - at most 1000, own row
     - 8.7
     - 2.8
     - 18.7
     - 7.2
     - 13.7
     - 3.2
     - 1500.0
     - 2.2
     - 7.7
     - 20.6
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
     - 0
     - 0

Further figures that the same runs printed:

.. list-table::
   :header-rows: 1
   :widths: 20 8 6 6 6 6 6 6 6 6 6 6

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
     - ff_198_0_highrc
     - ss_162_70_lowrc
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
     - 1.007
     - 0.998
   * - OTA transconductance (uS)
     - ota_ol
     - 20.52
     - 17.69
     - 18.37
     - 20.14
     - 20.22
     - 18.25
     - 20.27
     - 17.86
     - 20.14
     - 18.37
   * - OTA unity-gain frequency (kHz)
     - ota_ol
     - 152.5
     - 152.2
     - 134.2
     - 174.5
     - 161.6
     - 143.7
     - 173.1
     - 134.4
     - 152.2
     - 153.2
   * - OTA loop crossover (kHz)
     - pm_ota
     - 3.10
     - 3.29
     - 2.76
     - 3.75
     - 3.38
     - 3.04
     - 3.79
     - 2.68
     - 3.03
     - 3.42
   * - reset loop crossover (kHz)
     - pm_ota
     - 68.8
     - 70.2
     - 60.6
     - 80.4
     - 73.9
     - 65.6
     - 79.7
     - 60.3
     - 68.4
     - 71.0
   * - follower loop crossover (kHz)
     - pm_fvf
     - 59.1
     - 73.2
     - 49.8
     - 87.2
     - 71.8
     - 60.7
     - 74.9
     - 57.7
     - 68.4
     - 63.5
   * - follower gain (dB)
     - pm_fvf
     - -0.052
     - -0.053
     - -0.051
     - -0.053
     - -0.053
     - -0.052
     - -0.052
     - -0.053
     - -0.053
     - -0.051
   * - supply current after start-up (uA)
     - startup
     - 2.383
     - 2.363
     - 2.368
     - 2.390
     - 2.372
     - 2.382
     - 2.352
     - 2.389
     - 2.390
     - 2.368
   * - trim code, two samples
     - trim
     - 7, 9
     - 7, 9
     - 7, 9
     - 7, 9
     - 7, 9
     - 7, 9
     - 7, 9
     - 7, 9
     - 7, 9
     - 7, 9

Reading of the results
----------------------

The wake failure at ss_lowrc is the power-on reset with en tied to the supply. There rst rises
only through CPOR, as a divider against the gates and wiring on rst, and at ss, 0 C, 1.62 V and
low capacitance the lvt reset switches barely conduct at that level of rst. The design note Reset
switches barely conducted with en tied high at ss and low passives gives the analysis and the
attempts. A CPOR of 20 um x 20 um woke both samples within 22 us at this crossing, but it is not
in the design, for the reason that note gives. With en held low through the supply ramp, as the
pins table asks, the reset is held by MRU and both samples wake at once.

The new crossing ss_162_70_lowrc sets the least margin of the reset loop (47.8 deg, against
50.9 deg at ss) and the OTA loop (87.4 deg), and the highest noise (3.168 uVrms), because low
capacitance raises the loops' crossovers and 70 C raises the noise. All three stay inside their
limits. The upper corner is lowest at ff_highrc (2774 Hz), where the OTA is hot and its load
capacitance high, and stays 39 % above its limit. The high-pass corner follows the temperature,
at most 0.869 Hz at ff_162_70.

Start-up is slowest at ss_lowrc (61.9 us, against 47.2 us at ss). The OTA's DC gain is lowest at
ff_162_70, with 89.9 dB at code 7 and 87.4 dB at code 0 or 15, where the PMOS cascode load has the
least headroom at 1.62 V and 70 C. The trim code at 27 C and 1.8 V is 7 and 9 for the two seeds at
every crossing, because the trim rows read the process and passives of the crossing only.

Not run
-------

The whole-macro benches (tran, cmrr, recovery, range, window, no_false_restore, ovl_mark) and
the standby bench are not part of the sweep, so their rows have no figures at the crossings.
The model_noise row has no model to run. ota_ol at trim codes 0 and 15 is run at the ss and ff
crossings only, so tt_0 and tt_70 read not run in that row.
