subhertzbioamp recovery: 50 mV electrode step, each electrode and polarity
.include ../spice/bioamp.spice
.include fixture.inc

.param step_p=0 step_n=0
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vref vref 0 0.8
vsp sp vref pwl(0 0 1m 0 1.001m {step_p})
vsn sn vref pwl(0 0 1m 0 1.001m {step_n})

xfixture vdd vdda sp sn vref out hold fixture code=7 clocked=0

.save v(xfixture.xdut.ota_out) v(vref)

.control
let worst = 0
let window = 1.2
foreach case 1 2 3 4
  if $case = 1
    alterparam step_p=0.05
    alterparam step_n=0
  end
  if $case = 2
    alterparam step_p=-0.05
    alterparam step_n=0
  end
  if $case = 3
    alterparam step_p=0
    alterparam step_n=0.05
  end
  if $case = 4
    alterparam step_p=0
    alterparam step_n=-0.05
  end
  reset
  tran 10u 1.2 0 1m
  let deviation = abs(v(xfixture.xdut.ota_out) - v(vref))
  let peak = vecmax(deviation)
  if peak < 0.15
    echo "recovery: case $case never left the 0.15 V window"
    quit 1
  end
  let last = deviation[length(deviation)-1]
  if last > 0.15
    echo "recovery: case $case still out after the window"
    let t_case = window*1e3
  else
    meas tran t_out when deviation=0.15 cross=last
    let t_case = (t_out - 1m)*1e3
  end
  echo "t_recover_case$case = $&t_case"
  if t_case > worst
    let worst = t_case
  end
end
echo "t_recover_ms = $&worst"
.endc
.end
