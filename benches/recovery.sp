subhertzbioamp recovery: 50 mV electrode step, each electrode and polarity, until the bound
.include ../spice/bioamp.spice
.include fixture.inc

.param step_p=0 step_n=0
* make recovery-long sets bound=120 through signoff's --at
.param bound=1.2
.csparam bound={bound}
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vref vref 0 0.8
vsp sp vref pwl(0 0 1m 0 1.001m {step_p})
vsn sn vref pwl(0 0 1m 0 1.001m {step_n})

xfixture vdd vdda sp sn vref out hold fixture code=7 clocked=0

.save v(xfixture.xdut.ota_out) v(vref)

.control
let worst = 0
let window = 0.15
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

  * the sampling and reset switches are held, so their sources are free to set the time grid
  * (2 us to 2 ms, 20 us to 10 ms, 1 ms to 1.21 s, then steps of up to 20 ms). A coarser grid
  * misses the charge that the pseudo-resistors move in the first 200 us and lands on another
  * end point. Gear is used because the tail is taken in steps far longer than the loop's time
  * constants.
  let supply = @vdd[dc]
  alter @v.xfixture.vsample[pulse] = [ $&supply $&supply 1m 10n 10n 1u 2u 500 ]
  alter @v.xfixture.vsample_b[pulse] = [ 0 0 2m 10n 10n 10u 20u 400 ]
  alter @v.xfixture.vreset[pulse] = [ 0 0 10m 10n 10n 500u 1m 1200 ]
  option method=gear

  tran 100u $&bound 0 20m
  let magnitude = abs(v(xfixture.xdut.ota_out) - v(vref))
  if vecmax(magnitude) < window
    echo "recovery: case $case never left the 0.15 V window"
    quit 1
  end

  if magnitude[length(magnitude)-1] >= window
    echo "recovery: case $case still out at the $&bound s bound"
    let t_case = bound*1e3
  else
    let t_out = -1
    meas tran t_out when magnitude=$&window cross=last
    if t_out < 1m
      echo "recovery: case $case return time not found"
      quit 1
    end
    let t_case = (t_out - 1m)*1e3
  end
  echo "t_recover_case$case = $&t_case"
  if t_case > worst
    let worst = t_case
  end
  destroy all
end
echo "t_recover_ms = $&worst"
.endc
.end
