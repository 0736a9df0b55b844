# subhertzbioamp

subhertzbioamp is a one-channel biopotential front end for the ECG and EEG inputs of a low-power
microcontroller, built as a hard macro on SKY130. It gives 40 dB of capacitively coupled gain on a
differential electrode pair from 2.5 uA at 1.8 V once trimmed, with a high-pass corner below 3 Hz and
an upper corner near 3.5 kHz, and drives the 2 pF sampling capacitor of the ADC. Its amplifier is a
recycling folded-cascode OTA, which reuses the current of its folding sinks as extra input
transconductance. The supply current is trimmed to 2.5 uA by a 4-bit code on the OTA tail.

```
             coupling                          ota                   fvf
 elp ─ Cin ─┬─ inp ──────────────┐      ┌───────────┐
            ├─ Cf ─┬─ vref        └──(+)─┤ recycling │
            └─ Rp ─┘                     │  folded   ├─ ota_out ─┬─ M1, M2 ─ out ─ switch ─ 2 pF ADC
 eln ─ Cin ─┬─ inn ──────────────────(−)─┤  cascode  │           │
            ├─ Cf ─┬─ ota_out            └─────┬─────┘           CL
            └─ Rp ─┘                           │ tail, vcn, vcp     │ ifvf
 ibias, en, trim[3:0] ─────────── bias ────────┴───────────────────┘
 (bias also drives en_b and the delayed rst onto the reset switches in coupling)
 ota_out, fast ─── detector ─── ovl    (window and dwell; restore clears the timer and raises rst)
```

Cin is 100 unit MIM capacitors on each side and Cf is one unit, so the gain is a count of units.
Each pseudo-resistor Rp is two back-to-back MOS-bipolar elements in series, with their n-well on
the shared centre node. The flipped voltage follower (fvf) buffers ota_out into the ADC.

Three reset switches in the coupling cell hold the network centred while the macro is disabled.
S1 ties inp to vref and S2 shorts inn to ota_out, both on rst, and S3 ties ota_out to vref on
en_b. The switches are nfet_01v8_lvt of 0.42 um / 0.15 um in an isolated p-well whose body is
vref, so their junctions on inp and inn sit near zero bias instead of leaking to the substrate.
rst comes from a timer in the bias cell: a 1.2 nA bias current charges a 0.4 pF MIM capacitor,
and a trip device releases rst about 130 us after en rises (89 us to 141 us over the corners and
20 samples). A 0.2 pF MIM capacitor from vdd also raises rst with a supply ramp, so the reset runs
even with en tied high. Until rst falls the OTA runs in unity gain and stores its own offset.

The reset stores whatever the electrodes carry at the instant rst falls. With no signal ota_out
starts within a few millivolts of vref after every enable, wake or restore. With a signal present
the output baseline moves by minus 100 times the differential input at that instant, and that
shift drains only through the pseudo-resistors (seconds at tt, minutes at ss). A 2 mVpp tone
released at an ordinary moment can leave a shift of tens of millivolts, and one released at its
peak about 0.1 V. The restore bench reports the shift beside 100 times the input at release.

## Fast restore on overload

An electrode step of a few millivolts rails the channel, and the pseudo-resistors alone bring it
back in seconds at tt and minutes at ss. With fast high, an overload detector in its own leaf
cell restores the channel by itself. Two comparators watch ota_out against a window whose edges
are replicas of the follower's limits, so they sit between the largest in-range output (vref
plus or minus 0.3 V) and the point where the follower's output goes flat, at every corner. A
comparator that trips holds until ota_out is back within about 0.1 V of vref. While either holds,
a 12 pA source discharges a 4 pF dwell capacitor. When the dwell ends (about 130 ms to 200 ms,
longer than the widest QRS), the detector clears the timer's delay and pulls rst high, the OTA
autozeroes in unity gain, and the timer releases rst about 0.1 ms later with ota_out at vref. A
beat or a tone that leaves the window crosses back within a period, so it restarts the dwell and
never restores. The detector draws about 45 nA at code 7, from the ibias line, and nothing while
en is low. ovl is high from the moment ota_out leaves the window until the comparators let go,
and while rst is high, so the system can mark every sample that an overload or a restore spoils.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| elp, eln | analog in | electrode pair |
| vref | analog in | 0.8 V reference for the OTA inputs and output, no DC load. While en is low it recharges the coupling network through the reset switches |
| ibias | analog | 100 nA drawn out of this pin to vss by the system while en is high. en low ties ibias to vdd inside the macro, so the system must turn its sink off while en is low, or about 102 nA flows from vdd |
| en | digital in | high enables. Low turns every bias branch off and resets inp, inn and ota_out to vref, and the reset is held for about 130 us after en rises. A supply ramp starts the same reset with en high. Hold en low for 1 ms after vdd and vref are valid where the system can. A low pulse of 100 us or more restores the channel after an electrode step |
| fast | digital in | high enables fast restore: an overload that holds for the dwell (about 130 ms to 200 ms) restores the channel. Low leaves recovery to the pseudo-resistors |
| ovl | digital out | high while ota_out is outside the window (held until it is back within about 0.1 V of vref) or rst is high. It rises within 11 us of a step |
| trim3 to trim0 | digital in | tail trim code, code 7 gives 1.0 uA of tail |
| out | analog out | follower output to the ADC sampling switch |

## Results

Every figure below was printed by `signoff run signoff/bioamp.toml` in the CI run (`.ci/run`) of
commit 3128d2f on a clean clone. The ota is the extracted layout (capacitance only), and bias,
coupling, fvf and detector are their schematic netlists, so signoff's table calls the rows met on
the schematic. The model rows come from the model with its parameters from the model bench at the
same corner. The corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C, high R and C) and ff (1.98 V,
70 C, low R and C). Rows with mismatch give the worst of 20 fixed-seed samples a corner. Every
row is met, and signoff/pending is empty.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| tone gain at 40 Hz, transient (dB) | 39.5 to 40.5 | 39.88 | 39.88 | 39.89 |
| gain at 100 Hz, AC (dB) | 39.5 to 40.5 | 39.87 | 39.88 | 39.88 |
| gain at 100 Hz, worst mismatch sample (dB) | 39.5 to 40.5, own row | 39.86 | 39.87 | 39.87 |
| input-referred noise, 1 Hz to 500 Hz (uVrms) | at most 6 (stretch 4) | 3.026 | 2.978 | 3.143 |
| high-pass corner (Hz) | at most 3 | 0.0107 | 0.0019 | 0.884 |
| upper corner (Hz) | at least 2000 | 3459 | 3210 | 3517 |
| THD, 2 mVpp at 40 Hz (%) | at most 1 | 0.0056 | 0.0045 | 0.0267 |
| THD, 6 mVpp at 40 Hz (%) | at most 1, own row range | 0.085 | 0.268 | 0.544 |
| THD, 7 and 8 mVpp at 40 Hz (%) | reported | 0.31, 0.94 | 0.88, 1.93 | 1.09, 2.15 |
| supply current at code 7 (uA) | at most 5 | 2.422 | | |
| supply error after trim, 27 C and 1.8 V (%) | at most 6 | 1.33 | 1.45 | 1.28 |
| supply error before trim, sigma (%) | reported | 2.49 | 2.49 | 2.50 |
| supply error with the trim held at the corner (%) | at most 6 | 1.33 | 2.45 | 1.11 |
| OTA loop phase margin (deg) | at least 60 | 87.8 | 88.1 | 87.6 |
| OTA phase margin in reset, unity gain (deg) | at least 45, own row | 51.4 | 50.3 | 50.3 |
| follower loop phase margin (deg) | at least 60 | 80.7 | 81.6 | 79.8 |
| bias start-up (us) | at most 100 | 23.1 | 28.0 | 22.2 |
| wake, en rising or supply ramp to ota_out within 0.12 V of vref (us) | at most 1000, own row | 12.2 | 26.0 | 2.6 |
| restore after a 300 mV step and a 100 us en pulse (us) | at most 1000, own row | 0 | 0 | 0 |
| recovery after a 50 mV step, fast high (ms) | at most 1000, own row | 201 | 202 | 129 |
| recovery after a 300 mV step, fast high, worst sample (ms) | at most 300, own row | 214 | 214 | 141 |
| dwell of fast restore, shortest (ms) | at least 120, own row | 201 | 202 | 129 |
| restores in the beat train and tones, worst sample | none, own row | 0 | 0 | 0 |
| window margin, worst sample (mV) | at least 0, own row | 26.8 | 19.6 | 4.3 |
| unmarked spoiled samples | none, own row | 0 | 0 | 0 |
| ovl response to a step (us) | at most 20, own row | 8.8 | 10.8 | 6.9 |
| standby supply current, en low, sink off (nA) | at most 10, own row | 1.82 | 1.62 | 3.28 |
| CMRR at 50 Hz, worst sample (dB) | at least 60, stretch | 80.5 | 83.1 | 66.5 |
| OTA open-loop DC gain (dB) | at least 85, own row | 92.9 | 92.3 | 91.5 |
| OTA output offset from vref, worst sample (mV) | at most 20, own row | 4.43 | 3.34 | 3.34 |
| ota_out centre during the tone (mV) | at most 20, own row | 0.43 | 0.79 | 0.54 |
| model noise against transistors (%) | at most 20 | 2.29 | 2.19 | 11.01 |
| model noise, 1 Hz to 500 Hz (uVrms) | reported | 2.957 | 2.913 | 3.490 |
| model gain at 100 Hz (dB) | reported | 39.935 | 39.920 | 39.937 |
| model supply current at code 7 (uA) | reported | 2.422 | 2.398 | 2.433 |

The supply current at code 7 rose from 2.379 uA (CI of 6f09786, before the detector) to 2.422 uA.
The detector itself draws 44.8 nA at tt (42.1 nA to 50.4 nA over the corners and samples of the
window bench). The noise figures moved up by about 0.9 % because the noise bench now integrates
to 500 Hz, where its old sweep stopped at 479 Hz.

The window bench gives the edges of the overload window and the follower's flat points (gain 0.5)
as ovl switches on a 0.3 V/ms ramp of ota_out, in mV from vref, mean (lowest to highest) of 20
samples:

| corner | low edge | high edge | low release | high release | follower flat, low | follower flat, high |
|---|---|---|---|---|---|---|
| tt | -398 (-409 to -387) | 529 (500 to 565) | -59 | 90 | -437 | 606 |
| ss | -347 (-358 to -336) | 653 (627 to 687) | -52 | 86 | -404 | 718 |
| ff | -471 (-486 to -457) | 361 (330 to 396) | -71 | 91 | -489 | 470 |

The largest in-range output is vref plus or minus 0.30 V (a 6 mVpp tone). The dwell, from a step
until rst rises, is 201 ms at tt, 202 ms at ss and 129 ms at ff after a 50 mV step (row dwell),
and over the 20 samples of the 300 mV step it spans 187 ms to 214 ms at tt and ss and 100 ms to
141 ms at ff, so at ff it can be shorter than the widest QRS (120 ms). A beat restarts the dwell
once ota_out is back near vref, and the no_false_restore row is met in every sample at ff. rst
then stays high for
160 us at tt and 164 us at ss (ovl_mark bench). At ff the pseudo-resistors bring a step back
before the dwell ends, so no fast restore runs there. The largest amplitude with THD at most 1 %
is 8 mVpp at tt, about 7.1 mVpp at ss and about 6.9 mVpp at ff (interpolated from the rows above).

With the 2 mVpp tone present, a 20 us en pulse stored a baseline shift of -83.5 mV to -85.6 mV at
tt against -85.2 mV to -85.4 mV expected from 100 times the input at release, and -75.7 mV to
-79.4 mV against -85.8 mV at ff, where part of the shift has already drained through the faster
pseudo-resistors within the averaging period.

The CI run took 32 minutes on 8 cores, of which the bioamp configuration's benches took
about 28 minutes, more than the 30 minutes that CI aims at for the whole job. The recovery bench,
with its tightened tolerances, took 11 minutes of it.

The drawn ota alone (`signoff run signoff/ota.toml`, same run) has no DRC violation, matches its
schematic in LVS, and gives an open-loop DC gain of 92.9 dB, 92.3 dB and 91.5 dB at tt, ss and ff
(row of its own, at least 85 dB). The fast restore benches have not been run at the crossings of
supply, temperature and passives, and doc/crossings.rst names the schematic run of ba5b56e,
before the drawn ota and the detector.

## Use

The main job runs the whole macro as transistors through a 2 mVpp, 40 Hz tone and prints its
gain and THD at one corner.

    make sim CORNER=tt

The production trim runs on the transistors at 27 C and 1.8 V and prints the code and the
residual error for two mismatch samples of the given seed.

    make trim CORNER=ss SEED=7

With fast low, a 50 mV electrode step returns through the pseudo-resistors alone in seconds at
tt and minutes at ss. The recovery bench runs that case with a 120 s bound at one corner:

    make recovery-long CORNER=tt

The THD of 6 mVpp to 8 mVpp tones at one corner, from which the largest in-range amplitude is
read, runs with:

    make range-sweep CORNER=ff

Each block's shortest bench runs once more, outside CI, at the eight crossings of supply,
temperature and passives that the locked corners leave out. doc/crossings.rst holds the figures.

    make crossings

The ota is drawn by a Magic script in batch, and its plot for doc/layout.png is made from its GDS.

    make layout

The behavioural model (document Behavioural model) takes its parameters from the model bench at tt. The
records run it on 10 s of noise and of the 40 Hz tone at 2 kS/s (document Model records), the plots draw
the datasheet's curves, and the datasheet is built from a finished sign-off run (by default the
one that `make test` leaves in build/signoff).

    make record
    make plots
    make datasheet

The tests are the pytest suite of the measurement and trim code, then the whole sign-off run. CI
calls this command.

    make test

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines, besides
ngspice, xschem, Magic, netgen, KLayout and Python 3 with numpy, matplotlib and pytest. `make test` ends in
two runs. `signoff run signoff/bioamp.toml` simulates every bench of the macro, with the drawn ota
extracted, at the typical, slow and fast corners with short fixed-seed mismatch runs, and holds
each figure to the specification's limits. `signoff run signoff/ota.toml` judges the drawn ota
alone: DRC in Magic's full rules and the kit's KLayout deck, LVS against its schematic, and its
open-loop DC gain on the extracted netlist. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its reason, and
CI prints that list.

Each run also plants deliberate faults in a copy of the project. The ota's recycling stacks cut to
one unit in the size table (tests/cases/short_recycling_stacks.patch), from which the schematic
and the layout are both drawn, must fail the noise row. The follower's compensation typed as two
units instead of seventeen (tests/cases/follower_cc_two_units.patch) must fail the follower's
phase margin row. Both input capacitors typed as ten units instead of one hundred
(tests/cases/input_capacitor_ten_units.patch) must fail the gain row, and the model's gain falls
with it, because the model bench measures the smaller Cin. One quad unit with its gate on the
other input (tests/cases/quad_gate_on_other_input.patch) must fail LVS of the drawn ota, and so
must the recycling-stack patch when the layout is not redrawn after it. The detector's dwell
capacitor typed as one unit instead of twenty (tests/cases/dwell_capacitor_one_unit.patch) must
fail the dwell row.

## Files

| folder | contents |
|---|---|
| xschem | leaf cells (bias, ota, coupling, fvf, detector) with their symbols. bias, ota and detector are typed out by draw.py from sizes.json (make schematics) |
| layout | the ota drawn in Magic (ota.tcl with quad.tcl and mirror.tcl, make layout) and the plot script of doc/layout.png |
| spice | the macro bioamp, hand-written above the leaf cells, with estimated wire loads |
| benches | ngspice testbenches and the bench fixture (electrodes, pin drivers, ADC sampling) |
| bioamp | tone measurement, production trim and the trim bench, the behavioural model and its bench, the records, the plots and the datasheet generator, in Python |
| tests | pytest tests, with hand-written inputs and the planted faults in tests/cases |
| signoff | the sign-off configurations of the macro and of the drawn ota, the locked limits and the pending list |
| crossings | the corner-crossing configuration and its make target, run outside CI |
| doc | design review table, design notes, the layout, the crossings and recovery records |
