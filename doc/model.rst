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

The supply current is a line through the currents at codes 0, 7 and 15.

Parameters
----------

====================== ==================================================================================
parameter              bench (deck in the model bench's run folder)
====================== ==================================================================================
A0, gm, Cout           ota: the circuit of the ota_ol bench. A0 at 1 mHz, gm as the short-circuit current
                       at 10 Hz, Cout from the gain at 1 kHz (design note The model's upper corner fell
                       to half with the unity-gain capacitance)
N0, K                  ota: the OTA's input-referred .noise from 1 Hz to 1 kHz, fitted from 1 Hz to 500 Hz
                       with weights for relative error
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

RESULTS
