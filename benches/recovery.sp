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
vsp sp vref pwl(0 0 3m 0 3.001m {step_p})
vsn sn vref pwl(0 0 3m 0 3.001m {step_n})

* en rises at 1 ms, so the reset centres the channel whatever the operating point left. At
* a reltol of 1e-4 it fails over to ngspice's transient one. The step follows at 3 ms.
xfixture vdd vdda sp sn vref out hold fixture code=7 clocked=0 fast_on={fast_on}
+ enable=0 enable_mid=1 en_first=1m

.save v(xfixture.xdut.ota_out) v(vref) v(xfixture.xdut.rst) v(vdd)

.control
let worst = 0
let shortest = 1e6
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
  * With fast restore: 2 us through the wake's release, then steps of up to 200 us, which
  * ngspice shortens through the restore. With the default tolerances one case in several
  * landed the detector's latches in their other state in a single step as the dwell tripped,
  * so reltol, chgtol and trtol are tightened. The pseudo-resistors alone need 2 us to 5 ms,
  * 20 us to 13 ms, 1 ms to 1.21 s and steps of up to 20 ms after, because a coarser grid
  * misses the charge that they move in the first 200 us and lands on another end point.
  * Gear is used because the tail is taken in steps far longer than the loop's time constants.
  let supply = @vdd[dc]
  option method=gear
  if fast_on = 1
    alter @v.xfixture.vsample[pulse] = [ $&supply $&supply 1m 10n 10n 1u 2u 250 ]
    alter @v.xfixture.vsample_b[pulse] = [ 0 0 0 10n 10n 1 2 ]
    alter @v.xfixture.vreset[pulse] = [ 0 0 0 10n 10n 1 2 ]
    option reltol=1e-4 chgtol=1e-17 trtol=1
    tran 100u $&bound 0 200u
  else
    alter @v.xfixture.vsample[pulse] = [ $&supply $&supply 1m 10n 10n 1u 2u 2000 ]
    alter @v.xfixture.vsample_b[pulse] = [ 0 0 5m 10n 10n 10u 20u 400 ]
    alter @v.xfixture.vreset[pulse] = [ 0 0 13m 10n 10n 500u 1m 1200 ]
    tran 100u $&bound 0 20m
  end
  let magnitude = abs(v(xfixture.xdut.ota_out) - v(vref))
  let peak = -1
  meas tran peak max magnitude from=3m
  if peak < window
    echo "recovery: case $case never left the 0.15 V window"
    quit 1
  end

  if magnitude[length(magnitude)-1] >= window
    echo "recovery: case $case still out at the $&bound s bound"
    let t_case = bound*1e3
  else
    let t_out = -1
    meas tran t_out when magnitude=$&window cross=last
    if t_out < 3m
      echo "recovery: case $case return time not found"
      quit 1
    end
    let t_case = (t_out - 3m)*1e3
  end
  echo "t_recover_case$case = $&t_case"
  if t_case > worst
    let worst = t_case
  end

  * the dwell, from the step until rst rises, where a restore ran
  let half_supply = 0.5*v(vdd)[0]
  let rst_peak = 0
  meas tran rst_peak max v(xfixture.xdut.rst) from=3m
  if rst_peak > half_supply
    let t_restore = -1
    meas tran t_restore when v(xfixture.xdut.rst)=$&half_supply rise=1 from=3m
    let dwell_ms = (t_restore - 3m)*1e3
    echo "dwell_case{$case}_ms = $&dwell_ms"
    if dwell_ms < shortest
      let shortest = dwell_ms
    end
  end
  destroy all
end
echo "t_recover_ms = $&worst"
if shortest < 1e6
  echo "dwell_ms = $&shortest"
end
.endc
.end
