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
 ota_out, fast ─── detector ─── ovl    (window and dwell; restore clears the timer and raises rst)
```

## Pins

| pin | type | direction | range | function |
|---|---|---|---|---|
| vdd | power | in | see Operating conditions | Supply. |
| vss | ground | in | 0 V | Ground. |
| elp, eln | analog | in | see Electrode offset | Electrode pair, coupled to the OTA inputs through Cin. |
| vref | analog | in | see Operating conditions | Reference for the OTA inputs and output, with no DC load. While en is low it recharges the coupling network through the reset switches. |
| ibias | analog | out | see Operating conditions | Bias reference, drawn out of the pin to vss by the system. With en low the macro ties ibias to vdd, so the system must turn its sink off (see Standby and ibias). |
| en | digital | in | vss or vdd | High enables. Low turns every bias branch off and resets inp, inn and ota_out to vref. The reset is held for about 160 us after en rises (see Power-up and restore on en). |
| fast | digital | in | vss or vdd | High enables fast restore after an overload. Low leaves the recovery to the pseudo-resistors (see Fast restore). |
| trim3 to trim0 | digital | in | vss or vdd | Tail trim code. Code 7 gives 1.0 uA of tail. |
| out | analog | out | see Output | Follower output to the ADC sampling switch. |
| ovl | digital | out | vss or vdd | High from the moment ota_out leaves the overload window until it is back near vref, and while rst is high, so the system can mark every sample that an overload or a restore spoils (see Fast restore). |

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

Every figure in this datasheet was printed by the sign-off run in build/signoff/bioamp (the macro) and build/signoff/ota (the drawn ota alone), on a checkout of commit 3128d2f, with uncommitted changes in the work tree. signoff's verdict was PASS for the macro and PASS for the ota. Rows with mismatch give the worst fixed-seed sample at each corner: the lowest for a lower limit, the highest for an upper limit and the nearest a limit for a two-sided row. A row swept over several points gives its worst point in the same way, or each point's figure in the order of its description where it has no limit. A blank cell is a corner the row does not cover. The status is signoff's, and a row in the pending list is open.

| row | description | limit | unit | tt | ss | ff | status | source |
|---|---|---|---|---|---|---|---|---|
| function_tt | 40 Hz tone gain from the electrodes to the sampled follower output, transient | 39.5 to 40.5 | dB | 39.88 |  |  | met | transistors: extracted ota, schematic bias, coupling, fvf and detector |
| function | 40 Hz tone gain from the electrodes to the sampled follower output, transient | 39.5 to 40.5 | dB | 39.88 | 39.88 | 39.89 | met | transistors: extracted ota, schematic bias, coupling, fvf and detector |
| gain | Gain at 100 Hz from the electrode pair to the follower output, no gain trim, AC | 39.5 to 40.5 | dB | 39.87 | 39.88 | 39.88 | met | transistors: extracted ota, schematic bias, coupling, fvf and detector |
| noise | Input-referred noise integrated from 1 Hz to 500 Hz, .noise | at most 6 | uVrms | 3.026 | 2.978 | 3.143 | met | transistors: extracted ota, schematic bias, coupling, fvf and detector |
| f_low | High-pass -3 dB corner, AC | at most 3 | Hz | 0.01074 | 0.001929 | 0.8842 | met | transistors: extracted ota, schematic bias, coupling, fvf and detector |
| f_high | Upper -3 dB corner, AC | at least 2000 | Hz | 3459 | 3210 | 3517 | met | transistors: extracted ota, schematic bias, coupling, fvf and detector |
| thd | THD at the follower output for a 2 mVpp 40 Hz differential input over four tone periods | at most 1 | % | 0.005570 | 0.004520 | 0.02667 | met | transistors: extracted ota, schematic bias, coupling, fvf and detector |
| idd | Supply current with the trim at mid code, transistors | at most 5 | uA | 2.422 |  |  | met | transistors: extracted ota, schematic bias, coupling, fvf and detector |
| trim | Supply current error from 2.5 uA after the production trim, 27 C and 1.8 V (worst of 20 samples) | at most 6 | % | 1.328 | 1.449 | 1.275 | met | transistors: extracted ota, schematic bias, coupling, fvf and detector |
| trim_spread | Spread of the supply current error at mid code before trim, 27 C and 1.8 V (sigma of 20 samples) | reported (stretch) | % | 2.494 | 2.486 | 2.498 | reported (stretch) | transistors: extracted ota, schematic bias, coupling, fvf and detector |
| trim_hold | Supply current error with the code trimmed at 27 C and 1.8 V (worst of 20 samples) | at most 6 | % | 1.328 | 2.447 | 1.112 | met | transistors: extracted ota, schematic bias, coupling, fvf and detector |
| pm_ota | Phase margin of the OTA's capacitive feedback loop | at least 60 | deg | 87.78 | 88.05 | 87.61 | met | transistors: extracted ota, schematic bias, coupling, fvf and detector |
| pm_fvf | Phase margin of the follower's local loop with the 2 pF sampling capacitor connected | at least 60 | deg | 80.73 | 81.61 | 79.83 | met | transistors: extracted ota, schematic bias, coupling, fvf and detector |
| startup | Bias start-up | at most 100 | us | 23.07 | 27.99 | 22.15 | met | transistors: extracted ota, schematic bias, coupling, fvf and detector |
| model_noise | Model integrated noise from 1 Hz to 500 Hz against the transistors | at most 20 | % | 2.294 | 2.187 | 11.01 | met | model |
| cmrr | CMRR at 50 Hz in the worst mismatch sample (worst of 20 samples) | at least 60 (stretch) | dB | 80.45 | 83.06 | 66.53 | met (stretch) | transistors: extracted ota, schematic bias, coupling, fvf and detector |
| noise_stretch | Input-referred noise from 1 Hz to 500 Hz, stretch | at most 4 (stretch) | uVrms | 3.026 | 2.978 | 3.143 | met (stretch) | transistors: extracted ota, schematic bias, coupling, fvf and detector |
| recovery | Time until ota_out is back within 0.15 V of vref after a 50 mV step on either electrode | at most 1000 | ms | 201.0 | 201.8 | 128.8 | met | transistors: extracted ota, schematic bias, coupling, fvf and detector |
| recovery_300 | Time until ota_out is back within 0.15 V of vref after a 300 mV step on either electrode (worst of 20 samples) | at most 300 | ms | 213.5 | 214.0 | 140.8 | met | transistors: extracted ota, schematic bias, coupling, fvf and detector |
| dwell | Shortest dwell of fast restore, from a 50 mV electrode step until rst rises | at least 120 | ms | 200.9 | 201.6 | 128.6 | met | transistors: extracted ota, schematic bias, coupling, fvf and detector |
| ota_dc_gain | OTA open-loop DC gain, lowest over the output swing of vref plus or minus 0.12 V | at least 85 | dB | 92.94 | 92.28 | 91.48 | met | transistors: extracted ota, schematic bias, coupling, fvf and detector |
| out_centre | Distance of ota_out's mean from vref over the tone window | at most 20 | mV | 0.4348 | 0.7936 | 0.5422 | met | transistors: extracted ota, schematic bias, coupling, fvf and detector |
| standby | Supply current with en low and the ibias sink off | at most 10 | nA | 1.816 | 1.620 | 3.275 | met | transistors: extracted ota, schematic bias, coupling, fvf and detector |
| pm_reset | Phase margin of the ota in unity gain during the reset | at least 45 | deg | 51.39 | 50.34 | 50.30 | met | transistors: extracted ota, schematic bias, coupling, fvf and detector |
| wake | From en rising until ota_out stays within 0.12 V of vref (worst of 20 samples) | at most 1000 | us | 12.21 | 26.02 | 2.586 | met | transistors: extracted ota, schematic bias, coupling, fvf and detector |
| restore | From en rising after a 100 us low pulse until ota_out stays within 0.12 V of vref (worst of 20 samples) | at most 1000 | us | 0 | 0 | 0 | met | transistors: extracted ota, schematic bias, coupling, fvf and detector |
| gain_mismatch | Gain at 100 Hz from the electrode pair to the follower output, AC (worst of 20 samples) | 39.5 to 40.5 | dB | 39.86 | 39.87 | 39.87 | met | transistors: extracted ota, schematic bias, coupling, fvf and detector |
| ota_offset | Distance of ota_out from vref at the operating point with en high and code 7 (worst of 20 samples) | at most 20 | mV | 4.432 | 3.343 | 3.337 | met | transistors: extracted ota, schematic bias, coupling, fvf and detector |
| model_gain | Model gain at 100 Hz from the block parameters at the corner | reported (stretch) | dB | 39.93 | 39.92 | 39.94 | reported (stretch) | model |
| model_f_low | Model high-pass corner | reported (stretch) | Hz | 0.009949 | 0.002129 | 0.8895 | reported (stretch) | model |
| model_f_high | Model upper corner | reported (stretch) | Hz | 3390 | 3162 | 3449 | reported (stretch) | model |
| model_noise_uvrms | Model input-referred noise from 1 Hz to 500 Hz, the terms ngspice simulates | reported (stretch) | uVrms | 2.957 | 2.913 | 3.490 | reported (stretch) | model |
| model_junction_noise | Model estimate of the switch junctions' noise from 1 Hz to 500 Hz | reported (stretch) | uVrms | 0.2188 | 0.08015 | 2.386 | reported (stretch) | model |
| model_aliased_noise | Model estimate of the noise that 2 kS/s sampling folds into 1 Hz to 500 Hz | reported (stretch) | uVrms | 3.995 | 3.670 | 4.321 | reported (stretch) | model |
| model_supply | Model supply current at code 7 | reported (stretch) | uA | 2.422 | 2.398 | 2.433 | reported (stretch) | model |
| window | Least distance of a window edge, as ovl switches (worst of 20 samples) | at least 0 | mV | 26.79 | 19.59 | 4.284 | met | transistors: extracted ota, schematic bias, coupling, fvf and detector |
| no_false_restore | Restores during a beat train (r at 3 mV, then an inverted 5 mV beat) (worst of 20 samples) | at most 0 | restores | 0 | 0 | 0 | met | transistors: extracted ota, schematic bias, coupling, fvf and detector |
| ovl_mark | Samples at any phase of the 2 kS/s clock taken while ota_out is outside the window or rst is high with ovl low | at most 0 | samples | 0 | 0 | 0 | met | transistors: extracted ota, schematic bias, coupling, fvf and detector |
| ovl_response | Time from a 300 mV electrode step until ovl rises | at most 20 | us | 8.783 | 10.76 | 6.935 | met | transistors: extracted ota, schematic bias, coupling, fvf and detector |
| range | THD at the follower output for a 6 mVpp 40 Hz differential input over four tone periods | at most 1 | % | 0.08468 | 0.2675 | 0.5443 | met | transistors: extracted ota, schematic bias, coupling, fvf and detector |
| range_sweep | THD of larger tones, reported (amplitude 7 / 8) | reported (stretch) | % | 0.3120 / 0.9358 | 0.8843 / 1.932 | 1.087 / 2.150 | reported (stretch) | transistors: extracted ota, schematic bias, coupling, fvf and detector |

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
| tt | -0.343 V | 0.337 V to 0.577 V |
| ss | -0.385 V | 0.295 V to 0.535 V |
| ff | -0.288 V | 0.392 V to 0.632 V |

## Input range

The range row gives the THD at out for a 6 mVpp 40 Hz differential tone, which swings ota_out 0.3 V either side of vref (at most 1 %). The stretch row range_sweep repeats it at 7 and 8 mVpp. The last column gives the largest amplitude at which THD stays at most 1 %, interpolated linearly in log THD between the two measured amplitudes on either side of 1 %.

| corner | THD at 6 mVpp (%) | THD at 7 mVpp (%) | THD at 8 mVpp (%) | largest amplitude |
|---|---|---|---|---|
| tt | 0.0847 | 0.312 | 0.936 | 8 mVpp or more |
| ss | 0.268 | 0.884 | 1.93 | 7.16 mVpp |
| ff | 0.544 | 1.09 | 2.15 | 6.88 mVpp |

## Electrode offset

The electrodes are coupled through Cin, so their DC offset is blocked and does not reach the OTA. Every bench drives elp and eln through the electrode model of the specification, a 50 mV half-cell offset (of opposite sign on the two electrodes) behind 51 kOhm in parallel with 47 nF.

The restore bench steps elp by 300 mV in either polarity, which rails ota_out, and then drives en low for 100 us. The restore row's worst figure over the corners and samples is 0 us from en rising until ota_out stays within 0.12 V of vref, because ota_out never leaves the window after en rises. No bench applies a larger offset or a larger single step, and no range beyond these is claimed.

## Standby and ibias

With en low every bias branch is off. The standby row gives 1.620 nA to 3.275 nA from vdd over the corners, with the bench's ibias sink off and its 1 Gohm at ibias included (at most 10 nA).

While en is low the macro ties ibias to vdd, so the system must turn its 100 nA sink off whenever en is low. With the sink left on, the standby bench reads 101.6 nA to 102.0 nA from vdd.

## Power-up and restore on en

Hold en low for 1 ms after vdd and vref are valid. When en rises the bias starts within 27.99 us (row startup, worst corner), and rst keeps the OTA in unity gain with inp and inn at vref while it stores its own offset. Over the samples of the wake and restore benches, rst is released 157 us to 172 us at tt, 161 us to 176 us at ss and 123 us to 133 us at ff after en rises.

The en pin can also be tied to vdd. A power-on reset then raises rst with the supply, and the timer releases it as it does after en rises. In the wake bench's third case, with en tied to vdd through a 10 us supply ramp, rst is released 117 us to 129 us at tt, 123 us to 135 us at ss and 84.5 us to 92.9 us at ff after the end of the ramp.

The wake row reads 26.02 us over its three cases and the restore row 0 us at worst (at most 1000 us each). After an electrode step, a low pulse of 100 us or more on en restores the channel, as fast restore does by itself (see Fast restore).

Every reset, whether from en, the power-on reset or fast restore, stores the electrodes' differential input at the instant rst falls. With a signal present, the baseline of ota_out (and so of out) therefore moves by minus 100 times that input, and the shift drains only through the pseudo-resistors. The restore bench's third case, reported only, drives en low for 20 us under the 2 mVpp 40 Hz tone and compares the mean shift of ota_out over the next tone period with that prediction. The table spans the 20 samples at each corner, and the difference is the measured shift minus the expected one in the sample where the two differ most.

| corner | shift (mV) | expected (mV) | largest difference (mV) |
|---|---|---|---|
| tt | -85.6 to -83.5 | -85.4 to -85.2 | 1.79 |
| ss | -85.8 to -83.6 | -85.3 to -85.2 | 1.64 |
| ff | -79.4 to -75.6 | -85.8 to -85.7 | 10.1 |

## Fast restore

With fast high, a detector on ota_out restores the channel after an overload without the system's help. Two window comparators trip when ota_out leaves the window, whose edges are replicas of the follower's own limits, so that they track its clip over the corners. A comparator that has tripped holds until ota_out is back near vref. A dwell timer restarts whenever the comparators let go, and when it ends the detector raises rst and restarts the reset timer, so the OTA stores its offset again as after en rises. The ovl output is high while a comparator holds and while rst is high. With fast low the detector still drives ovl but starts no restore.

The window bench ramps ota_out through both edges and back with fast low. It reads the edge where ovl rises, the release where ovl falls and the clip where the follower's gain falls to 0.5, in mV from vref over the 20 samples at each corner. The dwell runs from an electrode step until rst rises, over the cases and samples of the recovery bench.

| corner | low edge (mV) | low release (mV) | low clip (mV) | high edge (mV) | high release (mV) | high clip (mV) | dwell (ms) |
|---|---|---|---|---|---|---|---|
| tt | -409 to -387 | -75.0 to -46.8 | -439 to -435 | 500 to 565 | 55.2 to 126 | 594 to 617 | 186.7 to 213.4 |
| ss | -358 to -336 | -67.8 to -39.6 | -405 to -403 | 627 to 687 | 51.9 to 121 | 706 to 730 | 187.7 to 214.0 |
| ff | -486 to -457 | -87.0 to -58.2 | -492 to -486 | 330 to 396 | 54.7 to 123 | 459 to 481 | 100.4 to 140.8 |

The window row, the least distance of an edge or a release inside its band, reads 26.79 mV at tt, 19.59 mV at ss and 4.284 mV at ff (at least 0 mV). The detector draws 42.1 nA to 50.4 nA from vdd with ota_out at vref.

After a 50 mV step on either electrode, in either polarity, ota_out is back within 0.15 V of vref 201.0 ms at tt, 201.8 ms at ss and 128.8 ms at ff after the step (row recovery, at most 1000 ms). After a 300 mV step it takes 213.5 ms at tt, 214.0 ms at ss and 140.8 ms at ff at worst over 20 samples (row recovery_300, at most 300 ms). The shortest dwell after a 50 mV step is 200.9 ms at tt, 201.6 ms at ss and 128.6 ms at ff (row dwell, at least 120 ms, which is longer than the widest QRS complex).

The no_false_restore row, the restores during a beat train and two tones, reads 0 at tt, 0 at ss and 0 at ff at worst over 20 samples (at most 0). The ovl_response row, from a 300 mV step until ovl rises, reads 8.783 us at tt, 10.76 us at ss and 6.935 us at ff (at most 20 us). The ovl_mark row, the samples spoiled by an overload or a restore that ovl left unmarked, reads 0 at tt, 0 at ss and 0 at ff (at most 0).

With fast low the pseudo-resistors alone return the channel, in seconds at tt and minutes at ss (design note Recovery after an electrode step).

## Noise

The noise row (2.978 uVrms to 3.143 uVrms over the corners) is the continuous .noise figure. It leaves out the shot noise of the junctions on inp and inn (the pseudo-resistor elements and the reset switches), because ngspice does not simulate it. The model estimates that share. The model's rows above give two estimates beside the transistors' figure: model estimate of the switch junctions' noise from 1 Hz to 500 Hz (0.08015 uVrms to 2.386 uVrms) and model estimate of the noise that 2 kS/s sampling folds into 1 Hz to 500 Hz (3.670 uVrms to 4.321 uVrms). The second applies to the sampled output, which the continuous .noise does not show.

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
