The model's upper corner fell to half with the unity-gain capacitance
====================================================================

The model first took the OTA's output capacitance from its open-loop unity-gain frequency,
C = gm / (2 pi f_ugf). ota_ol gives 19.6 uS and 155 kHz at tt, so C came to 20 pF and the model's
upper corner to 1.52 kHz, against 3468 Hz on the transistors (model bench and ac bench, tt, extracted
ota). Above a few kilohertz the recycling diodes, four units of 20 um in series, no longer follow
the input devices, so the sinks' share of the transconductance is lost and the open-loop gain
falls faster than one pole would give. The unity-gain frequency then understates gm / C where the
closed loop crosses over.

The model bench now takes C from the open-loop gain at 1 kHz, C = gm / (2 pi 1 kHz |A(1 kHz)|),
which gives 8.85 pF at tt, close to the 8.2 pF of CL with the feedback capacitor and the
follower's input. The model's upper corner is then 3400 Hz at tt.
