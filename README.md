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
20 samples). Until then the OTA runs in unity gain and stores its own offset, so ota_out starts
within a few millivolts of vref after every enable, whatever happened in standby or during the
supply ramp.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| elp, eln | analog in | electrode pair |
| vref | analog in | 0.8 V reference for the OTA inputs and output, no DC load. While en is low it recharges the coupling network through the reset switches |
| ibias | analog | 100 nA drawn out of this pin to vss by the system while en is high. en low ties ibias to vdd inside the macro, so the system must turn its sink off while en is low, or about 102 nA flows from vdd |
| en | digital in | high enables. Low turns every bias branch off and resets inp, inn and ota_out to vref, and the reset is held for about 130 us after en rises. Hold en low for 1 ms after vdd and vref are valid. A low pulse of 100 us or more restores the channel after an electrode step |
| trim3 to trim0 | digital in | tail trim code, code 7 gives 1.0 uA of tail |
| out | analog out | follower output to the ADC sampling switch |

## Results

Every figure below comes from the schematic netlists (no layout is drawn yet) and was printed by
`signoff run signoff/bioamp.toml` inside `make test` on a clean clone of commit 743bbce. The corners
are tt (1.8 V, 27 C), ss (1.62 V, 0 C, high R and C) and ff (1.98 V, 70 C, low R and C). Rows
with mismatch give the worst of 20 fixed-seed samples a corner.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| tone gain at 40 Hz, transient (dB) | 39.5 to 40.5 | 39.888 | 39.889 | 39.893 |
| gain at 100 Hz, AC (dB) | 39.5 to 40.5 | 39.876 | 39.879 | 39.880 |
| input-referred noise, 1 Hz to 500 Hz (uVrms) | at most 6 | 2.987 | 2.941 | 3.095 |
| high-pass corner (Hz) | at most 3 | 0.0097 | 0.0009 | 0.881 |
| upper corner (Hz) | at least 2000 | 3645 | 3362 | 3723 |
| THD, 2 mVpp at 40 Hz (%) | at most 1 | 0.0048 | 0.0086 | 0.0305 |
| supply current at code 7 (uA) | at most 5 | 2.377 | | |
| supply error after trim, 27 C and 1.8 V (%) | at most 6 | 1.40 | 1.31 | 1.40 |
| supply error before trim, sigma (%) | reported | 2.28 | 2.27 | 2.29 |
| supply error with the trim held at the corner (%) | at most 6 | 1.40 | 2.13 | 1.31 |
| OTA loop phase margin (deg) | at least 60 | 87.8 | 88.1 | 87.6 |
| follower loop phase margin (deg) | at least 60 | 75.3 | 75.8 | 74.8 |
| bias start-up (us) | at most 100 | 34.1 | 41.5 | 29.0 |
| CMRR at 50 Hz, worst sample (dB) | at least 60, stretch | 86.9 | 88.7 | 66.2 |
| OTA open-loop DC gain (dB) | at least 85, own row | 92.9 | 92.3 | 91.5 |
| ota_out centre during the tone (mV) | at most 20, own row | 0.23 | 0.75 | 0.46 |
| recovery after a 50 mV electrode step (ms) | at most 1000, own row | over 1200 | over 1200 | 162 |
| model noise against transistors (%) | at most 20 | not built | | |

Recovery is the one row that is missed. A 50 mV step on an electrode leaves ota_out outside
0.15 V of vref for 14.5 s at tt and over 120 s at ss (recovery_long bench, schematic), because
the pseudo-resistors that keep the high-pass corner under 3 Hz at ff conduct too little when
cold. It stays in signoff/pending, and the design note Recovery after an electrode step gives the
analysis and three recorded attempts, the best of which reaches 17.3 s at ss. The model, the
layout, the datasheet and the planted faults are not built yet, and signoff/pending lists each of
them.

## Use

The main job runs the whole macro as transistors through a 2 mVpp, 40 Hz tone and prints its
gain and THD at one corner.

    make sim CORNER=tt

The production trim runs on the transistors at 27 C and 1.8 V and prints the code and the
residual error for two mismatch samples of the given seed.

    make trim CORNER=ss SEED=7

A 50 mV electrode step returns through the pseudo-resistors alone in seconds at tt and minutes
at ss. The recovery bench runs with a 120 s bound at one corner:

    make recovery-long CORNER=tt

Each block's shortest bench runs once more, outside CI, at the eight crossings of supply,
temperature and passives that the locked corners leave out. doc/crossings.rst holds the figures.

    make crossings

The tests are the pytest suite of the measurement and trim code, then the whole sign-off run. CI
calls this command.

    make test

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines, besides
ngspice, xschem and Python 3 with numpy and pytest. `make test` ends in `signoff run
signoff/bioamp.toml`, which simulates every bench at the typical, slow and fast corners with short
fixed-seed mismatch runs and holds each figure to the specification's limits. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, with its reason, and CI prints that list.

## Files

| folder | contents |
|---|---|
| xschem | leaf cells (bias, ota, coupling, fvf) with their symbols. bias and ota are typed out by draw.py from sizes.json (make schematics) |
| spice | the macro bioamp, hand-written above the leaf cells, with estimated wire loads |
| benches | ngspice testbenches and the bench fixture (electrodes, pin drivers, ADC sampling) |
| bioamp | tone measurement, production trim and the trim bench, in Python |
| tests | pytest tests, with hand-written inputs and the planted fault in tests/cases |
| signoff | the sign-off configuration, the locked limits and the pending list |
| crossings | the corner-crossing configuration and its make target, run outside CI |
| doc | design review table, design notes, the crossings and recovery records |
