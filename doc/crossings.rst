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

``make crossings`` runs the benches idd, ota_ol, pm_ota, pm_fvf, startup, ac, noise, trim, wake
and restore at every crossing, and ota_ol at trim codes 0 and 15 at ss, ff and the six ss and ff
crossings. Each run is one command, two at a time on one core each::

    signoff sim crossings/crossings.toml BENCH --corner CORNER -j 1 --out build/crossings/BENCH/CORNER

The trim, wake and restore runs add ``--samples 2`` (fixed seeds 1 and 2), and the trim code runs
add ``--at code=0,15``. The printed output of each run is kept as build/crossings/BENCH/CORNER.log
beside its run folder. A run that misses a row or cannot run leaves CORNER.failed.log instead,
and the next ``make crossings`` repeats it. The sweep is not part of CI and takes about three
minutes on two cores without wake and restore.

Results
-------

Every figure below comes from the schematic netlists of commit 9188388 and was printed by
``make crossings`` with this configuration and its make fragment added. The trim rows give the
worst of two fixed-seed mismatch samples, and the trim and trim_spread rows run at 27 C and 1.8 V
with the crossing's process and passives, as the rows ask. Every row is met at every crossing.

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
     - 39.873
     - 39.889
     - 39.867
     - 39.887
   * - high-pass corner (Hz)
     - ac
     - at most 3
     - 0.000901
     - 0.880
     - 0.651
     - 0.00121
     - 0.00103
     - 0.750
     - 0.00117
     - 0.678
   * - upper corner (Hz)
     - ac
     - at least 2000
     - 3403
     - 3687
     - 3037
     - 4191
     - 3753
     - 3381
     - 4273
     - 2935
   * - input-referred noise, 1 Hz to 500 Hz (uVrms)
     - noise
     - at most 6, stretch 4
     - 2.932
     - 3.105
     - 3.068
     - 2.982
     - 2.962
     - 3.083
     - 2.977
     - 3.046
   * - supply current at code 7 (uA)
     - idd
     - at most 5 at tt
     - 2.384
     - 2.361
     - 2.367
     - 2.385
     - 2.372
     - 2.381
     - 2.354
     - 2.387
   * - supply error after trim, 27 C and 1.8 V (%)
     - trim
     - at most 6
     - 0.29
     - 0.15
     - 0.29
     - 0.15
     - 0.16
     - 0.16
     - 0.29
     - 0.15
   * - supply error before trim, sigma (%)
     - trim
     - reported
     - 1.35
     - 1.33
     - 1.35
     - 1.33
     - 1.34
     - 1.34
     - 1.35
     - 1.33
   * - supply error with the trim held at the crossing (%)
     - trim
     - at most 6
     - 0.22
     - 1.02
     - 0.68
     - 0.25
     - 0.33
     - 0.13
     - 1.08
     - 0.31
   * - OTA loop phase margin (deg)
     - pm_ota
     - at least 60
     - 88.0
     - 87.6
     - 87.9
     - 87.7
     - 87.9
     - 87.7
     - 87.5
     - 88.1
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
     - 39.6
     - 30.8
     - 40.6
     - 28.3
     - 34.0
     - 34.7
     - 29.4
     - 40.8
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

The specification bounds the supply current at the typical corner only, so the idd figures at the
crossings are held to 5 uA for reference. The same runs printed the figures below, which no row
judges.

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
     - 3.53
     - 2.93
     - 4.00
     - 3.60
     - 3.25
     - 4.08
     - 2.83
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
     - 2.381
     - 2.364
     - 2.368
     - 2.390
     - 2.371
     - 2.382
     - 2.349
     - 2.390
   * - trim code, two samples
     - trim
     - 9, 10
     - 9, 10
     - 9, 10
     - 9, 10
     - 9, 10
     - 9, 10
     - 9, 10
     - 9, 10

Reading of the results
----------------------

The locked corners quoted here were run on the same commit with
``signoff sim crossings/crossings.toml BENCH --corner tt,ss,ff -j 2`` (trim with
``--samples 2``).

Temperature, not process, sets the high-pass corner. Every 70 C crossing lands between 0.65 Hz
and 0.88 Hz, and ff_162_70 equals the ff corner (0.881 Hz) because the pseudo-resistors do not
depend on the supply. High capacitance at ff_highrc lowers it to 0.68 Hz. At 0 C the corner sits
near 1 mHz for every process. That is where the pseudo-resistor conductance meets the 1e-15 S of
gmin that ngspice places across their junctions, so the 0 C figures are partly numerical. They
are far below the limit whatever their exact value.

The upper corner is lowest where the OTA is hot and its load capacitance high: 2935 Hz at
ff_highrc and 3037 Hz at ss_162_70, against 3362 Hz at the ss corner. The OTA transconductance
falls from about 20 uS at 0 C to about 18 uS at 70 C, and high MIM capacitance raises CL, so
the two add. Both stay more than 45 % above the limit.

The OTA's DC gain is lowest at ff_162_70 (89.9 dB against 91.5 dB at ff). The loss is at the top
of the output swing (ota_out at vref plus 0.12 V), where the PMOS cascode load has the least
drain voltage at 1.62 V and 70 C.

Start-up follows the capacitance. It takes 39.6 us to 40.8 us with high capacitance and
28.3 us to 30.8 us with low, so ss_lowrc (29.4 us) is 12 us faster than the ss corner and
ff_highrc (40.8 us) 12 us slower than ff. Noise follows the temperature, from 2.93 uVrms to
2.98 uVrms at 0 C to 3.05 uVrms to 3.11 uVrms at 70 C, and meets the stretch limit of 4 uVrms
everywhere. The phase margins stay within a degree of the locked corner of the same process.

The trim code and its residual at 27 C and 1.8 V repeat the locked corners, because the
crossings change only the conditions of the held reading. The held error is largest at 1.62 V
(1.08 % at ss_lowrc, equal to ss, and 1.02 % at ff_162_70), and the passives do not move it.

Not run
-------

The wake and restore benches are not in the configuration at commit 9188388, so their 16 runs
stopped with "there is no bench" and have no figures. They run with the rest once the benches
exist.

ota_ol at trim codes 0 and 15 was not run. The deck passes code 7 to its pin driver directly, so
``--at code=`` cannot reach the trim pins (a trial at ss_198_0 with ``--at code=0`` printed the
code-7 tail current of 1.0019 uA). The make fragment refuses these runs until the deck takes its
code from a ``.param code``.

The whole-macro benches (tran, cmrr, recovery) are not part of the sweep.
