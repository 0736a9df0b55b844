subhertzbioamp recovery: electrode step, each electrode and polarity, until ota_out is back or the bound
.include ../spice/bioamp.spice
.include fixture.inc

.param step_p=0 step_n=0
* the rows set step (50 mV or 300 mV) and bound through signoff's at. make
* recovery-long runs the pseudo-resistors alone with fast low and a 120 s bound.
.param step=0.05 bound=1.2 fast_on=1
.csparam step={step}
.csparam bound={bound}
.csparam fast_on={fast_on}
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vref vref 0 0.8
vsp sp vref pwl(0 0 1m 0 1.001m {step_p})
vsn sn vref pwl(0 0 1m 0 1.001m {step_n})

xfixture vdd vdda sp sn vref out hold fixture code=7 clocked=0 fast_on={fast_on}

.save v(xfixture.xdut.ota_out) v(vref) v(xfixture.xdut.rst) v(xfixture.ovl) v(vdd)

.control
let worst = 0
let window = 0.15
foreach case 1 2 3 4
  let size = step
  if $case = 2 | $case = 4
    let size = -step
  end
  if $case < 3
    alterparam step_p=$&size
    alterparam step_n=0
  else
    alterparam step_p=0
    alterparam step_n=$&size
  end
  reset

  * the sampling and reset switches are held, so their sources are free to set the time grid.
  * With fast restore a free grid with steps of up to 1 ms serves. The pseudo-resistors alone
  * need 2 us to 2 ms, 20 us to 10 ms, 1 ms to 1.21 s, then steps of up to 20 ms, because a
  * coarser grid misses the charge that they move in the first 200 us and lands on another
  * end point. Gear is used because the tail is taken in steps far longer than the loop's
  * time constants.
  let supply = @vdd[dc]
  option method=gear
  if fast_on = 1
    alter @v.xfixture.vsample[pulse] = [ $&supply $&supply 0 10n 10n 1 2 ]
    alter @v.xfixture.vsample_b[pulse] = [ 0 0 0 10n 10n 1 2 ]
    alter @v.xfixture.vreset[pulse] = [ 0 0 0 10n 10n 1 2 ]
    tran 100u $&bound 0 1m
  else
    alter @v.xfixture.vsample[pulse] = [ $&supply $&supply 1m 10n 10n 1u 2u 500 ]
    alter @v.xfixture.vsample_b[pulse] = [ 0 0 2m 10n 10n 10u 20u 400 ]
    alter @v.xfixture.vreset[pulse] = [ 0 0 10m 10n 10n 500u 1m 1200 ]
    tran 100u $&bound 0 20m
  end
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

  * the dwell, from the step until rst rises, where a restore ran
  let half_supply = 0.5*v(vdd)[0]
  if vecmax(v(xfixture.xdut.rst)) > half_supply
    let t_restore = -1
    meas tran t_restore when v(xfixture.xdut.rst)=$&half_supply rise=1
    let dwell_ms = (t_restore - 1m)*1e3
    echo "dwell_case{$case}_ms = $&dwell_ms"
  end
  if t_case > worst
    let worst = t_case
  end
  destroy all
end
echo "t_recover_ms = $&worst"
.endc
.end
