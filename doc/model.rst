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

The figures below were printed by ``signoff run signoff/bioamp.toml`` in the CI run of commit
2be50cc on a clean clone (model bench and the macro's benches, every cell extracted). The
transistors' gain and band edges are the ac bench's nominal figures, and their supply current is
the model bench's reading at code 7.

================================ ================= ================= =================
figure, transistors / model      tt                ss                ff
================================ ================= ================= =================
noise, 1 Hz to 500 Hz (uVrms)    3.022 / 2.947     2.976 / 2.910     3.147 / 3.448
noise_error_pct (at most 20)     2.45              2.21              9.58
folded by sampling (uVrms)       3.259 / 3.163     2.920 / 2.841     3.621 / 3.511
in band and folded (uVrms)       4.444 / 4.323     4.169 / 4.067     4.797 / 4.921
gain at 100 Hz (dB)              39.896 / 39.965   39.897 / 39.939   39.907 / 40.042
high-pass corner (Hz)            0.0101 / 0.0058   0.00182 / 0.00125 0.870 / 0.891
upper corner (Hz)                3418 / 3365       3174 / 3144       3465 / 3393
supply at code 7 (uA)            2.423 / 2.422     2.399 / 2.398     2.434 / 2.432
================================ ================= ================= =================

The model reads 10 % high at ff because its branch term is 4kTg of the whole pseudo-resistor
branch (1.06 pS a side at ff), while ngspice gives no noise to the junctions inside that branch.
At tt and ss the branch conducts over a hundred times less and the OTA sets the figure.

The folded estimate reads 3 % low at every corner against the macro's own .noise integrated over
the same bands. Before the floor was fitted where the density is flat, the fit over 1 Hz to 1 kHz
put the floor at 83 nV/rtHz at tt against about 65 nV/rtHz measured at 10 kHz, and the estimate
read 16 % to 25 % high.

The model's high-pass corner reads 42 % low at tt and 31 % low at ss. Since the coupling cell is
drawn, its well junctions are sized from the drawn wells and leak more, and the model's coupling
deck measures the branch with inp and inn held at vref, while in the macro they sit where the
leakage puts them. The corner stays three decades under its limit at both.

The junction estimate beside the figure is 0.25 uVrms, 0.09 uVrms and 2.24 uVrms at tt, ss and ff
(gj of 34 fS, 7.1 fS and 1.9 pS a side). Added in power to the in-band and folded figure, the
sampled output comes to about 4.4 uVrms at tt and 5.3 uVrms at ff. Only the continuous in-band
figure is a row of the specification.

The parameters at tt are Cin 21.74 pF, Cf 0.216 pF, Cp 0.618 pF, g 7.97 fS, gj 34.3 fS, A0
93.8 dB, gm 19.59 uS, Cout 8.91 pF, N0 (64.7 nV/rtHz)^2, K (979 nV)^2, follower gain 0.994 with a
level shift of -0.343 V and 495 kHz of bandwidth, and supply 2.091 uA, 2.423 uA and 2.800 uA at
codes 0, 7 and 15.

The layout fault tests/cases/out_plate_over_inn_array.patch spreads ota_out over the inn top
plates on metal5, which adds about 61 fF to Cf. On a copy with the patch, the ac bench gave
37.76 dB at tt and the model's gain fell with it, from 39.97 dB to 37.80 dB, because the model
bench measures the larger Cf (``signoff sim signoff/bioamp.toml model ac --corner tt``, on the
tree of commit ad92594 with coupling and bias extracted). The gain row catches it in the sign-off
run.
