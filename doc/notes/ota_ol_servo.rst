Open-loop gain bench read 53 dB
===============================

The first ota_ol bench held the OTA's operating point with a DC servo (an integrator of 1 S into
1 MF). The servo still had loop gain at 1 mHz, so the bench read 53 dB where the OTA gives over
90 dB. The servo is now 1 uS with a 1 Tohm leak, and the bench fails unless the gain is flat
between 1 mHz and 10 mHz.
