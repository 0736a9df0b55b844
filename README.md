# subhertzbioamp

subhertzbioamp is a one-channel biopotential front end for the ECG and EEG inputs of a low-power
microcontroller, built as a hard macro on SKY130. It gives 40 dB of capacitively coupled gain on a
differential electrode pair from less than 2.5 uA at 1.8 V, with a high-pass corner below 3 Hz and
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

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| elp, eln | analog in | electrode pair |
| vref | analog in | 0.8 V reference for the OTA inputs and output, no DC load |
| ibias | analog | 100 nA drawn out of this pin to vss by the system |
| en | digital in | high enables, low turns every bias branch off |
| trim3 to trim0 | digital in | tail trim code, code 7 gives 1.0 uA of tail |
| out | analog out | follower output to the ADC sampling switch |

## Results

RESULTS_TABLE

## Use

The main job runs the whole macro as transistors through a 2 mVpp, 40 Hz tone and prints its
gain and THD at one corner.

    make sim CORNER=tt

The production trim runs on the transistors at 27 C and 1.8 V and prints the code and the
residual error for two mismatch samples of the given seed.

    make trim CORNER=ss SEED=7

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
| xschem | leaf cells (bias, ota, coupling, fvf) with their symbols; bias and ota are typed out by draw.py from sizes.json |
| spice | the macro bioamp, hand-written above the leaf cells, with estimated wire loads |
| benches | ngspice testbenches and the bench fixture (electrodes, pin drivers, ADC sampling) |
| bioamp | tone measurement, production trim and the trim bench, in Python |
| tests | pytest tests, with hand-written inputs in tests/cases |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design review table, design notes |
