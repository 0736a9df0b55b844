subhertzbioamp window: overload window of the detector against the follower's clip and the in-range output
.include ../spice/bioamp.spice
.include fixture.inc
.include blocks.inc

vdd vdd 0 {vdd}
vref vref 0 0.8
* ota_out from vref down to 0.2 V, up to 1.7 V and back to vref, at 0.3 V/ms
vin in 0 pwl(0 0.8 50u 0.8 2.05m 0.2 7.05m 1.7 10.05m 0.8)

* bias cell as the fixture drives it, code 7, with the ota tail held near its level.
* fast is low, so the ramp through the overload starts no restore
xbias vdd 0 ibias en trim3 trim2 trim1 trim0 tail vcn vcp ifvf en_b rst restore restore_b bias
xpins ibias en trim3 trim2 trim1 trim0 fast ovl pins code=7 fast_on=0
vtail tail 0 1.2

* follower and detector on ota_out as in the macro, the detector on its own supply probe
xfvf vdd 0 in out ifvf ifvf fvf
vsense_detector vdd vdd_detector 0
xdetector vdd_detector 0 ibias en en_b fast in vref rst ovl restore restore_b detector
cw_ota_out in 0 20f
cw_out out 0 20f
cw_ifvf ifvf 0 10f
cw_rst rst 0 10f
cw_ovl ovl 0 20f

* sampling switch closed onto the 2 pF
vsample sample 0 {vdd}
vsample_b sample_b 0 0
vreset reset 0 0
xadc out hold vdd 0 sample sample_b reset adc

.control
* detector current with ota_out at vref
op
let detector_na = i(vsense_detector)*1e9
echo "detector_na = $&detector_na"

tran 1u 10.05m 0 2u
let half = 0.5*v(vdd)[0]
* follower gain on the rising ramp of 300 V/s
let gain = deriv(v(out))/300
let edge_low = -1
let edge_high = -1
let clip_low = -1
let clip_high = -1
let t_low = -1
let t_high = -1
let t_release_low = -1
let t_release_high = -1
meas tran t_low when v(ovl)=$&half rise=1
meas tran t_release_low when v(ovl)=$&half fall=1
meas tran t_high when v(ovl)=$&half rise=2
meas tran t_release_high when v(ovl)=$&half fall=2
if t_low < 0 | t_release_low < 2.05m | t_high < 2.05m | t_release_high < 7.05m
  echo "window: ovl did not rise and fall twice along the ramp"
  quit 1
end
meas tran edge_low find v(in) at=$&t_low
meas tran release_low find v(in) at=$&t_release_low
meas tran edge_high find v(in) at=$&t_high
meas tran release_high find v(in) at=$&t_release_high
meas tran clip_low when gain=0.5 rise=1 from=2.1m to=7.05m
meas tran clip_high when gain=0.5 fall=1 from=2.1m to=7.05m
if clip_low < 0 | clip_high < 0
  echo "window: a clip was not found"
  quit 1
end
meas tran clip_low find v(in) at=$&clip_low
meas tran clip_high find v(in) at=$&clip_high

* the range row's 6 mVpp at 40 dB puts ota_out 0.30 V either side of vref, and a
* restore may leave ota_out as far from vref as the ota_offset row allows (20 mV),
* where the hysteresis must already have let go
let in_range = 0.30
let offset_allowed = 20
let vref = 0.8
let edge_low_mv = (edge_low - vref)*1e3
let edge_high_mv = (edge_high - vref)*1e3
let clip_low_mv = (clip_low - vref)*1e3
let clip_high_mv = (clip_high - vref)*1e3
let release_low_mv = (release_low - vref)*1e3
let release_high_mv = (release_high - vref)*1e3
let margins = vector(6)
let margins[0] = (vref - in_range - edge_low)*1e3
let margins[1] = (edge_low - clip_low)*1e3
let margins[2] = (edge_high - vref - in_range)*1e3
let margins[3] = (clip_high - edge_high)*1e3
let margins[4] = -release_low_mv - offset_allowed
let margins[5] = release_high_mv - offset_allowed
let window_margin_mv = vecmin(margins)
echo "edge_low_mv = $&edge_low_mv"
echo "edge_high_mv = $&edge_high_mv"
echo "clip_low_mv = $&clip_low_mv"
echo "clip_high_mv = $&clip_high_mv"
echo "release_low_mv = $&release_low_mv"
echo "release_high_mv = $&release_high_mv"
echo "window_margin_mv = $&window_margin_mv"
.endc
.end
