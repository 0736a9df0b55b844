# subhertzbioamp

subhertzbioamp is a one-channel biopotential front end for ECG and EEG electrodes, built as a hard macro on SKY130. It gives 40 dB of capacitively coupled gain on a differential electrode pair with a recycling folded-cascode OTA, and a flipped voltage follower drives the 2 pF sampling capacitor of the ADC. A 4-bit code trims the bias of the OTA tail.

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
```

## Pins

| pin | type | direction | range | function |
|---|---|---|---|---|
| vdd | power | in | see Operating conditions | Supply. |
| vss | ground | in | 0 V | Ground. |
| elp, eln | analog | in | see Electrode offset | Electrode pair, coupled to the OTA inputs through Cin. |
| vref | analog | in | see Operating conditions | Reference for the OTA inputs and output, with no DC load. While en is low it recharges the coupling network through the reset switches. |
| ibias | analog | out | see Operating conditions | Bias reference, drawn out of the pin to vss by the system. With en low the macro ties ibias to vdd, so the system must turn its sink off (see Standby and ibias). |
| en | digital | in | vss or vdd | High enables. Low turns every bias branch off and resets inp, inn and ota_out to vref. The reset is held for about 130 us after en rises (see Power-up and restore on en). |
| trim3 to trim0 | digital | in | vss or vdd | Tail trim code. Code 7 gives 1.0 uA of tail. |
| out | analog | out | see Output | Follower output to the ADC sampling switch. |

## Operating conditions

| condition | value |
|---|---|
| supply vdd | 1.62 V to 1.98 V |
| temperature | 0 C to 70 C |
| vref | 0.8 V |
| ibias | 100 nA sunk by the system while en is high, off while en is low |
| load on out | ADC sampling 2 kS/s onto 2 pF |

The benches run at these corners.

| corner | process | vdd | temperature | passives |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical R and C |
| ss | ss | 1.62 V | 0 C | high R and C |
| ff | ff | 1.98 V | 70 C | low R and C |

## Electrical characteristics

Every figure in this datasheet was printed by the sign-off run in build/signoff/bioamp (the macro) and build/signoff/ota (the drawn ota alone), on a checkout of commit 5e7ae7c. signoff's verdict was OPEN for the macro and PASS for the ota. Rows with mismatch give the worst fixed-seed sample at each corner: the lowest for a lower limit, the highest for an upper limit and the nearest a limit for a two-sided row. A blank cell is a corner the row does not cover. The status is signoff's, and a row in the pending list is open.

| row | description | limit | unit | tt | ss | ff | status | source |
|---|---|---|---|---|---|---|---|---|
| function_tt | 40 Hz tone gain from the electrodes to the sampled follower output, transient | 39.5 to 40.5 | dB | 39.89 |  |  | met | transistors: extracted ota, schematic bias, coupling and fvf |
| function | 40 Hz tone gain from the electrodes to the sampled follower output, transient | 39.5 to 40.5 | dB | 39.89 | 39.89 | 39.89 | met | transistors: extracted ota, schematic bias, coupling and fvf |
| gain | Gain at 100 Hz from the electrode pair to the follower output, no gain trim, AC | 39.5 to 40.5 | dB | 39.87 | 39.88 | 39.88 | met | transistors: extracted ota, schematic bias, coupling and fvf |
| noise | Input-referred noise integrated from 1 Hz to 500 Hz, .noise | at most 6 | uVrms | 2.999 | 2.953 | 3.112 | met | transistors: extracted ota, schematic bias, coupling and fvf |
| f_low | High-pass -3 dB corner, AC | at most 3 | Hz | 0.01062 | 0.001912 | 0.8842 | met | transistors: extracted ota, schematic bias, coupling and fvf |
| f_high | Upper -3 dB corner, AC | at least 2000 | Hz | 3468 | 3217 | 3528 | met | transistors: extracted ota, schematic bias, coupling and fvf |
| thd | THD at the follower output for a 2 mVpp 40 Hz differential input over four tone periods | at most 1 | % | 0.004720 | 0.008190 | 0.02896 | met | transistors: extracted ota, schematic bias, coupling and fvf |
| idd | Supply current with the trim at mid code, transistors | at most 5 | uA | 2.379 |  |  | met | transistors: extracted ota, schematic bias, coupling and fvf |
| trim | Supply current error from 2.5 uA after the production trim, 27 C and 1.8 V (worst of 20 samples) | at most 6 | % | 1.361 | 1.332 | 1.414 | met | transistors: extracted ota, schematic bias, coupling and fvf |
| trim_spread | Spread of the supply current error at mid code before trim, 27 C and 1.8 V (sigma of 20 samples) | reported (stretch) | % | 2.215 | 2.204 | 2.221 | reported (stretch) | transistors: extracted ota, schematic bias, coupling and fvf |
| trim_hold | Supply current error with the code trimmed at 27 C and 1.8 V (worst of 20 samples) | at most 6 | % | 1.361 | 2.224 | 1.503 | met | transistors: extracted ota, schematic bias, coupling and fvf |
| pm_ota | Phase margin of the OTA's capacitive feedback loop | at least 60 | deg | 87.78 | 88.05 | 87.60 | met | transistors: extracted ota, schematic bias, coupling and fvf |
| pm_fvf | Phase margin of the follower's local loop with the 2 pF sampling capacitor connected | at least 60 | deg | 75.27 | 75.82 | 74.84 | met | transistors: extracted ota, schematic bias, coupling and fvf |
| startup | Bias start-up | at most 100 | us | 35.89 | 43.24 | 27.71 | met | transistors: extracted ota, schematic bias, coupling and fvf |
| model_noise | Model integrated noise from 1 Hz to 500 Hz against the transistors | at most 20 | % | 1.407 | 1.347 | 12.14 | met | model |
| cmrr | CMRR at 50 Hz in the worst mismatch sample (worst of 20 samples) | at least 60 (stretch) | dB | 80.00 | 83.13 | 64.65 | met (stretch) | transistors: extracted ota, schematic bias, coupling and fvf |
| noise_stretch | Input-referred noise from 1 Hz to 500 Hz, stretch | at most 4 (stretch) | uVrms | 2.999 | 2.953 | 3.112 | met (stretch) | transistors: extracted ota, schematic bias, coupling and fvf |
| recovery | Time until ota_out is back within 0.15 V of vref after a 50 mV step on either electrode | at most 1000 | ms | 1200 | 1200 | 184.7 | open | transistors: extracted ota, schematic bias, coupling and fvf |
| ota_dc_gain | OTA open-loop DC gain, lowest over the output swing of vref plus or minus 0.12 V | at least 85 | dB | 92.94 | 92.28 | 91.48 | met | transistors: extracted ota, schematic bias, coupling and fvf |
| out_centre | Distance of ota_out's mean from vref over the tone window | at most 20 | mV | 0.4111 | 0.6556 | 0.5378 | met | transistors: extracted ota, schematic bias, coupling and fvf |
| standby | Supply current with en low and the ibias sink off | at most 10 | nA | 1.806 | 1.622 | 2.111 | met | transistors: extracted ota, schematic bias, coupling and fvf |
| pm_reset | Phase margin of the ota in unity gain during the reset | at least 45 | deg | 51.47 | 50.42 | 50.37 | met | transistors: extracted ota, schematic bias, coupling and fvf |
| wake | From en rising until ota_out stays within 0.12 V of vref (worst of 20 samples) | at most 1000 | us | 0 | 0 | 0 | met | transistors: extracted ota, schematic bias, coupling and fvf |
| restore | From en rising after a 100 us low pulse until ota_out stays within 0.12 V of vref (worst of 20 samples) | at most 1000 | us | 0 | 0 | 0 | met | transistors: extracted ota, schematic bias, coupling and fvf |
| gain_mismatch | Gain at 100 Hz from the electrode pair to the follower output, AC (worst of 20 samples) | 39.5 to 40.5 | dB | 39.86 | 39.87 | 39.86 | met | transistors: extracted ota, schematic bias, coupling and fvf |
| ota_offset | Distance of ota_out from vref at the operating point with en high and code 7 (worst of 20 samples) | at most 20 | mV | 4.228 | 4.118 | 4.404 | met | transistors: extracted ota, schematic bias, coupling and fvf |
| model_gain | Model gain at 100 Hz from the block parameters at the corner | reported (stretch) | dB | 39.94 | 39.92 | 39.94 | reported (stretch) | model |
| model_f_low | Model high-pass corner | reported (stretch) | Hz | 0.009971 | 0.002165 | 0.8895 | reported (stretch) | model |
| model_f_high | Model upper corner | reported (stretch) | Hz | 3400 | 3170 | 3460 | reported (stretch) | model |
| model_noise_uvrms | Model input-referred noise from 1 Hz to 500 Hz, the terms ngspice simulates | reported (stretch) | uVrms | 2.957 | 2.913 | 3.490 | reported (stretch) | model |
| model_junction_noise | Model estimate of the switch junctions' noise from 1 Hz to 500 Hz | reported (stretch) | uVrms | 0.2188 | 0.08040 | 2.386 | reported (stretch) | model |
| model_aliased_noise | Model estimate of the noise that 2 kS/s sampling folds into 1 Hz to 500 Hz | reported (stretch) | uVrms | 4.003 | 3.676 | 4.330 | reported (stretch) | model |
| model_supply | Model supply current at code 7 | reported (stretch) | uA | 2.378 | 2.354 | 2.387 | reported (stretch) | model |

Open rows:

- recovery: The project's own row is missed at tt and ss: after a 50 mV electrode step ota_out is still outside 0.15 V of vref at the end of the 1.2 s window, so the bench prints the window (1200 ms).

The drawn ota is also judged alone, in its own run.

| row | description | limit | figure | status | source |
|---|---|---|---|---|---|
| ota_dc_gain | Drawn OTA's open-loop DC gain | at least 85 | 92.94 / 92.28 / 91.48 dB at tt / ss / ff | met | extracted ota |
| area | Area of the drawn cell |  | 11569 um2 |  | extracted ota |
| wiring | Wiring capacitance found by extraction |  | 1635 fF |  | extracted ota |
| drc | DRC |  | no violation | pass | extracted ota |
| lvs | LVS against the schematic |  | 64 devices and 8 ports match | pass | extracted ota |

The DRC run notes that density rules run only on cells with density = true and antenna rules are not run.

## Output

The feedback network holds ota_out at vref (0.8 V), and out sits one follower level shift below it. The OTA's open-loop gain is judged over vref plus or minus 0.12 V (row ota_dc_gain, at least 85 dB), so out spans the level-shifted window below. The pm_fvf bench prints the shift at the operating point.

| corner | level shift | out |
|---|---|---|
| tt | -0.399 V | 0.281 V to 0.521 V |
| ss | -0.438 V | 0.242 V to 0.482 V |
| ff | -0.349 V | 0.331 V to 0.571 V |

## Electrode offset

The electrodes are coupled through Cin, so their DC offset is blocked and does not reach the OTA. Every bench drives elp and eln through the electrode model of the specification, a 50 mV half-cell offset (of opposite sign on the two electrodes) behind 51 kOhm in parallel with 47 nF.

The restore bench steps elp by 300 mV in either polarity, which rails ota_out, and then drives en low for 100 us. The restore row's worst figure over the corners and samples is 0 us from en rising until ota_out stays within 0.12 V of vref, because ota_out never leaves the window after en rises. No bench applies a larger offset or step, and no range beyond these is claimed.

## Standby and ibias

With en low every bias branch is off. The standby row gives 1.622 nA to 2.111 nA from vdd over the corners, with the bench's ibias sink off and its 1 Gohm at ibias included (at most 10 nA).

While en is low the macro ties ibias to vdd, so the system must turn its 100 nA sink off whenever en is low. With the sink left on, the standby bench reads 101.6 nA to 102.0 nA from vdd.

## Power-up and restore on en

Hold en low for 1 ms after vdd and vref are valid. When en rises the bias starts within 43.24 us (row startup, worst corner), and rst keeps the OTA in unity gain with inp and inn at vref while it stores its own offset. Over the samples of the wake and restore benches, rst is released 121 us to 133 us at tt, 128 us to 141 us at ss and 89.4 us to 97.5 us at ff after en rises.

The wake row reads 0 us and the restore row 0 us at worst (at most 1000 us each), so ota_out never leaves the 0.12 V window after en rises. After an electrode step, a low pulse of 100 us or more on en restores the channel.

## Recovery

After a 50 mV step on an electrode the channel returns through the pseudo-resistors alone. The recovery row (at most 1000 ms) reads 1200 ms at tt, 1200 ms at ss and 184.7 ms at ff. At tt and ss ota_out was still outside the window at the bench's 1.2 s bound, so the bench printed the bound. The row is unmet, and out of reach with this pseudo-resistor. The three recorded attempts with other pseudo-resistors reached no better than 17.3 s at ss (Recovery attempt 3: four pairs on the non-inverting side, design note Recovery after an electrode step). The restore pulse on en is the remedy after a step.

## Noise

The noise row (2.953 uVrms to 3.112 uVrms over the corners) is the continuous .noise figure. It leaves out the shot noise of the junctions on inp and inn (the pseudo-resistor elements and the reset switches), because ngspice does not simulate it. The model estimates that share. The model's rows above give two estimates beside the transistors' figure: model estimate of the switch junctions' noise from 1 Hz to 500 Hz (0.08040 uVrms to 2.386 uVrms) and model estimate of the noise that 2 kS/s sampling folds into 1 Hz to 500 Hz (3.676 uVrms to 4.330 uVrms). The second applies to the sampled output, which the continuous .noise does not show.

## Typical curves

![Gain and phase from the electrode pair to out against frequency at tt, from the model with the parameters of the model bench (make plots)](plots/gain.png)

*Figure 1. Gain and phase from the electrode pair to out against frequency at tt, from the model with the parameters of the model bench (make plots).*

![Input-referred noise density at tt: the transistors' (extracted ota, schematic bias, coupling and follower) and the model's fit (make plots)](plots/noise.png)

*Figure 2. Input-referred noise density at tt: the transistors' (extracted ota, schematic bias, coupling and follower) and the model's fit (make plots).*

![Supply current against the trim code at tt: the transistors at codes 0, 7 and 15 and the model's line (make plots)](plots/supply.png)

*Figure 3. Supply current against the trim code at tt: the transistors at codes 0, 7 and 15 and the model's line (make plots).*

![The model's 10 s record of the input-referred noise at tt, with the model's density over it (make record)](plots/record_noise.png)

*Figure 4. The model's 10 s record of the input-referred noise at tt, with the model's density over it (make record).*

![The model's 10 s record of a 2 mVpp 40 Hz tone at out at tt (make record)](plots/record_tone.png)

*Figure 5. The model's 10 s record of a 2 mVpp 40 Hz tone at out at tt (make record).*

![The drawn ota, plotted from its GDS](layout.png)

*Figure 6. The drawn ota, plotted from its GDS.*
