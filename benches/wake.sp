subhertzbioamp wake: en raised after a supply ramp and after a standby operating point, and en tied to a ramping supply
.include ../spice/bioamp.spice
.include fixture.inc

* case 1 ramps vdd in 10 us with vref present and en low for 1 ms after the ramp.
* case 2 starts from the operating point with en low and raises en after 10 us.
* case 3 ramps vdd with en tied to it, so only the power-on reset sets rst.
.param powered=0 t_en=1.01m
vdd vdd 0 pwl(0 {vdd*powered} 10u {vdd})
vdda vdda 0 pwl(0 {vdd*powered} 10u {vdd})
vref vref 0 0.8
vsp sp vref dc 0
vsn sn vref dc 0

xfixture vdd vdda sp sn vref out hold fixture code=7 enable=0 enable_mid=1 en_first={t_en}

* once rst falls inn floats on Cf, where 4 fC moves ota_out by 20 mV, so the default
* charge and truncation tolerances leave the final offset to the integrator at ff and 0 C.
* a tighter reltol does the same but fails the operating point.
.option chgtol=1e-17 trtol=1

.save v(xfixture.xdut.ota_out) v(vref) v(xfixture.xdut.rst) v(vdd)

.control
let worst = 0
let window = 0.12
foreach case 1 2 3
  if $case = 2
    alterparam powered=1
    alterparam t_en=10u
    reset
  end
  if $case = 3
    alterparam powered=0
    reset
    * the fixture drives en from a fixed level, so its source is given the supply's own ramp
    let ramp = @vdd[pwl]
    alter @v.xfixture.xpins.ven[pwl] = [ $&ramp ]
  end
  let t_rise = 1.01m
  if $case > 1
    let t_rise = 10u
  end
  let t_stop = t_rise + 1.5m
  tran 0.5u $&t_stop 0 2u
  let magnitude = abs(v(xfixture.xdut.ota_out) - v(vref))
  let last = length(magnitude) - 1
  if time[last] < t_rise + 1m
    echo "wake: case $case did not reach 1 ms after en"
    quit 1
  end
  if magnitude[last] >= window
    echo "wake: case $case still outside the window at the end"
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

  * a reset that never rose or never fell reads as released at the end of the window
  let rst = v(xfixture.xdut.rst)
  let half_supply = 0.5*v(vdd)[last]
  let release_us = (time[last] - t_rise)*1e6
  if vecmax(rst) < half_supply
    echo "wake: case $case rst never rose above half supply"
  else
    if rst[last] >= half_supply
      echo "wake: case $case rst never fell"
    else
      let t_release = -1
      meas tran t_release when v(xfixture.xdut.rst)=$&half_supply fall=last
      let release_us = (t_release - t_rise)*1e6
    end
  end

  echo "t_wake_case$case = $&t_case"
  echo "release_case{$case}_us = $&release_us"
  echo "offset_case{$case}_mv = $&offset_mv"
  if t_case > worst
    let worst = t_case
  end
  destroy all
end
echo "t_wake_us = $&worst"
.endc
.end
