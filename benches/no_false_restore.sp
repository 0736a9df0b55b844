subhertzbioamp no_false_restore: a beat train, a full-range tone and the 2 mVpp tone with its electrode offset never restore
.include ../spice/bioamp.spice
.include fixture.inc

* one stimulus a case, differential between the electrodes on top of their 50 mV offsets.
* a beat: q, r (sigma 15 ms, so the qrs spans about 120 ms), s and t waves.
.func beat(x, r) {r*(exp(-x*x/4.5e-4) - 0.1*exp(-(x+0.03)*(x+0.03)/1.28e-4)
+ - 0.2*exp(-(x-0.035)*(x-0.035)/1.28e-4) + 0.3*exp(-(x-0.25)*(x-0.25)/3.2e-3))}
.param beats=0 tone=0
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vref vref 0 0.8

* beats: r at 3 mV, the top of the input range, then an inverted beat of 5 mV (as in lead avr)
* whose qrs leaves the window for tens of milliseconds. tone: amplitude in mVpp from 2 ms,
* at cosine phase as in the tran bench.
bsp sp vref v = 0.5*beats*(beat(time - 0.1, 3m) + beat(time - 0.6, -5m))
+ + tone*0.25m*cos(2*pi*40*(time - 2m))*max(min((time - 2m)/1u, 1), 0)
bsn sn vref v = -0.5*beats*(beat(time - 0.1, 3m) + beat(time - 0.6, -5m))
+ - tone*0.25m*cos(2*pi*40*(time - 2m))*max(min((time - 2m)/1u, 1), 0)

* en rises at 1 ms, so the reset centres the channel whatever the operating point left. At
* a reltol of 1e-4 it fails over to ngspice's transient one.
xfixture vdd vdda sp sn vref out hold fixture code=7 clocked=0 enable=0 enable_mid=1 en_first=1m


.save v(xfixture.xdut.ota_out) v(vref) v(xfixture.xdut.rst) v(xfixture.xdut.xdetector.dwell) v(vdd)

.control
let restores = 0
let dwell_least = 10
foreach case 1 2 3
  if $case = 1
    alterparam beats=1
    alterparam tone=0
    let t_stop = 1
  end
  if $case = 2
    alterparam beats=0
    alterparam tone=6
    let t_stop = 0.262
  end
  if $case = 3
    alterparam beats=0
    alterparam tone=2
    let t_stop = 0.262
  end
  reset

  * the sampling switch is held closed, so its sources are free to set the time grid:
  * 2 us through the wake's release, then free
  let supply = @vdd[dc]
  alter @v.xfixture.vsample[pulse] = [ $&supply $&supply 1m 10n 10n 1u 2u 250 ]
  alter @v.xfixture.vsample_b[pulse] = [ 0 0 0 10n 10n 1 2 ]
  alter @v.xfixture.vreset[pulse] = [ 0 0 0 10n 10n 1 2 ]
  * with the default tolerances a step could land the detector's latches in their other state
  option reltol=1e-4 chgtol=1e-17 trtol=1
  tran 10u $&t_stop 0 200u
  let last = length(time) - 1
  if time[last] < t_stop - 1u
    echo "no_false_restore: case $case did not reach its end"
    quit 1
  end

  let half_supply = 0.5*v(vdd)[last]
  let rst_peak = 0
  let dwell_low = 0
  let swing = 0
  let excursion = abs(v(xfixture.xdut.ota_out) - v(vref))
  meas tran rst_peak max v(xfixture.xdut.rst) from=2m
  meas tran dwell_low min v(xfixture.xdut.xdetector.dwell) from=2m
  meas tran swing max excursion from=2m
  let swing_mv = swing*1e3
  echo "rst_peak_case{$case}_v = $&rst_peak"
  echo "dwell_low_case{$case}_v = $&dwell_low"
  echo "swing_case{$case}_mv = $&swing_mv"
  if rst_peak > half_supply
    let restores = restores + 1
  end
  if dwell_low < dwell_least
    let dwell_least = dwell_low
  end
  destroy all
end
echo "dwell_least_v = $&dwell_least"
echo "restores = $&restores"
.endc
.end
