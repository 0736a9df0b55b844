subhertzbioamp restore: en low for 100 us after a 300 mV step on elp, each polarity, and for 20 us under a 40 Hz tone
.include ../spice/bioamp.spice
.include fixture.inc

.param step=0.3 t_low=1m t_high=1.1m
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vref vref 0 0.8
vsp sp vref pwl(0 0 100u 0 100.01u {step})
vsn sn vref dc 0

* cases 1 and 2 rail ota_out with the step, en falls at 1 ms and rises again at 1.1 ms.
* case 3 drives the tone in place of the step and holds en low for 20 us from 2 ms.
xfixture vdd vdda sp sn vref out hold fixture code=7 en_first={t_low} enable_mid=0 en_second={t_high} enable_last=1

* once rst falls inn floats on Cf, where 4 fC moves ota_out by 20 mV, so the default
* charge and truncation tolerances leave the final offset to the integrator at ff and 0 C.
* a tighter reltol does the same but fails the operating point.
.option chgtol=1e-17 trtol=1

* a source on its own, whose pulse edges set the time grid of the tone case
vgrid grid 0 pulse(0 0 0 10n 10n 1 2)
rgrid grid 0 1meg

.save v(xfixture.xdut.ota_out) v(vref) v(xfixture.xdut.rst) v(vdd) v(sp) v(sn)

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

  * a reset that never rose or never fell reads as released at the end of the window
  let rst = v(xfixture.xdut.rst)
  let half_supply = 0.5*v(vdd)[last]
  let release_us = (time[last] - t_rise)*1e6
  if vecmax(rst) < half_supply
    echo "restore: case $case rst never rose above half supply"
  else
    if rst[last] >= half_supply
      echo "restore: case $case rst never fell"
    else
      let t_release = -1
      meas tran t_release when v(xfixture.xdut.rst)=$&half_supply fall=last
      let release_us = (t_release - t_rise)*1e6
    end
  end

  echo "t_restore_case$case = $&t_case"
  echo "release_case{$case}_us = $&release_us"
  echo "offset_case{$case}_mv = $&offset_mv"
  if t_case > worst
    let worst = t_case
  end
  destroy all
end
echo "t_restore_us = $&worst"

* tone after a short reset, reported only
alterparam t_low=2m
alterparam t_high=2.02m
reset
let t_rise = 2.02m
let period = 25m
let t_stop = t_rise + period + 1m

* the tone is written into vsp and vsn as 100 us pwl segments, because a source added in
* series moves the operating point off gmin stepping and into the reset (rst at vdd).
let count = floor(t_stop/100u) + 1
let drive_p = vector(2*count + 4)*0
let drive_n = drive_p
let k = 0
while k <= count
  let time_k = k*100u + 1u
  let drive_p[2*k + 2] = time_k
  let drive_n[2*k + 2] = time_k
  let drive_p[2*k + 3] = 0.5m*cos(2*pi*40*time_k)
  let drive_n[2*k + 3] = -0.5m*cos(2*pi*40*time_k)
  let k = k + 1
end
alter @vsp[pwl] = [ $&drive_p ]
alter @vsn[pwl] = [ $&drive_n ]

* 2 us steps from en falling until 0.4 ms after it rises, which covers the release, then up
* to 50 us, which the tone needs no finer than
alter @vgrid[pulse] = [ 0 0 2m 10n 10n 1u 2u 210 ]
tran 0.5u $&t_stop 0 50u
let last = length(time) - 1
let rst = v(xfixture.xdut.rst)
let half_supply = 0.5*v(vdd)[last]
let release_us = (time[last] - t_rise)*1e6
if vecmax(rst) < half_supply
  echo "restore: case 3 rst never rose above half supply"
else
  if rst[last] >= half_supply
    echo "restore: case 3 rst never fell"
  else
    let t_release = -1
    meas tran t_release when v(xfixture.xdut.rst)=$&half_supply fall=last
    let release_us = (t_release - t_rise)*1e6

    * the reset stores the input of that instant, so the output mean moves by minus the gain times it
    let baseline = v(xfixture.xdut.ota_out) - v(vref)
    let input = v(sp) - v(sn)
    let t_end = t_release + period
    meas tran shift avg baseline from=$&t_release to=$&t_end
    meas tran input_at_release find input at=$&t_release
    let shift_mv = shift*1e3
    let expected_mv = -100*input_at_release*1e3
    echo "shift_signal_mv = $&shift_mv"
    echo "expected_shift_mv = $&expected_mv"
  end
end
echo "release_case3_us = $&release_us"
.endc
.end
