subhertzbioamp startup: bias currents after a 10 us supply ramp with en tied to vdd
.include ../spice/bioamp.spice
.include fixture.inc
.include blocks.inc

.param ramp=10u
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vdda vdda 0 pwl(0 0 {ramp} {vdd})

* vref comes up with the supply, as a reference taken from it would. A vref that is
* present before the supply leaves inn at vss, rails ota_out and hands recovery to the
* pseudo-resistors, which the recovery bench covers.
vref vref 0 pwl(0 0 {ramp} 0.8)

* the blocks as the macro wires them, each supply and bias output through a probe
vsense_bias vdd vdd_bias 0
vsense_ota vdd vdd_ota 0
vsense_fvf vdd vdd_fvf 0
vsense_detector vdd vdd_detector 0
xbias vdd_bias 0 ibias en trim3 trim2 trim1 trim0 tail_bias vcn vcp ifvf_bias en_b rst restore restore_b bias
vsense_tail tail_bias tail 0
vsense_ifvf ifvf_bias ifvf 0
xcoupling vdd 0 elp eln vref inp inn rst en_b ota_out cp cn coupling
xwells 0 cp cn coupling_wells
xota vdd_ota 0 inp inn ota_out tail vcn vcp ota
xfvf vdd_fvf 0 ota_out out ifvf ifvf fvf
xdetector vdd_detector 0 ibias en en_b fast ota_out vref rst ovl restore restore_b detector

* wire loads
cw_inp inp 0 10f
cw_inn inn 0 10f
cw_feedback ota_out inn 1f
cw_ota_out ota_out 0 20f
cw_out out 0 20f
cw_tail tail 0 10f
cw_vcn vcn 0 10f
cw_vcp vcp 0 10f
cw_ifvf ifvf 0 10f
cw_rst rst 0 10f
cw_en_b en_b 0 10f
cw_restore restore 0 10f
cw_restore_b restore_b 0 10f
cw_ovl ovl 0 20f

* electrodes with their offsets, returned to vref
xelectrode_p vref elp electrode offset=0.05
xelectrode_n vref eln electrode offset=-0.05

* en, fast and code 7 tied to the ramp through 1 kohm, 100 nA sink on ibias
ren vdd en 1k
rfast vdd fast 1k
covl ovl 0 5p
rtrim3 0 trim3 1k
rtrim2 vdd trim2 1k
rtrim1 vdd trim1 1k
rtrim0 vdd trim0 1k
vsense_ibias ibias ibias_sink 0
ibias ibias_sink 0 dc 100n
rshunt ibias_sink 0 1g

* sampling switch closed onto the 2 pF, on its own supply
vreset reset 0 0
vsample_b sample_b 0 0
xadc out hold vdda 0 vdda sample_b reset adc

* gear integration, because trapezoidal ringing of about 1 nA in the probe
* currents would read as an unsettled branch current
.option method=gear

.control
tran 0.1u 600u
let end_time = 600u
let hold_from = 500u
let ramp_end = 10u

* bias outputs, the cascode-gate branches (what the bias cell draws beyond its
* outputs and the reference), and the macro supply
let current_tail = i(vsense_tail)
let current_ifvf = i(vsense_ifvf)
let current_branch = i(vsense_bias) - i(vsense_tail) - i(vsense_ifvf) - i(vsense_ibias)
let current_supply = i(vsense_bias) + i(vsense_ota) + i(vsense_fvf)

* the detector's supply is printed beside them and not judged, because its gates switch ovl
* when rst falls about 130 us after the ramp, which is no bias current settling
let current_detector = i(vsense_detector)

let t_settle = 0
let index = 0
foreach name tail ifvf branch supply detector
  let index = index + 1
  let signal = current_$name
  let final = signal[length(signal) - 1]
  if final <= 0
    echo "startup: no $name current at the end"
    quit 1
  end

  * the last 100 us must hold within 0.2 %, else the end value is not final
  let low = 1
  let high = -1
  meas tran low min signal from=$&hold_from to=$&end_time
  meas tran high max signal from=$&hold_from to=$&end_time
  if high - low > 0.002*final
    echo "startup: $name current still moves at the end of the run"
    quit 1
  end

  let deviation = abs(signal - final) - 0.02*final
  let t_last = -1
  meas tran t_last when deviation=0 cross=last
  if t_last < 0
    echo "startup: no settling edge for the $name current"
    quit 1
  end
  let settle = (t_last - ramp_end)*1e6
  if settle < 0
    let settle = 0
  end
  let final_ua = final*1e6
  echo "t_settle_$name = $&settle"
  echo "{$name}_ua = $&final_ua"
  if settle > t_settle & index < 5
    let t_settle = settle
  end
end

if t_settle > 400
  echo "startup: the bias currents did not settle within the run"
  quit 1
end
echo "t_settle_us = $&t_settle"
quit 0
.endc
.end
