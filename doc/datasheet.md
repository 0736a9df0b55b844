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
| en | digital | in | vss or vdd | High enables. Low turns every bias branch off and resets inp, inn and ota_out to vref. The reset is held for about 190 us after en rises. Hold en low until 1 ms after vdd and vref are valid, because with en tied to vdd the power-on reset centres the channel only for a fast supply ramp (see Power-up and restore on en). |
| fast | digital | in | vss or vdd | High enables fast restore after an overload. Low leaves the recovery to the pseudo-resistors (see Fast restore). |
| trim3 to trim0 | digital | in | vss or vdd | Tail trim code. Code 7 gives 1.0 uA of tail. |
| out | analog | out | see Output | Follower output to the ADC sampling switch. |
| ovl | digital | out | vss or vdd | High while ota_out is beyond a window edge or rst is high, and held until ota_out is back near vref (see Fast restore). At ss the OTA compresses before ota_out reaches the high edge, so an overload that leaves ota_out between the largest in-range output and that edge spoils samples with ovl low, and fast restore does not start. As ota_out comes back slowly through a release, ovl can toggle several times within tens of microseconds before it stays low, at tt, ss and ff alike. |

## Operating conditions

| condition | value |
|---|---|
| supply vdd | 1.62 V to 1.98 V |
| temperature | 0 C to 70 C |
| vref | 0.8 V |
| ibias | 100 nA sunk by the system while en is high, off while en is low |
| load on out | ADC sampling at 2 kS/s onto 2 pF, emptied between samples, with 250 us of acquisition (half the period) in every bench that clocks it. A 5 us acquisition fails the tone gain row at every corner and the THD row at ss and ff, and 10 us meets both (design note ADC acquisition time) |

The benches run at these corners.

| corner | process | vdd | temperature | passives |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical R and C |
| ss | ss | 1.62 V | 0 C | high R and C |
| ff | ff | 1.98 V | 70 C | low R and C |

## Electrical characteristics

Every figure in this datasheet was printed by the sign-off run in build/signoff/bioamp (the macro) and by the runs of the drawn cells alone in build/signoff, on a checkout of commit 2be50cc. signoff's verdict was PASS for the macro and PASS for each drawn cell. Rows with mismatch give the worst fixed-seed sample at each corner: the lowest for a lower limit, the highest for an upper limit and the nearest a limit for a two-sided row. A row swept over several points gives its worst point in the same way, or each point's figure in the order of its description where it has no limit. A blank cell is a corner the row does not cover. The status is signoff's, and a row in the pending list is open.

| row | description | limit | unit | tt | ss | ff | status | source |
|---|---|---|---|---|---|---|---|---|
| function_tt | 40 Hz tone gain from the electrodes to the sampled follower output, transient | 39.5 to 40.5 | dB | 39.91 |  |  | met | transistors: every cell extracted from its layout |
| function | 40 Hz tone gain from the electrodes to the sampled follower output, transient | 39.5 to 40.5 | dB | 39.91 | 39.91 | 39.95 | met | transistors: every cell extracted from its layout |
| gain | Gain at 100 Hz from the electrode pair to the follower output, no gain trim, AC | 39.5 to 40.5 | dB | 39.90 | 39.90 | 39.91 | met | transistors: every cell extracted from its layout |
| noise | Input-referred noise integrated from 1 Hz to 500 Hz, .noise | at most 6 | uVrms | 3.022 | 2.976 | 3.147 | met | transistors: every cell extracted from its layout |
| f_low | High-pass -3 dB corner, AC | at most 3 | Hz | 0.01011 | 0.001824 | 0.8699 | met | transistors: every cell extracted from its layout |
| f_high | Upper -3 dB corner, AC | at least 2000 | Hz | 3418 | 3174 | 3465 | met | transistors: every cell extracted from its layout |
| thd | THD at the follower output for a 2 mVpp 40 Hz differential input over four tone periods | at most 1 | % | 0.004220 | 0.003350 | 0.08269 | met | transistors: every cell extracted from its layout |
| idd | Supply current with the trim at mid code, transistors | at most 5 | uA | 2.423 |  |  | met | transistors: every cell extracted from its layout |
| trim | Supply current error from 2.5 uA after the production trim, 27 C and 1.8 V (worst of 20 samples) | at most 6 | % | 0.9674 | 1.095 | 0.9106 | met | transistors: every cell extracted from its layout |
| trim_spread | Spread of the supply current error at mid code before trim, 27 C and 1.8 V (sigma of 20 samples) | reported (stretch) | % | 2.450 | 2.436 | 2.459 | reported (stretch) | transistors: every cell extracted from its layout |
| trim_hold | Supply current error with the code trimmed at 27 C and 1.8 V (worst of 20 samples) | at most 6 | % | 0.9674 | 1.917 | 1.127 | met | transistors: every cell extracted from its layout |
| pm_ota | Phase margin of the OTA's capacitive feedback loop | at least 60 | deg | 87.81 | 88.07 | 87.65 | met | transistors: every cell extracted from its layout |
| pm_fvf | Phase margin of the follower's local loop with the 2 pF sampling capacitor connected | at least 60 | deg | 81.17 | 81.96 | 80.37 | met | transistors: every cell extracted from its layout |
| startup | Bias start-up | at most 100 | us | 22.60 | 47.22 | 12.23 | met | transistors: every cell extracted from its layout |
| model_noise | Model integrated noise from 1 Hz to 500 Hz against the transistors | at most 20 | % | 2.451 | 2.211 | 9.576 | met | model |
| cmrr | CMRR at 50 Hz in the worst mismatch sample (worst of 20 samples) | at least 60 (stretch) | dB | 79.12 | 81.41 | 66.21 | met (stretch) | transistors: every cell extracted from its layout |
| noise_stretch | Input-referred noise from 1 Hz to 500 Hz, stretch | at most 4 (stretch) | uVrms | 3.022 | 2.976 | 3.147 | met (stretch) | transistors: every cell extracted from its layout |
| recovery | Time until ota_out is back within 0.15 V of vref after a 50 mV step on either electrode | at most 1000 | ms | 213.6 | 213.0 | 137.9 | met | transistors: every cell extracted from its layout |
| recovery_300 | Time until ota_out is back within 0.15 V of vref after a 300 mV step on either electrode (worst of 20 samples) | at most 300 | ms | 232.2 | 231.5 | 160.5 | met | transistors: every cell extracted from its layout |
| dwell | Shortest dwell of fast restore, from a 50 mV electrode step until rst rises | at least 120 | ms | 213.6 | 213.0 | 137.8 | met | transistors: every cell extracted from its layout |
| ota_dc_gain | OTA open-loop DC gain, lowest over the output swing of vref plus or minus 0.12 V | at least 85 | dB | 92.92 | 92.22 | 91.49 | met | transistors: every cell extracted from its layout |
| out_centre | Distance of ota_out's mean from vref over the tone window | at most 20 | mV | 0.06640 | 0.06380 | 3.965 | met | transistors: every cell extracted from its layout |
| standby | Supply current with en low and the ibias sink off | at most 10 | nA | 1.805 | 1.631 | 2.751 | met | transistors: every cell extracted from its layout |
| pm_reset | Phase margin of the ota in unity gain during the reset | at least 45 | deg | 52.01 | 50.95 | 50.95 | met | transistors: every cell extracted from its layout |
| wake | From en rising until ota_out stays within 0.12 V of vref (worst of 20 samples) | at most 1000 | us | 11.86 | 30.08 | 1.916 | met | transistors: every cell extracted from its layout |
| restore | From en rising after a 100 us low pulse until ota_out stays within 0.12 V of vref (worst of 20 samples) | at most 1000 | us | 0 | 0 | 0 | met | transistors: every cell extracted from its layout |
| gain_mismatch | Gain at 100 Hz from the electrode pair to the follower output, AC (worst of 20 samples) | 39.5 to 40.5 | dB | 39.89 | 39.89 | 39.90 | met | transistors: every cell extracted from its layout |
| ota_offset | Distance of ota_out from vref at the operating point with en high and code 7 (worst of 20 samples) | at most 20 | mV | 5.485 | 4.040 | 4.235 | met | transistors: every cell extracted from its layout |
| model_gain | Model gain at 100 Hz from the block parameters at the corner | reported (stretch) | dB | 39.97 | 39.94 | 40.04 | reported (stretch) | model |
| model_f_low | Model high-pass corner | reported (stretch) | Hz | 0.005841 | 0.001250 | 0.8909 | reported (stretch) | model |
| model_f_high | Model upper corner | reported (stretch) | Hz | 3365 | 3144 | 3393 | reported (stretch) | model |
| model_noise_uvrms | Model input-referred noise from 1 Hz to 500 Hz, the terms ngspice simulates | reported (stretch) | uVrms | 2.947 | 2.910 | 3.448 | reported (stretch) | model |
| model_junction_noise | Model estimate of the switch junctions' noise from 1 Hz to 500 Hz | reported (stretch) | uVrms | 0.2467 | 0.09467 | 2.245 | reported (stretch) | model |
| model_aliased_noise | Model estimate of the noise that 2 kS/s sampling folds into 1 Hz to 500 Hz | reported (stretch) | uVrms | 3.163 | 2.841 | 3.511 | reported (stretch) | model |
| model_adc_noise | Model estimate of what the ADC sees: the in-band noise and the noise that 2 kS/s sampling folds in | reported (stretch) | uVrms | 4.323 | 4.067 | 4.921 | reported (stretch) | model |
| aliased_noise | The macro's .noise output density integrated over every band that 2 kS/s sampling folds into 1 Hz to 500 Hz | reported (stretch) | uVrms | 3.259 | 2.920 | 3.621 | reported (stretch) | model |
| adc_noise | In-band noise and aliased_noise added in power, from the macro's .noise | reported (stretch) | uVrms | 4.444 | 4.169 | 4.797 | reported (stretch) | model |
| model_supply | Model supply current at code 7 | reported (stretch) | uA | 2.422 | 2.398 | 2.432 | reported (stretch) | model |
| window | Least distance of a window edge, as ovl switches (worst of 20 samples) | at least 0 | mV | 22.09 | 20.42 | 19.21 | met | transistors: every cell extracted from its layout |
| no_false_restore | Restores during a beat train (r at 3 mV, then an inverted 5 mV beat) (worst of 20 samples) | at most 0 | restores | 0 | 0 | 0 | met | transistors: every cell extracted from its layout |
| ovl_mark | Samples at any phase of the 2 kS/s clock taken while ota_out is outside the window or rst is high with ovl low | at most 0 | samples | 0 | 0 | 0 | met | transistors: every cell extracted from its layout |
| ovl_response | Time from a positive 300 mV step on elp until ovl rises | at most 20 | us | 10.88 | 15.73 | 7.128 | met | transistors: every cell extracted from its layout |
| range | THD at the follower output for a 6 mVpp 40 Hz differential input over four tone periods | at most 1 | % | 0.09117 | 0.2998 | 0.5075 | met | transistors: every cell extracted from its layout |
| range_sweep | THD of larger tones, reported (amplitude 7 / 8) | reported (stretch) | % | 0.3405 / 0.9791 | 0.9478 / 2.024 | 1.077 / 2.224 | reported (stretch) | transistors: every cell extracted from its layout |

Each drawn cell is also judged alone, in a run of its own configuration in signoff (ota.toml, fvf.toml, coupling.toml, bias.toml and detector.toml).

| cell | row | description | limit | figure | status |
|---|---|---|---|---|---|
| ota | ota_dc_gain | Drawn OTA's open-loop DC gain | at least 85 | 92.94 / 92.28 / 91.48 dB at tt / ss / ff | met |
|  | area | Area of the drawn cell |  | 11569 um2 |  |
|  | wiring | Wiring capacitance found by extraction |  | 1635 fF |  |
|  | drc | DRC |  | no violation | pass |
|  | lvs | LVS against the schematic |  | 64 devices and 8 ports match | pass |
| fvf | pm_fvf | Phase margin of the drawn follower's local loop broken at the m2 gate | at least 60 | 81.03 / 81.85 / 80.21 deg at tt / ss / ff | met |
|  | area | Area of the drawn cell |  | 6764 um2 |  |
|  | wiring | Wiring capacitance found by extraction |  | 300.7 fF |  |
|  | drc | DRC |  | no violation | pass |
|  | lvs | LVS against the schematic |  | 19 devices and 6 ports match | pass |
| coupling | gain | Macro's gain at 100 Hz with the drawn coupling network | 39.5 to 40.5 | 39.90 / 39.90 / 39.91 dB at tt / ss / ff | met |
|  | area | Area of the drawn cell |  | 56401 um2 |  |
|  | wiring | Wiring capacitance found by extraction |  | 2947 fF |  |
|  | drc | DRC |  | no violation | pass |
|  | lvs | LVS against the schematic |  | 209 devices and 12 ports match | pass |
| bias | startup | Bias start-up with the drawn bias block | at most 100 | 21.88 / 27.14 / 11.61 us at tt / ss / ff | met |
|  | area | Area of the drawn cell |  | 6865 um2 |  |
|  | wiring | Wiring capacitance found by extraction |  | 849.1 fF |  |
|  | drc | DRC |  | no violation | pass |
|  | lvs | LVS against the schematic |  | 103 devices and 16 ports match | pass |
| detector | window | Drawn detector's least distance of a window edge inside the band from the largest in-range output to the follower's clip | at least 0 | 33.01 / 42.39 / 29.70 mV at tt / ss / ff | met |
|  | area | Area of the drawn cell |  | 14382 um2 |  |
|  | wiring | Wiring capacitance found by extraction |  | 1244 fF |  |
|  | drc | DRC |  | no violation | pass |
|  | lvs | LVS against the schematic |  | 94 devices and 12 ports match | pass |

The DRC runs note that density rules run only on cells with density = true and antenna rules are not run.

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
| tt | 0.0912 | 0.340 | 0.979 | 8 mVpp or more |
| ss | 0.300 | 0.948 | 2.02 | 7.07 mVpp |
| ff | 0.508 | 1.08 | 2.22 | 6.90 mVpp |

## Electrode offset

The electrodes are coupled through Cin, so their DC offset is blocked and does not reach the OTA. Every bench drives elp and eln through the electrode model of the specification, a 50 mV half-cell offset (of opposite sign on the two electrodes) behind 51 kOhm in parallel with 47 nF.

The restore bench steps elp by 300 mV in either polarity, which rails ota_out, and then drives en low for 100 us. The restore row's worst figure over the corners and samples is 0 us from en rising until ota_out stays within 0.12 V of vref, because ota_out never leaves the window after en rises. No bench applies a larger offset or a larger single step, and no range beyond these is claimed.

## Standby and ibias

With en low every bias branch is off. The standby row gives 1.631 nA to 2.751 nA from vdd over the corners, with the bench's ibias sink off and its 1 Gohm at ibias included (at most 10 nA).

While en is low the macro ties ibias to vdd, so the system must turn its 100 nA sink off whenever en is low. With the sink left on, the standby bench reads 101.6 nA to 102.0 nA from vdd.

## Power-up and restore on en

Hold en low for 1 ms after vdd and vref are valid. When en rises the bias starts within 47.22 us (row startup, worst corner), and rst keeps the OTA in unity gain with inp and inn at vref while it stores its own offset. Over the samples of the wake and restore benches, rst is released 181 us to 199 us at tt, 181 us to 200 us at ss and 147 us to 160 us at ff after en rises.

With en tied to vdd, a power-on reset couples the rise of en into rst in proportion to its slope, and the timer releases rst as it does after en rises. This centres the channel only for a supply ramp as fast as the wake bench's 10 us. In the wake bench's third case, with en tied to vdd through that ramp, rst is released 125 us to 140 us at tt, 130 us to 146 us at ss and 91.9 us to 102 us at ff after the end of the ramp. On ramps of 300 us and 1 ms rst rises too little for the reset switches to centre inp and inn, so the channel starts off centre and returns through the pseudo-resistors, in seconds at tt and minutes at ss (design note Wake with en tied to the supply).

The wake row reads 30.08 us over its three cases and the restore row 0 us at worst (at most 1000 us each). After an electrode step, a low pulse of 100 us or more on en restores the channel, as fast restore does by itself (see Fast restore).

Every reset, whether from en, the power-on reset or fast restore, stores the electrodes' differential input at the instant rst falls. With a signal present, the baseline of ota_out (and so of out) therefore moves by minus 100 times that input, and the shift drains only through the pseudo-resistors. The restore bench's third case, reported only, drives en low for 20 us under the 2 mVpp 40 Hz tone and compares the mean shift of ota_out over the next tone period with that prediction. The table spans the 20 samples at each corner, and the difference is the measured shift minus the expected one in the sample where the two differ most.

| corner | shift (mV) | expected (mV) | largest difference (mV) |
|---|---|---|---|
| tt | -85.6 to -83.0 | -85.1 to -84.9 | 1.96 |
| ss | -85.7 to -83.1 | -85.1 to -84.8 | 1.88 |
| ff | -81.3 to -78.0 | -85.5 to -85.4 | 7.47 |

## Fast restore

With fast high, a detector on ota_out restores the channel without the system's help once an overload takes ota_out out of the window. Two window comparators trip when ota_out leaves the window, whose edges are replicas of the follower's own limits, so that they track its clip over the corners. A comparator that has tripped holds until ota_out is back near vref. A dwell timer restarts whenever the comparators let go, and when it ends the detector raises rst and restarts the reset timer, so the OTA stores its offset again as after en rises. The ovl output is high while a comparator holds and while rst is high. With fast low the detector still drives ovl but starts no restore.

The window bench ramps ota_out through both edges and back with fast low. It reads the edge where ovl rises, the release where ovl falls and the clip where the follower's gain falls to 0.5, in mV from vref over the 20 samples at each corner. The dwell runs from an electrode step until rst rises, over the cases and samples of the recovery bench.

| corner | low edge (mV) | low release (mV) | low clip (mV) | high edge (mV) | high release (mV) | high clip (mV) | dwell (ms) |
|---|---|---|---|---|---|---|---|
| tt | -415 to -394 | -69.7 to -54.1 | -438 to -435 | 528 to 565 | 82.9 to 121 | 595 to 618 | 193.3 to 232.2 |
| ss | -372 to -352 | -68.5 to -52.6 | -406 to -403 | 653 to 688 | 82.2 to 119 | 707 to 730 | 192.7 to 231.5 |
| ff | -470 to -450 | -73.9 to -58.3 | -492 to -485 | 364 to 400 | 84.0 to 120 | 459 to 481 | 107.6 to 160.6 |

The window row, the least distance of an edge or a release inside its band, reads 22.09 mV at tt, 20.42 mV at ss and 19.21 mV at ff (at least 0 mV). The detector draws 42.8 nA to 49.0 nA from vdd with ota_out at vref.

After a 50 mV step on either electrode, in either polarity, ota_out is back within 0.15 V of vref 213.6 ms at tt, 213.0 ms at ss and 137.9 ms at ff after the step (row recovery, at most 1000 ms). After a 300 mV step it takes 232.2 ms at tt, 231.5 ms at ss and 160.5 ms at ff at worst over 20 samples (row recovery_300, at most 300 ms). The shortest dwell after a 50 mV step is 213.6 ms at tt, 213.0 ms at ss and 137.8 ms at ff (row dwell, at least 120 ms, which is longer than the widest QRS complex).

The no_false_restore row, the restores during a beat train and two tones, reads 0 at tt, 0 at ss and 0 at ff at worst over 20 samples (at most 0). The ovl_response row, from a positive 300 mV step on elp until ovl rises, reads 10.88 us at tt, 15.73 us at ss and 7.128 us at ff (at most 20 us). A negative or a smaller step can take longer. The ovl_mark row, the samples spoiled by an overload or a restore that ovl left unmarked, reads 0 at tt, 0 at ss and 0 at ff (at most 0).

With fast low the pseudo-resistors alone return the channel, in seconds at tt and minutes at ss (design note Recovery after an electrode step).

## Noise

The noise row (2.976 uVrms to 3.147 uVrms over the corners) is the continuous .noise figure. It leaves out the shot noise of the junctions on inp and inn (the pseudo-resistor elements and the reset switches), because ngspice does not simulate it. The model estimates that share. The model's rows above give two estimates beside the transistors' figure: model estimate of the switch junctions' noise from 1 Hz to 500 Hz (0.09467 uVrms to 2.245 uVrms) and model estimate of the noise that 2 kS/s sampling folds into 1 Hz to 500 Hz (2.841 uVrms to 3.511 uVrms). The second applies to the sampled output, which the continuous .noise does not show. The ADC sees the in-band noise and the folded noise added in power, which the model estimates at 4.067 uVrms to 4.921 uVrms over the corners (model_adc_noise), beside 4.169 uVrms to 4.797 uVrms from the macro's .noise integrated over the same folded bands (adc_noise).

## Typical curves

![Gain and phase from the electrode pair to out against frequency at tt, from the model with the parameters of the model bench (make plots)](plots/gain.png)

*Figure 1. Gain and phase from the electrode pair to out against frequency at tt, from the model with the parameters of the model bench (make plots).*

![Input-referred noise density at tt: the transistors' (every cell extracted from its layout) and the model's fit (make plots)](plots/noise.png)

*Figure 2. Input-referred noise density at tt: the transistors' (every cell extracted from its layout) and the model's fit (make plots).*

![Supply current against the trim code at tt: the transistors at codes 0, 7 and 15 and the model's line (make plots)](plots/supply.png)

*Figure 3. Supply current against the trim code at tt: the transistors at codes 0, 7 and 15 and the model's line (make plots).*

![The model's 10 s record of the input-referred noise at tt, with the model's density over it (make record)](plots/record_noise.png)

*Figure 4. The model's 10 s record of the input-referred noise at tt, with the model's density over it (make record).*

![The model's 10 s record of a 2 mVpp 40 Hz tone at out at tt (make record)](plots/record_tone.png)

*Figure 5. The model's 10 s record of a 2 mVpp 40 Hz tone at out at tt (make record).*

![The drawn cell ota, plotted from its GDS (11569 um2)](layout.png)

*Figure 6. The drawn cell ota, plotted from its GDS (11569 um2).*

![The drawn cell fvf, plotted from its GDS (6764 um2)](layout_fvf.png)

*Figure 7. The drawn cell fvf, plotted from its GDS (6764 um2).*

![The drawn cell coupling, plotted from its GDS (56401 um2)](layout_coupling.png)

*Figure 8. The drawn cell coupling, plotted from its GDS (56401 um2).*

![The drawn cell bias, plotted from its GDS (6865 um2)](layout_bias.png)

*Figure 9. The drawn cell bias, plotted from its GDS (6865 um2).*

![The drawn cell detector, plotted from its GDS (14382 um2)](layout_detector.png)

*Figure 10. The drawn cell detector, plotted from its GDS (14382 um2).*
