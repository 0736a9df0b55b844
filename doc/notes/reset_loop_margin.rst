Phase margin of the reset loop
==============================

While rst is high the OTA runs in unity gain: S2 ties inn to ota_out, and Cin (20 pF to eln)
loads ota_out through S2 beside CL. The loop crosses over near 75 kHz, twenty times higher than
the signal loop, and there it meets the recycling mirrors' pole-zero doublet. M3a and M4a drive
the gates of sixteen 2.5 um / 20 um units each, so the mirror pole lies near 60 kHz, and above it
the recycled three quarters of the transconductance fall away. The doublet alone costs up to 37
degrees.

With the switches' body on vss, S2 had about 25 kohm at ss and 0 C, and its pole with Cin cost a
further 12 degrees: the pm_ota bench read 42.2 degrees in reset at ss. With the body on vref the
threshold loses its body effect, and the margin is 52.1 degrees at tt, 51.1 degrees at ss and 50.9
degrees at ff (``signoff sim signoff/bioamp.toml pm_ota``, schematic, commit 437957b), with an
ideal S2 worth only 3 degrees more at ss. The remaining lag is the doublet, whose place is set by
the mirror sizes that keep the flicker noise in budget, so it stays.

The project's own row pm_reset holds the reset loop to 45 degrees. The loop runs only for the
delay of about 150 us and must settle in it. The wake and restore benches show that it does, with
ota_out within a few millivolts of vref when rst falls.
