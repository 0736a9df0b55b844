subhertzbioamp pm_ota: ota feedback loop gain by double injection at ota_out, in operation and in reset
.include ../spice/bioamp.spice
.include fixture.inc

vdd vdd 0 {vdd}
vref vref 0 0.8

* the blocks as the macro wires them, with the loop opened between the ota
* output and the out pin of the coupling cell
xbias vdd 0 ibias en trim3 trim2 trim1 trim0 tail vcn vcp ifvf en_b_bias rst_bias restore restore_b bias
xcoupling vdd 0 elp eln vref inp inn rst en_b feedback cp cn coupling
xwells 0 cp cn coupling_wells
xota vdd 0 inp inn ota_out tail vcn vcp ota
xfvf vdd 0 ota_out out ifvf ifvf fvf
xdetector vdd 0 ibias en en_b fast ota_out vref rst ovl restore restore_b detector

* wire loads, the feedback wire on the coupling side of the break
cw_inp inp 0 10f
cw_inn inn 0 10f
cw_feedback feedback inn 1f
cw_ota_out ota_out 0 20f
cw_out out 0 20f
cw_tail tail 0 10f
cw_vcn vcn 0 10f
cw_vcp vcp 0 10f
cw_ifvf ifvf 0 10f
cw_rst rst 0 10f
cw_en_b en_b 0 10f

* rst and en_b from sources, so the same deck opens the loop in reset (rst high,
* s1 and s2 closed, the ota in unity gain with Cin on inn) as the timer holds it
* for about 150 us after en rises
.param reset=0
vrst rst 0 dc {reset*vdd}
ven_b en_b 0 dc 0

* electrodes with their offsets, returned to vref
xelectrode_p vref elp electrode offset=0.05
xelectrode_n vref eln electrode offset=-0.05

* bias pins as the fixture drives them, code 7
xpins ibias en trim3 trim2 trim1 trim0 fast ovl pins code=7

* sampling switch held closed onto the 2 pF
vsample sample 0 {vdd}
vsample_b sample_b 0 0
vreset reset 0 0
xadc out hold vdd 0 sample sample_b reset adc

* injection sources, feedback side positive
vinject feedback ota_out dc 0 ac 1
iinject 0 feedback dc 0 ac 0

* the pseudo-resistors leave inp and inn near teraohms, so start them at vref
.nodeset v(inp)=0.8 v(inn)=0.8 v(ota_out)=0.8 v(feedback)=0.8

.control
* state 0 is operation, state 1 the reset
foreach state 0 1
  if $state = 1
    alterparam reset=1
    reset
  end
  op
  let offset = v(ota_out) - v(vref)
  if abs(offset) > 0.1
    echo "pm_ota: ota_out is not at vref in the operating point ($state)"
    quit 1
  end
  let offset_mv = offset*1e3
  set offset_text = "$&offset_mv"

  * voltage injection, then current injection
  alter vinject acmag=1
  alter iinject acmag=0
  ac dec 40 10 10meg
  set voltage_plot = $curplot
  alter vinject acmag=0
  alter iinject acmag=1
  ac dec 40 10 10meg
  let voltage_ratio = -{$voltage_plot}.v(ota_out)/{$voltage_plot}.v(feedback)
  let current_ratio = i(vinject)/(1 - i(vinject))

  let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
  let loop_mag = mag(loop)
  let loop_phase = cph(loop)*180/pi
  if loop_mag[0] <= 1
    echo "pm_ota: loop gain below 1 at 10 Hz, no crossover ($state)"
    quit 1
  end
  let f_cross = -1
  let phase_cross = 1e9
  meas ac f_cross when loop_mag=1 fall=1
  if f_cross <= 0
    echo "pm_ota: no crossover ($state)"
    quit 1
  end
  meas ac phase_cross find loop_phase at=f_cross
  if phase_cross > 360
    echo "pm_ota: no phase at the crossover ($state)"
    quit 1
  end
  let pm = 180 + phase_cross
  let loop_10hz_db = 20*log10(loop_mag[0])
  if $state = 0
    echo "pm_deg = $&pm"
    echo "f_cross_hz = $&f_cross"
    echo "loop_10hz_db = $&loop_10hz_db"
    echo "ota_out_offset_mv = $offset_text"
  else
    echo "pm_reset_deg = $&pm"
    echo "f_cross_reset_hz = $&f_cross"
    echo "loop_10hz_reset_db = $&loop_10hz_db"
    echo "ota_out_offset_reset_mv = $offset_text"
  end
end
quit 0
.endc
.end
