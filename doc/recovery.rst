Recovery after an electrode step
================================

This note is the history of the pseudo-resistor alone, as the channel behaves with fast low. With
fast high the overload detector restores the channel after its dwell, and the recovery row is met
that way (README, section Fast restore on overload). ``make recovery-long`` runs the cases below
with fast low.

Each OTA input is held at the 0.8 V reference by a pseudo-resistor, which on the inverting side
sits across the feedback capacitor Cf (one unit, about 200 fF and 180 fF at ff with low
capacitance). In the committed coupling cell it is two pfet_01v8 MOS-bipolar elements of
0.42 um / 0.6 um in series, back to back, with their n-well on the shared centre node. The same
pseudo-resistor sets the lower band edge, f_low = G / (2 pi Cf), with G its small-signal
conductance.

After a 50 mV step on one electrode the closed-loop gain of 100 drives ota_out to a rail. The
project's own row asks that ota_out be back within 0.15 V of vref within 1 s, for either electrode
and either polarity, at tt, ss and ff. The recovery bench runs the four cases below, each up to
its bound of 1.2 s, and prints the time of the last return into the window (t_recover_case1 to
t_recover_case4, and the worst as t_recover_ms). A case still out at the bound reads the bound
and the log says so. The bound is the deck's parameter bound, in seconds, and
``make recovery-long`` reruns the bench with fast low and ``--at bound=120``.

.. list-table::
   :header-rows: 1
   :widths: 10 30 60

   * - Case
     - Step
     - ota_out
   * - 1
     - elp, +50 mV
     - rails high
   * - 2
     - elp, -50 mV
     - rails low
   * - 3
     - eln, +50 mV
     - rails low
   * - 4
     - eln, -50 mV
     - rails high

``make recovery-long CORNER=ss`` runs the 120 s bench at one corner.

Cause of the slow recovery
--------------------------

The railed phase is short. The step leaves about 1 pC on inn, and the pseudo-resistor across Cf,
with up to 0.8 V on it, returns it in about half a second at tt. The time goes into the tail that
follows. Once the OTA is back in its linear range ota_out moves only as fast as the
pseudo-resistor charges Cf, Cf dVout/dt = I(V), where V is the voltage across the pseudo-resistor.
The current falls by e for every Vs of V (about 32 mV for one element at 0 C and about twice that
for two in series), so the tail lasts about Cf Vs / I(Vend). At the edge of the window Vend is
0.15 V for a step on eln. For a step on elp it is only about 0.1 V, because inp keeps the step on
its own 20 pF and loses it far more slowly than ota_out recovers.

In the committed cell the series pair carries 2.5 fA at 0.15 V at tt and 0.85 fA at ss (DC sweep
of the pair with its well diode, schematic). In a transient of case 3 at tt, ota_out is still
0.46 V from vref at 0.5 s and 0.36 V at 1 s, and the recovery bench with its 120 s bound puts
its return at 10.4 s (schematic).

Analysis
--------

Both f_low and the tail time scale with the element's size and with Cf, in opposite ways, so
their product depends on the kind of element alone. With 3.4 pS allowed at ff (f_low of 3 Hz with
a 180 fF Cf) and about 0.8 s for the tail at ss, an element must carry at 0.15 V and 0 C at least
2.4 mV times its small-signal conductance at 70 C. The kit offers much less. The figures below
come from DC sweeps of one element between a swept node and 0.8 V (schematic devices, gmin
1e-15 S).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Conduction at 0.15 V, one element
     - ss, 0 C
     - ff, 70 C
     - At ss, over the element's conductance at 0 V at ff
   * - pfet_01v8 0.42 um / 0.6 um, p+ junction into the well
     - 1.6 fA
     - 2.7 pA
     - 0.87 mV
   * - pfet_01v8_hvt 0.42 um / 1 um, p+ junction
     - 2.2 fA
     - 3.9 pA
     - 1.13 mV
   * - pfet_01v8 0.42 um / 0.6 um, channel at VSG = 0.15 V
     - 0.42 fA
     - 0.38 pA
     - 0.23 mV
   * - pfet_01v8_lvt 0.42 um / 20 um, channel at VSG = 0.15 V
     - 26 fA
     - 270 pA
     - 0.05 mV

Junction and subthreshold conduction rise 900 to 10000 times from ss at 0 C to ff at 70 C, and
the minimum pfet_01v8 element already has 1.8 pS at ff, mostly from its 1.0 um of junction edge.
The series pair halves the slope of its I-V curve and so loses a factor of about 10 at 0.15 V.
An anti-parallel pair (one element each way, wells on the outer nodes) keeps the full slope in
both polarities, but two minimum elements give 3.7 pS at ff. The step on elp costs a further
factor of three to five, because the window closes with only 0.1 V across the pseudo-resistor.
The kit's stand-alone diodes with a smaller temperature ratio (pw2nd_11v0, pw2nd_05v5_nvt) have
their anode in the p-well, which is the substrate unless it is isolated, and their models carry a
series resistance near 1e-9 ohm that gives false currents of tens of nanoamperes off ground. They
cannot sit between inn and ota_out.

At ss the gmin of 1e-15 S that every deck puts across each junction is comparable to the
junction's own conductance (the committed cell reads 1.1 fS there), so the ss figures below are
partly numerical. Silicon at 0 C would recover more slowly still.

Attempts
--------

Every attempt keeps the kit's devices, the capacitors and the pin order, and puts the kit's
n-well diode (parasitic pd2nw, anode on vss) on every well node, sized from the drawn well.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Design
     - Pseudo-resistor on each side
   * - Committed
     - Series pair of pfet_01v8 0.42 um / 0.6 um, wells on the centre node, one well diode of
       2.60 um2 and 7.0 um.
   * - Attempt 1
     - Anti-parallel pair of pfet_01v8 0.42 um / 0.6 um. Each element has its gate and source on
       one outer node and its well on the other, so wells sit on inp, vref, inn and ota_out, each
       with a diode of 1.65 um2 and 5.2 um.
   * - Attempt 2
     - Anti-parallel pair of pfet_01v8 with two fingers of 0.42 um / 0.6 um. The shared middle
       diffusion (the drain) goes with the gate to the outer node, so the junction that conducts
       into the other element's well has 0.58 um of isolation edge instead of 1.0 um, while the
       channel doubles. Well diodes of 2.60 um2 and 7.0 um.
   * - Attempt 3
     - Attempt 2 on the inverting side, and four such pairs on the non-inverting side (wells of
       8.31 um2 and 17.7 um). The non-inverting side holds 100 times the capacitance, so it can
       take four times the conductance with almost no change to f_low, and after a step on elp
       it carries part of the current that returns ota_out.

All figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11

   * - Design
     - f_low ff (ac)
     - f_low tt (ac)
     - f_low ss (ac)
     - Gain ff (ac)
     - Gain ff (tran)
     - THD ff (tran)
     - Noise ff (noise)
   * - Committed
     - 0.881 Hz
     - 9.69 mHz
     - 0.90 mHz
     - 39.88 dB
     - 39.89 dB
     - 0.031 %
     - 3.10 uVrms
   * - Attempt 1
     - 3.24 Hz
     - 34.4 mHz
     - 11.2 mHz
     - 39.79 dB
     - 39.71 dB
     - 0.88 %
     - 3.16 uVrms
   * - Attempt 2
     - 2.38 Hz
     - 29.4 mHz
     - 11.0 mHz
     - 39.72 dB
     - 39.69 dB
     - 0.62 %
     - 3.19 uVrms
   * - Attempt 3
     - 2.38 Hz
     - 29.6 mHz
     - 12.1 mHz
     - 39.72 dB
     - 39.69 dB
     - 0.63 %
     - 3.28 uVrms

Recovery times are in ms for cases 1, 2, 3 and 4, from the recovery bench with its 120 s bound
on the schematic. 120000 is the bound.

.. list-table::
   :header-rows: 1
   :widths: 12 29 29 30

   * - Design
     - tt
     - ss
     - ff
   * - Committed
     - 9157 / 14547 / 10364 / 5545
     - 82846 / 120000 / 120000 / 46104
     - 131.1 / 161.9 / 112.9 / 89.7
   * - Attempt 1
     - 342.7 / 864.0 / 87.7 / 61.3
     - 16743 / 16063 / 24725 / 24724
     - 0.59 / 7.83 / 0.16 / 0.64
   * - Attempt 2
     - 0.11 / 1188.1 / 0.12 / 403.1
     - 20253 / 17431 / 27595 / 27595
     - 1.24 / 0.13 / 2.41 / 0.17
   * - Attempt 3
     - 235.0 / 645.6 / 117.4 / 166.4
     - 0.10 / 14198 / 17312 / 17312
     - 1.22 / 0.12 / 1.62 / 0.16

Result
------

No attempt meets the recovery row at ss, so the committed coupling cell is unchanged, and the row
stays unmet at tt and ss with it. Attempt 1 recovers within 1 s at tt and ff but puts f_low at
3.24 Hz at ff, over the specification's 3 Hz. Attempt 2 meets f_low with 0.62 % THD and misses
1 s at tt in case 2. The two bear out the scaling argument, since 864 ms times 3.24 Hz and
1188 ms times 2.38 Hz both come to 2.8. Attempt 3 meets every locked row and the recovery row at
tt and ff, and gives the best figure at ss, 17312 ms in cases 3 and 4 against more than
120000 ms for the committed cell. That is still 17 times too slow, and scaling the elements until
ss recovers within 1 s would put f_low near 40 Hz at ff.

The row is therefore out of reach with a pseudo-resistor of the kit's devices. Each attempt has
a record of its own in doc/recovery_attempts, with its worst case at tt, ss and ff and the run
that gave it, and the row's entry in signoff/bioamp.toml names the three records as its
out_of_reach list. The row stays in signoff/pending with the best figure, 17312 ms at ss from
attempt 3.

Restore pulse
-------------

The user's remedy after an electrode step is a restore pulse on en. While en is low the reset
switches hold the network at vref (S1 ties inp to vref, S2 shorts inn to ota_out across Cf and S3
ties ota_out to vref), so the input capacitors take up the new electrode voltage while the
pseudo-resistors play no part. When en rises the bias starts, and S1 and S2 stay closed for about
150 us more, so that the OTA stores its own offset in unity gain before the network is released
with ota_out at vref. A system that sees a railed output, for example the ADC reading a rail for
several samples, drives en low for 100 us or more. The project's own row restore asks that
ota_out then be within 0.12 V of vref within 1 ms of en rising, against seconds to minutes
through the pseudo-resistors. This note records no restore figure, which the restore bench
gives.

Simulation notes
----------------

Steps of up to 1 ms, landing only on the fixture's 250 us clock edges, are too coarse once the
pseudo-resistor conducts microamperes at 0.8 V. With them attempt 3 at tt reads 495, 649, 173 and
0.18 ms. Runs of case 4 with a 100 ns step show ota_out swinging from +0.70 V to -0.65 V within
50 us and then sitting near -0.18 V, outside the window, at 10 ms. The recovery bench therefore
steps at 2 us through the first millisecond after the step, follows the 100 ns runs (-0.182 V at
10 ms) and reads 235, 646, 117 and 166 ms for attempt 3 at tt. It uses Gear integration, because
the tail is taken in steps far longer than the loop's time constants.

The kit's pfet_01v8 with two fingers of 0.42 um misbehaves at ss. At L of 0.9 um and 1.0 um
ngspice stops on a fatal BSIM4 parameter check (negative Dsub), and at 0.8 um the channel
conducts 30 pA at 0.15 V, tens of thousands of times more than at 0.7 um. Attempts 2 and 3 use L
of 0.6 um, where the figures follow a smooth trend.
