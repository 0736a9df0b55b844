subhertzbioamp restore: 300 mV step on elp, each polarity, then en low for 100 us
.include ../spice/bioamp.spice
.include fixture.inc

.param step=0.3
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vref vref 0 0.8
vsp sp vref pwl(0 0 100u 0 100.01u {step})
vsn sn vref dc 0

* the step rails ota_out, en falls at 1 ms and rises again at 1.1 ms
xfixture vdd vdda sp sn vref out hold fixture code=7 en_first=1m enable_mid=0 en_second=1.1m enable_last=1

* once rst falls inn floats on Cf, where 4 fC moves ota_out by 20 mV, so the default
* charge and truncation tolerances leave the final offset to the integrator at ff and 0 C.
* a tighter reltol does the same but fails the operating point.
.option chgtol=1e-17 trtol=1

.save v(xfixture.xdut.ota_out) v(vref) v(xfixture.xdut.rst) v(vdd)

.control
let worst = 0
let window = 0.12
let t_rise = 1.1m
foreach case 1 2
  if $case = 2
    alterparam step=-0.3
    reset
  end
  tran 0.5u 2.6m 0 2u
  let magnitude = abs(v(xfixture.xdut.ota_out) - v(vref))
  let last = length(magnitude) - 1
  if time[last] < t_rise + 1m
    echo "restore: case $case did not reach 1 ms after en"
    quit 1
  end
  let railed = -1
  meas tran railed min magnitude from=0.9m to=1m
  if railed < window
    echo "restore: case $case left ota_out inside the window before en fell"
    quit 1
  end
  if magnitude[last] >= window
    echo "restore: case $case still outside the window at the end"
    let t_case = (time[last] - t_rise)*1e6
  else
    let t_out = -1
    meas tran t_out when magnitude=$&window cross=last from=$&t_rise
    if t_out < t_rise
      let t_case = 0
    else
      let t_case = (t_out - t_rise)*1e6
    end
  end
  let offset_mv = (v(xfixture.xdut.ota_out)[last] - v(vref)[last])*1e3
  let t_release = -1
  let half_supply = 0.5*v(vdd)[last]
  meas tran t_release when v(xfixture.xdut.rst)=$&half_supply fall=last
  let release_us = (t_release - t_rise)*1e6
  echo "t_restore_case$case = $&t_case"
  echo "release_case{$case}_us = $&release_us"
  echo "offset_case{$case}_mv = $&offset_mv"
  if t_case > worst
    let worst = t_case
  end
  destroy all
end
echo "t_restore_us = $&worst"
.endc
.end
