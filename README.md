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

Every figure below was printed by `signoff run signoff/bioamp.toml` in `make test` on commit
5e7ae7c, the run that the datasheet is built from. The ota is the extracted layout (capacitance
only), and bias, coupling and fvf are their schematic netlists, so signoff's table calls the rows
met on the schematic. The model rows come from the model with its parameters from the model
bench at the same corner. The corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C, high R and C) and ff
(1.98 V, 70 C, low R and C). Rows with mismatch give the worst of 20 fixed-seed samples a corner.
The document OTA layout (section Schematic against extracted) sets each row beside its figure
with the ota's schematic.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| tone gain at 40 Hz, transient (dB) | 39.5 to 40.5 | 39.887 | 39.888 | 39.891 |
| gain at 100 Hz, AC (dB) | 39.5 to 40.5 | 39.874 | 39.877 | 39.878 |
| gain at 100 Hz, worst mismatch sample (dB) | 39.5 to 40.5, own row | 39.863 | 39.866 | 39.865 |
| input-referred noise, 1 Hz to 500 Hz (uVrms) | at most 6 (stretch 4) | 2.999 | 2.953 | 3.112 |
| high-pass corner (Hz) | at most 3 | 0.0106 | 0.0019 | 0.884 |
| upper corner (Hz) | at least 2000 | 3468 | 3217 | 3528 |
| THD, 2 mVpp at 40 Hz (%) | at most 1 | 0.0047 | 0.0082 | 0.0290 |
| supply current at code 7 (uA) | at most 5 | 2.379 | | |
| supply error after trim, 27 C and 1.8 V (%) | at most 6 | 1.36 | 1.33 | 1.41 |
| supply error before trim, sigma (%) | reported | 2.21 | 2.20 | 2.22 |
| supply error with the trim held at the corner (%) | at most 6 | 1.36 | 2.22 | 1.50 |
| OTA loop phase margin (deg) | at least 60 | 87.8 | 88.0 | 87.6 |
| OTA phase margin in reset, unity gain (deg) | at least 45, own row | 51.5 | 50.4 | 50.4 |
| follower loop phase margin (deg) | at least 60 | 75.3 | 75.8 | 74.8 |
| bias start-up (us) | at most 100 | 35.9 | 43.2 | 27.7 |
| wake, en rising to ota_out within 0.12 V of vref (us) | at most 1000, own row | 0 | 0 | 0 |
| restore after a 300 mV step and a 100 us en pulse (us) | at most 1000, own row | 0 | 0 | 0 |
| standby supply current, en low, sink off (nA) | at most 10, own row | 1.81 | 1.62 | 2.11 |
| CMRR at 50 Hz, worst sample (dB) | at least 60, stretch | 80.0 | 83.1 | 64.7 |
| OTA open-loop DC gain (dB) | at least 85, own row | 92.9 | 92.3 | 91.5 |
| OTA output offset from vref, worst sample (mV) | at most 20, own row | 4.23 | 4.12 | 4.40 |
| ota_out centre during the tone (mV) | at most 20, own row | 0.41 | 0.66 | 0.54 |
| recovery after a 50 mV electrode step (ms) | at most 1000, own row | over 1200 | over 1200 | 185 |
| model noise against transistors (%) | at most 20 | 1.41 | 1.35 | 12.14 |
| model noise, 1 Hz to 500 Hz (uVrms) | reported | 2.957 | 2.913 | 3.490 |
| model gain at 100 Hz (dB) | reported | 39.937 | 39.922 | 39.939 |
| model high-pass and upper corners (Hz) | reported | 0.0100, 3400 | 0.00217, 3170 | 0.889, 3460 |
| model supply current at code 7 (uA) | reported | 2.378 | 2.354 | 2.387 |

The drawn ota alone (`signoff run signoff/ota.toml`, same `make test`) has no DRC violation, matches its
schematic in LVS (64 devices, 8 ports), covers 101.0 um x 114.5 um (11,569 um2) with 1635 fF of
wiring capacitance, and gives an open-loop DC gain of 92.9 dB, 92.3 dB and 91.5 dB at tt, ss and
ff (row of its own, at least 85 dB).

One row is open, and signoff/pending lists it. Recovery is out of reach with this
pseudo-resistor: a 50 mV step on an electrode leaves ota_out outside 0.15 V of vref for 14.5 s at
tt and over 120 s at ss (make recovery-long, the recovery bench with a 120 s bound, schematic,
before the reset switches were added), because the pseudo-resistors that keep the high-pass
corner under 3 Hz at ff conduct too little when cold. The design note Recovery after an electrode
step gives the analysis and three recorded attempts, the best of which reaches 17.3 s at ss. A low
pulse of 100 us on en, which resets the coupling network, is the user's remedy after a step.

Wake and restore read 0 us because ota_out never leaves the 0.12 V window after en rises. rst is
released 122 us to 133 us after en at tt, 128 us to 141 us at ss and 89 us to 98 us at ff, and
1.5 ms after en ota_out sits within 7.1 mV of vref in every case and sample (schematic, .ci/run on
a clean clone of commit ca6042c).

The noise figure is the continuous .noise figure. It leaves out the shot noise of the junctions on
inp and inn (the pseudo-resistor elements and the reset switches), because ngspice does not model
it. The design note Reset switches moved the inputs off vref estimates the switches' share at
about 1.6 uVrms on inn and 1.4 uVrms on inp at ff. The model's estimate of the switch junctions'
noise, from the conductance that its bench measures, is 2.39 uVrms at ff and 0.22 uVrms at tt,
and it estimates the noise that 2 kS/s sampling folds into the band at 4.0 uVrms to 4.3 uVrms
(document Behavioural model, section Results). THD is
taken from the value that the 2 pF capacitor holds in the 90 ns between the sampling switch opening
and the reset, where it is flat. Figures below 0.01 % depend on that read point and on the
transient's time step. At tt the tran bench gives 0.004 % to 0.018 % when read up to 50 us
before the switch opens, and 0.0042 %, 0.0057 % and 0.0048 % with maximum steps of 2 us, 5 us and
10 us (schematic, commit 9188388, before the reset switches were added).
At ss, figures at the teraohm input nodes (f_low, the offset) are partly numerical, because gmin
across the well junctions pulls the inputs below vref (design note Input common mode under gmin).

Each block's shortest bench was also run at eight crossings of process, supply, temperature and
passives outside the locked corners (make crossings, with the ota's schematic, commit ba5b56e).
Every row is met there, and doc/crossings.rst gives the figures. They have not been rerun with the
drawn ota.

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
