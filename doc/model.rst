Behavioural model
=================

bioamp/model.py computes the macro's gain, band edges, input-referred noise and supply current
from a few block parameters, with numpy alone. The model bench (bioamp/model_bench.py, bench
``model`` of signoff/bioamp.toml) measures those parameters on the transistors at each corner
and compares the model's integrated noise with the macro's own .noise, which is the row
model_noise (at most 20 %).

Equations
---------

Each input node carries Cin from its electrode, Cf with the pseudo-resistor branch (conductance
g) to vref on the inp side and to ota_out on the inn side, and Cp for the rest, the OTA's gates
included. The switch junctions add a conductance gj from each input to its well. With
Y = s (Cin + Cf + Cp) + g + gj for each input node and Yf = s Cf + g for the feedback branch,
and elp driven as in the noise bench,

    ota_out = (s Cin / Y) v_elp / (1 / A(s) + Yf / Y)

    1 / A(s) = 1 / A0 + s Cout / gm

so that at mid band the gain is Cin / Cf / (1 + 1 / (A beta)) with beta = Cf / (Cin + Cf + Cp).
The follower multiplies this by its gain over (1 + j f / f_fvf). The band edges are the -3 dB
points of that response against its value at 100 Hz: the lower one is set by g and Cf, the upper
one by the loop (beta gm / Cout) and the follower.

Each noise source is carried to out and referred back through the same response. The OTA's input
density Sn(f) = N0 + K / f is raised by the magnitude of Y / (s Cin), about (Cin + Cf + Cp) / Cin. The
pseudo-resistor branches add 4kTg on each input node, referred to the input as 4kTg / (2 pi f Cin)^2.
The density is integrated from 1 Hz to 500 Hz in log f.

Two estimates sit beside that figure and are not part of model_noise:

- the switch junctions, which ngspice leaves noiseless, each a current noise of 4kT gj at zero bias;
- the noise that the 2 kS/s sampling folds into 1 Hz to 500 Hz, taken as the output noise in the
  bands k x 2 kHz plus or minus 1 Hz to 500 Hz for k up to 50, referred to the input.

The noise that the ADC sees is the in-band figure and the folded one added in power (row
model_adc_noise). The model bench checks the folded estimate against the transistors: it runs
the macro's .noise from 1 Hz to 110 kHz and integrates the output density over the same bands,
referred to the input by the gain at 100 Hz (rows aliased_noise and adc_noise).

The supply current is a line through the currents at codes 0, 7 and 15.

Parameters
----------

====================== ==================================================================================
parameter              bench (deck in the model bench's run folder)
====================== ==================================================================================
A0, gm, Cout           ota: the circuit of the ota_ol bench. A0 at 1 mHz, gm as the short-circuit current
                       at 10 Hz, Cout from the gain at 1 kHz (design note The model's upper corner fell
                       to half with the unity-gain capacitance)
N0, K                  ota: the OTA's input-referred .noise from 1 Hz to 100 kHz. N0 is the mean density
                       where it is flat above the band (within 10 % of its least value there), which
                       sets the folded noise. K then gives the density's integral over 1 Hz to 500 Hz
Cin, Cf, Cp, g, gj     coupling: the network with the OTA on its inputs at the operating point, each
                       terminal held at 0.8 V and inn driven at 1 Hz. The current into each terminal
                       gives its branch
follower gain, f_fvf   follower: the follower with the 2 pF sampling capacitor connected
shift                  follower: its operating point with ota_out at 0.8 V
supply                 the trim bench's deck at codes 0, 7 and 15, at the corner's supply and temperature
transistor noise       noise: the circuit of the noise bench
====================== ==================================================================================

Results
-------

The figures below were printed by ``make test`` on commit 5e7ae7c (model bench and the macro's
benches, extracted ota, schematic bias, coupling and follower). The transistors' gain and band
edges are the ac bench's nominal figures, and their supply current is the model bench's reading
at code 7.

================================ ================= ================= =================
figure, transistors / model      tt                ss                ff
================================ ================= ================= =================
noise, 1 Hz to 500 Hz (uVrms)    2.999 / 2.957     2.953 / 2.913     3.112 / 3.490
noise_error_pct (at most 20)     1.41              1.35              12.14
gain at 100 Hz (dB)              39.874 / 39.937   39.877 / 39.922   39.878 / 39.939
high-pass corner (Hz)            0.0106 / 0.0100   0.00191 / 0.00217 0.884 / 0.889
upper corner (Hz)                3468 / 3400       3217 / 3170       3528 / 3460
supply at code 7 (uA)            2.379 / 2.378     2.354 / 2.354     2.389 / 2.387
================================ ================= ================= =================

The model reads 12 % high at ff because its branch term is 4kTg of the whole pseudo-resistor
branch (1.0 pS a side at ff), while ngspice gives no noise to the junctions inside that branch.
At tt and ss the branch conducts a hundred times less and the OTA sets the figure.

The estimates beside it are 0.22 uVrms, 0.08 uVrms and 2.39 uVrms for the switch junctions
(gj of 24 fS, 4.6 fS and 1.9 pS a side) and 4.00 uVrms, 3.68 uVrms and 4.33 uVrms for the noise
that sampling folds into the band, at tt, ss and ff. Added in power to the transistors' figure,
the noise of the sampled output comes to about 5.0 uVrms at tt and 5.8 uVrms at ff, where the
junction estimate counts too. Only the continuous figure is a row of the specification.

The parameters at tt are Cin 20.60 pF, Cf 0.206 pF, Cp 0.590 pF, g 12.9 fS, gj 24.3 fS, A0
93.8 dB, gm 19.59 uS, Cout 8.85 pF, N0 (82.6 nV/rtHz)^2, K (867 nV)^2, follower gain 0.994 with a
level shift of -0.399 V and 571 kHz of bandwidth, and supply 2.047 uA, 2.379 uA and 2.756 uA at
codes 0, 7 and 15.

The circuit fault tests/cases/input_capacitor_ten_units.patch types both input capacitors as ten
units. On a copy with the patch the model bench measured Cin as 2.06 pF and the model's gain at
tt fell from 39.94 dB to 19.96 dB, beside 19.90 dB from the ac bench (``signoff sim
signoff/bioamp.toml model`` and ``ac``, ``--corner tt``, on commit 31f99d0 with the model files of
commit 6d82b32). The gain row catches it in the sign-off run.
