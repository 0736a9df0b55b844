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
and a trip device releases rst about 180 us after en rises (147 us to 201 us over the corners and
20 samples of the wake bench). A 0.4 pF MIM capacitor from en also couples every rise of en into
rst, in proportion to its slope, so with en tied to vdd the reset runs on a fast supply ramp only
(pins table, en). Until rst falls the OTA runs in unity gain and stores its own offset.

The reset stores whatever the electrodes carry at the instant rst falls. With no signal ota_out
starts within a few millivolts of vref after every enable, wake or restore. With a signal present
the output baseline moves by minus 100 times the differential input at that instant, and that
shift drains only through the pseudo-resistors (seconds at tt, minutes at ss). A 2 mVpp tone
released at an ordinary moment can leave a shift of tens of millivolts, and one released at its
peak about 0.1 V. The restore bench reports the shift beside 100 times the input at release.

## Fast restore on overload

An electrode step of a few millivolts rails the channel, and the pseudo-resistors alone bring it
back in seconds at tt and minutes at ss. With fast high, an overload detector in its own leaf cell
restores the channel by itself once ota_out leaves the window. Two comparators watch ota_out
against a window whose edges are replicas of the follower's limits, so they sit between the largest
in-range output (vref plus or minus 0.3 V) and the point where the follower's output goes flat, at
every corner. A comparator that trips holds until ota_out is back within about 0.1 V of vref. While
either holds, a 12 pA source discharges a 4 pF dwell capacitor. When the dwell ends (about 140 ms
to 210 ms, longer than the widest QRS), the detector clears the timer's delay and pulls rst high,
the OTA autozeroes in unity gain, and the timer releases rst about 0.2 ms later with ota_out at
vref. A beat or a tone that leaves the window crosses back within a period, so it restarts the
dwell and never restores. The detector draws about 45 nA at code 7, from the ibias line, and
nothing while en is low. ovl marks samples taken while ota_out is beyond a window edge or rst is
high, and it stays high until the comparators let go. At ss the OTA compresses before ota_out
reaches the high edge, so an overload that leaves ota_out between the largest in-range output and
that edge spoils samples with ovl low, and fast restore does not start.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| elp, eln | analog in | electrode pair |
| vref | analog in | 0.8 V reference for the OTA inputs and output, no DC load. While en is low it recharges the coupling network through the reset switches |
| ibias | analog | 100 nA drawn out of this pin to vss by the system while en is high. en low ties ibias to vdd inside the macro, so the system must turn its sink off while en is low, or about 102 nA flows from vdd |
| en | digital in | high enables. Low turns every bias branch off and resets inp, inn and ota_out to vref, and the reset is held for about 180 us after en rises. Hold en low until 1 ms after vdd and vref are valid. With en tied to vdd the power-on reset centres the channel only for a supply ramp as fast as the wake bench's 10 us. On ramps of 300 us and 1 ms it did not, and the channel then starts off centre and returns through the pseudo-resistors, in seconds at tt and minutes at ss (design note Wake with en tied to the supply). A low pulse of 100 us or more restores the channel after an electrode step |
| fast | digital in | high enables fast restore: an overload that holds for the dwell (about 140 ms to 210 ms) restores the channel. Low leaves recovery to the pseudo-resistors |
| ovl | digital out | high while ota_out is outside the window (held until it is back within about 0.1 V of vref) or rst is high. It rises within 20 us of a positive 300 mV electrode step (row ovl_response). A negative or a smaller step can take longer. As ota_out comes back slowly through a release, ovl can toggle several times within tens of microseconds before it stays low, at tt, ss and ff alike. At ss an overload can leave ota_out short of the high edge with ovl low (section Fast restore) |
| trim3 to trim0 | digital in | tail trim code, code 7 gives 1.0 uA of tail |
| out | analog out | follower output to the ADC sampling switch. Every bench that clocks the ADC samples at 2 kS/s onto 2 pF, emptied between samples, with 250 us of acquisition (half the period). A 5 us acquisition fails the tone gain row at every corner and the THD row at ss and ff, and 10 us meets both (design note ADC acquisition time) |

## Results

Every figure below was printed by `signoff run signoff/bioamp.toml` in the CI run (`.ci/run`) of
commit 2be50cc on a clean clone. All five leaf cells are their extracted layouts (capacitance
only, document Layout). The model rows come from the model with its parameters from the model
bench at the same corner. The corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C, high R and C) and ff
(1.98 V, 70 C, low R and C). Rows with mismatch give the worst of 20 fixed-seed samples a corner.
Every row is met, and signoff/pending is empty.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| tone gain at 40 Hz, transient (dB) | 39.5 to 40.5 | 39.91 | 39.91 | 39.95 |
| gain at 100 Hz, AC (dB) | 39.5 to 40.5 | 39.90 | 39.90 | 39.91 |
| gain at 100 Hz, worst mismatch sample (dB) | 39.5 to 40.5, own row | 39.89 | 39.89 | 39.90 |
| input-referred noise, 1 Hz to 500 Hz (uVrms) | at most 6 (stretch 4) | 3.022 | 2.976 | 3.147 |
| high-pass corner (Hz) | at most 3 | 0.0101 | 0.0018 | 0.870 |
| upper corner (Hz) | at least 2000 | 3418 | 3174 | 3465 |
| THD, 2 mVpp at 40 Hz (%) | at most 1 | 0.0042 | 0.0034 | 0.083 |
| THD, 6 mVpp at 40 Hz (%) | at most 1, own row range | 0.091 | 0.300 | 0.508 |
| THD, 7 and 8 mVpp at 40 Hz (%) | reported | 0.34, 0.98 | 0.95, 2.02 | 1.08, 2.22 |
| supply current at code 7 (uA) | at most 5 | 2.423 | | |
| supply error after trim, 27 C and 1.8 V (%) | at most 6 | 0.97 | 1.10 | 0.91 |
| supply error before trim, sigma (%) | reported | 2.45 | 2.44 | 2.46 |
| supply error with the trim held at the corner (%) | at most 6 | 0.97 | 1.92 | 1.13 |
| OTA loop phase margin (deg) | at least 60 | 87.8 | 88.1 | 87.7 |
| OTA phase margin in reset, unity gain (deg) | at least 45, own row | 52.0 | 51.0 | 51.0 |
| follower loop phase margin (deg) | at least 60 | 81.2 | 82.0 | 80.4 |
| bias start-up (us) | at most 100 | 22.6 | 47.2 | 12.2 |
| wake, en rising or supply ramp to ota_out within 0.12 V of vref (us) | at most 1000, own row | 11.9 | 30.1 | 1.9 |
| restore after a 300 mV step and a 100 us en pulse (us) | at most 1000, own row | 0 | 0 | 0 |
| recovery after a 50 mV step, fast high (ms) | at most 1000, own row | 214 | 213 | 138 |
| recovery after a 300 mV step, fast high, worst sample (ms) | at most 300, own row | 232 | 232 | 161 |
| dwell of fast restore, shortest (ms) | at least 120, own row | 214 | 213 | 138 |
| restores in the beat train and tones, worst sample | none, own row | 0 | 0 | 0 |
| window margin, worst sample (mV) | at least 0, own row | 22.1 | 20.4 | 19.2 |
| unmarked spoiled samples | none, own row | 0 | 0 | 0 |
| ovl response to a positive 300 mV step on elp (us) | at most 20, own row | 10.9 | 15.7 | 7.1 |
| standby supply current, en low, sink off (nA) | at most 10, own row | 1.81 | 1.63 | 2.75 |
| CMRR at 50 Hz, worst sample (dB) | at least 60, stretch | 79.1 | 81.4 | 66.2 |
| OTA open-loop DC gain (dB) | at least 85, own row | 92.9 | 92.2 | 91.5 |
| OTA output offset from vref, worst sample (mV) | at most 20, own row | 5.49 | 4.04 | 4.24 |
| ota_out centre during the tone (mV) | at most 20, own row | 0.07 | 0.06 | 3.97 |
| model noise against transistors (%) | at most 20 | 2.45 | 2.21 | 9.58 |
| model noise, 1 Hz to 500 Hz (uVrms) | reported | 2.947 | 2.910 | 3.448 |
| noise the ADC sees, in band and folded by 2 kS/s sampling, model estimate (uVrms) | reported | 4.32 | 4.07 | 4.92 |
| the same from the macro's .noise over the folded bands (uVrms) | reported | 4.44 | 4.17 | 4.80 |
| model gain at 100 Hz (dB) | reported | 39.965 | 39.939 | 40.042 |
| model supply current at code 7 (uA) | reported | 2.422 | 2.398 | 2.432 |

The detector draws 44.9 nA at tt (42.8 nA to 49.0 nA over the corners and samples of the window
bench). The noise that 2 kS/s sampling folds into the band is 3.26 uVrms at tt, 2.92 uVrms at ss
and 3.62 uVrms at ff from the macro's .noise (row aliased_noise), beside the model's estimate of
3.16, 2.84 and 3.51 uVrms, whose OTA noise floor is fitted where the density is flat above the
band (document Behavioural model). Added in power to the in-band figure, the ADC sees about
4.2 uVrms to 4.8 uVrms.

The window bench gives the edges of the overload window and the follower's flat points (gain 0.5)
as ovl switches on a 0.3 V/ms ramp of ota_out, in mV from vref, mean (lowest to highest) of 20
samples:

| corner | low edge | high edge | low release | high release | follower flat, low | follower flat, high |
|---|---|---|---|---|---|---|
| tt | -406 (-415 to -394) | 547 (529 to 565) | -64 | 103 | -437 | 604 |
| ss | -364 (-372 to -352) | 671 (653 to 688) | -63 | 102 | -404 | 716 |
| ff | -462 (-471 to -450) | 383 (364 to 400) | -69 | 104 | -489 | 468 |

The largest in-range output is vref plus or minus 0.30 V (a 6 mVpp tone). The dwell, from a step
until rst rises, is 214 ms at tt, 213 ms at ss and 138 ms at ff after a 50 mV step (row dwell),
and over the 20 samples of the 300 mV step it spans 193 ms to 232 ms at tt and ss and 108 ms to
161 ms at ff, so at ff it can be shorter than the widest QRS (120 ms). A beat restarts the dwell
once ota_out is back near vref, and the no_false_restore row is met in every sample at ff. rst
then stays high for 181 us at tt and 186 us at ss (ovl_mark bench). At ff the pseudo-resistors
bring a step back before the dwell ends, so no fast restore runs there. The largest amplitude with
THD at most 1 % is 8 mVpp or more at tt, about 7.1 mVpp at ss and about 6.9 mVpp at ff
(interpolated in log THD from the rows above).

With the 2 mVpp tone present, a 20 us en pulse stored a baseline shift of -83.0 mV to -85.6 mV at
tt against -84.9 mV to -85.1 mV expected from 100 times the input at release, and -78.0 mV to
-81.3 mV against -85.4 mV to -85.5 mV at ff, where part of the shift has already drained through
the faster pseudo-resistors within the averaging period.

The CI run took 37.9 minutes on 8 cores, more than the 30 minutes that CI aims at: the bioamp
configuration's benches took 31.7 minutes and its planted faults 4.0 minutes, and the five cells'
own configurations, three at a time, took under a minute. With every cell
extracted each simulation takes about a fifth longer than with only the ota extracted (the
benches took 27 minutes in the CI run of 3128d2f), and the rows' mismatch samples fix the number
of runs.

Besides the overload at ss that stays short of the high edge (section Fast restore), two
weaknesses stay open, each with its design notes. With en tied to vdd, the power-on reset centres
the channel only for a supply ramp as fast as the wake bench's 10 us, and ramps of 300 us and
1 ms left it off centre (design note Wake with en tied to the supply). Even the 10 us ramp
fails at the crossing of ss with 1.62 V, 0 C and low passives, where one of two samples of the
wake bench's case with en tied to the supply ramp wakes 595 mV off vref (document Corner
crossings, design note Reset switches barely conducted with en tied high at ss and low passives).
Holding en low through the ramp, as the pins table asks, avoids both. As ota_out comes back
slowly through a release, ovl can toggle several times within tens of microseconds before it
stays low, at tt, ss and ff alike. In about one mismatch sample in twenty to forty at ff, outside
the sign-off run's own draws, ovl also glitches for under a microsecond as ota_out crosses the
high window edge (design note ovl glitched at the high window edge in some mismatch samples).

Each drawn cell alone (`signoff run signoff/CELL.toml`, same run) has no DRC violation, matches its
schematic in LVS, and meets its own row: the ota's open-loop DC gain is 92.9 dB, 92.3 dB and
91.5 dB at tt, ss and ff (at least 85 dB), and the other rows are in document Layout. The
crossings of supply, temperature and passives are in doc/crossings.rst.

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

Every leaf cell is drawn by a Magic script of its own in batch (document Layout). The macro's
benches simulate each drawn cell as extracted, without its dummy devices, from the netlists that
`make pex` writes. The plots doc/layout.png (ota) and doc/layout_CELL.png are made from the GDS.

    make layout
    make pex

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
the sign-off runs. `signoff run signoff/bioamp.toml` simulates every bench of the macro, with all
five leaf cells extracted from their layouts, at the typical, slow and fast corners with short
fixed-seed mismatch runs, and holds each figure to the specification's limits. Each drawn cell
then has a configuration of its own (signoff/ota.toml, coupling.toml, bias.toml, fvf.toml and
detector.toml), which judges it alone: DRC in Magic's full rules and the kit's KLayout deck, LVS
against its schematic, and one row on its extracted netlist with the other cells from their
schematics (ota_dc_gain, the macro's gain at 100 Hz, startup, pm_fvf and window). Only a last
line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, with its reason, and CI prints that list.

Each run also plants deliberate faults in a copy of the project.

| patch in tests/cases | fault | must fail |
|---|---|---|
| short_recycling_stacks | the ota's recycling stacks cut to one unit in the size table, from which schematic and layout are both drawn | noise (bioamp); LVS of the ota when its layout is not redrawn |
| follower_cc_two_units | the follower's Cc typed and drawn as two units instead of seventeen | pm_fvf (bioamp) |
| out_plate_over_inn_array | ota_out drawn as a metal5 plate over the inn top plates, which LVS passes | gain (bioamp and coupling); the model's gain falls with it, because the model bench measures the larger Cf |
| input_capacitor_ten_units | both input capacitors typed as ten units with the layout left at one hundred | LVS of the coupling cell |
| quad_gate_on_other_input | one quad unit with its gate on the other input | LVS of the ota |
| dwell_capacitor_one_unit | the detector's dwell capacitor one unit instead of twenty in the size table, from which schematic and layout are both drawn | dwell (bioamp) |

## Files

| folder | contents |
|---|---|
| xschem | leaf cells (bias, ota, coupling, fvf, detector) with their symbols. bias, ota and detector are typed out by draw.py from sizes.json (make schematics) |
| layout | the five leaf cells drawn in Magic (ota.tcl with quad.tcl and mirror.tcl, coupling.tcl, bias.tcl, fvf.tcl, detector.tcl; make layout) and the plot script of the layout plots |
| spice | the macro bioamp, hand-written above the leaf cells, with estimated wire loads between them and the junctions of the pseudo-resistor wells |
| benches | ngspice testbenches and the bench fixture (electrodes, pin drivers, ADC sampling) |
| bioamp | tone measurement, production trim and the trim bench, the behavioural model and its bench, the records, the plots and the datasheet generator, in Python |
| tests | pytest tests, with hand-written inputs and the planted faults in tests/cases |
| signoff | the sign-off configurations of the macro and of each drawn cell, the locked limits and the pending list |
| crossings | the corner-crossing configuration and its make target, run outside CI |
| doc | design review table, design notes, the layout, the crossings and recovery records |
