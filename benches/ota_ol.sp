subhertzbioamp ota_ol: ota open-loop gain over the output swing, bias cell at code 7 unless --at code says otherwise
.include ../spice/bioamp.spice
.include fixture.inc
* bias and follower as the fixture where a configuration does not list them
.include ../build/xschem/bias.spice
.include ../build/xschem/fvf.spice
.include ../build/xschem/detector.spice

vdd vdd 0 {vdd}
vref vref 0 0.8
.param code=7

* bias cell as the fixture drives it, on its own supply probe
vsense_bias vdd vdd_bias 0
xbias vdd_bias 0 ibias en trim3 trim2 trim1 trim0 tail_bias vcn vcp ifvf_bias en_b rst restore restore_b bias
xpins ibias en trim3 trim2 trim1 trim0 fast ovl pins code={code}
vsense_tail tail_bias tail 0
vsense_ifvf ifvf_bias ifvf 0
cw_tail tail 0 10f
cw_vcn vcn 0 10f
cw_vcp vcp 0 10f
cw_ifvf ifvf 0 10f

vsense_ota vdd vdd_ota 0
xota vdd_ota 0 inp inn ota_out tail vcn vcp ota

* output load as in the macro: follower with the sampling capacitor, wires,
* and Cf in series with Cin seen from ota_out
xfvf vdd 0 ota_out out ifvf ifvf fvf
xdetector vdd 0 ibias en en_b fast ota_out vref rst ovl restore restore_b detector
cw_ota_out ota_out 0 20f
cw_out out 0 20f
cfeedback ota_out 0 0.2p
vsample sample 0 {vdd}
vsample_b sample_b 0 0
vreset reset 0 0
xadc out hold vdd 0 sample sample_b reset adc

* inp at the common mode, inn from a servo that holds ota_out at the target.
* The integrator crosses unity near 1e-13 Hz, so it sets only the operating point.
vinp inp 0 dc 0.8 ac 1
vtarget target 0 dc 0.8
gservo 0 servo ota_out target 1u
cservo servo 0 1meg
rservo servo 0 1t
eservo inn 0 servo 0 1

* 1 F short for gm, opened by 1e15 ohm until the last run
cshort ota_out short 1
rshort short short_return 1e15
vshort short_return 0 0

.control
let levels = vector(5)*0.06 + 0.68
let gain_floor = 1e9
let ugf = -1
let index = 0
while index < length(levels)
  let level = levels[index]
  alter vtarget dc = $&level
  op
  let error = abs(v(ota_out) - level)
  if error > 1m
    echo "ota_ol: servo missed ota_out = $&level (error $&error V)"
    quit 1
  end
  if index = 2
    let tail_ua = i(vsense_tail)*1e6
    let ifvf_ua = i(vsense_ifvf)*1e6
    let bias_supply_ua = i(vsense_bias)*1e6
    let ota_supply_ua = i(vsense_ota)*1e6
    echo "tail_ua = $&tail_ua"
    echo "ifvf_ua = $&ifvf_ua"
    echo "bias_supply_ua = $&bias_supply_ua"
    echo "ota_supply_ua = $&ota_supply_ua"
    echo "vcn_v = $&v(vcn)"
    echo "vcp_v = $&v(vcp)"
    echo "tail_v = $&v(tail)"
  end

  ac dec 10 1m 10meg
  let gain = vdb(ota_out) - vdb(inp)
  let gain_low = -1e9
  let gain_next = -1e9
  meas ac gain_low find gain at=1m
  meas ac gain_next find gain at=10m
  if gain_low < 40 or abs(gain_low - gain_next) > 0.1
    echo "ota_ol: no flat low-frequency gain at ota_out = $&level"
    quit 1
  end
  echo "dc_gain_point$&index = $&gain_low"
  if gain_low < gain_floor
    let gain_floor = gain_low
  end
  if index = 2
    meas ac ugf when gain=0 fall=1
  end
  let index = index + 1
end

if ugf <= 0
  echo "ota_ol: no unity-gain crossing"
  quit 1
end

* short-circuit transconductance at 10 Hz, ota_out back at vref
alter vtarget dc = 0.8
alter rshort resistance = 1m
ac lin 1 10 10
let gm_us = mag(i(vshort))*1e6
if gm_us <= 0
  echo "ota_ol: no short-circuit current"
  quit 1
end

echo "dc_gain_db = $&gain_floor"
echo "ugf_hz = $&ugf"
echo "gm_us = $&gm_us"
quit 0
.endc
.end
