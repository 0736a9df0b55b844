subhertzbioamp ovl_mark: ovl marks every sample that an overload or a restore spoils, at any phase of the sampling clock
.include ../spice/bioamp.spice
.include fixture.inc

.param step=0.3
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vref vref 0 0.8
vsp sp vref pwl(0 0 3m 0 3.001m {step})
vsn sn vref dc 0

* en rises at 1 ms, the step rails ota_out at 3 ms, and fast restore brings it back after its dwell
xfixture vdd vdda sp sn vref out hold fixture code=7 clocked=0 enable=0 enable_mid=1 en_first=1m

.save v(xfixture.xdut.ota_out) v(xfixture.xdut.rst) v(xfixture.ovl) v(vdd)
+ v(xfixture.xdut.xdetector.edge_low) v(xfixture.xdut.xdetector.edge_high)

.control
* the sampling switch is held closed, so its sources are free to set the time grid: 2 us
* through the wake's release, then free
let supply = @vdd[dc]
alter @v.xfixture.vsample[pulse] = [ $&supply $&supply 0 10n 10n 1 2 ]
alter @v.xfixture.vsample_b[pulse] = [ 0 0 0 10n 10n 1 2 ]
alter @v.xfixture.vreset[pulse] = [ 0 0 1m 10n 10n 1u 2u 500 ]
* the detector's latches hold through a trip only at a reltol of 1e-4
option reltol=1e-4
tran 10u 0.3 0 500u
let last = length(time) - 1
if time[last] < 0.3 - 1u
  echo "ovl_mark: the transient did not reach its end"
  quit 1
end

* the release of the restore, which the run must contain with 2 ms to spare
let half_supply = 0.5*v(vdd)[last]
let t_restore = -1
let t_release = -1
meas tran t_restore when v(xfixture.xdut.rst)=$&half_supply rise=1 from=2m
meas tran t_release when v(xfixture.xdut.rst)=$&half_supply fall=1 from=2m
if t_restore < 3m | t_release < t_restore | t_release > 0.298
  echo "ovl_mark: no restore and release within the run"
  quit 1
end

let restore_ms = (t_restore - 3m)*1e3
let rst_high_us = (t_release - t_restore)*1e6
echo "restore_ms = $&restore_ms"
echo "rst_high_us = $&rst_high_us"
set half = "$&half_supply"

* a sample at every 10 us from 2 ms, which covers 50 phases of the 2 kS/s clock
linearize v(xfixture.xdut.ota_out) v(xfixture.xdut.rst) v(xfixture.ovl) v(xfixture.xdut.xdetector.edge_low) v(xfixture.xdut.xdetector.edge_high)
let outside = (v(xfixture.xdut.ota_out) lt v(xfixture.xdut.xdetector.edge_low)) | (v(xfixture.xdut.ota_out) gt v(xfixture.xdut.xdetector.edge_high))
let spoiled = (outside | (v(xfixture.xdut.rst) gt $half)) & (time ge 2m)
let unmarked = spoiled & (v(xfixture.ovl) lt $half)
let spoiled_samples = mean(spoiled)*length(spoiled)
let unmarked_samples = mean(unmarked)*length(unmarked)
echo "spoiled_samples = $&spoiled_samples"
echo "unmarked_samples = $&unmarked_samples"
.endc
.end
