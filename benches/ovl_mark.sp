subhertzbioamp ovl_mark: ovl marks every sample that an overload or a restore spoils, at any phase of the sampling clock
.include ../spice/bioamp.spice
.include fixture.inc

.param step=0.3
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vref vref 0 0.8

* a step rails ota_out at 3 ms and a second one at 63 ms keeps it away from vref, so fast
* restore runs at tt and ss. At ff the pseudo-resistors bring ota_out back before the dwell
* ends, so en is pulsed low for 100 us at 250 ms as well, and every corner sees rst high.
vsp sp vref pwl(0 0 3m 0 3.001m {step} 63m {step} 63.001m {2*step})
vsn sn vref dc 0
xfixture vdd vdda sp sn vref out hold fixture code=7 clocked=0

* sources on their own, whose pulse edges set the time grid
vgrid grid 0 pulse(0 0 0 10n 10n 1 2)
rgrid grid 0 1meg
vgrid_en grid_en 0 pulse(0 0 0 10n 10n 1 2)
rgrid_en grid_en 0 1meg

.save v(xfixture.xdut.ota_out) v(xfixture.xdut.rst) v(xfixture.ovl) v(vdd)
+ v(xfixture.xdut.xdetector.edge_low) v(xfixture.xdut.xdetector.edge_high)

.control
* en low until 1 ms, so the reset centres the channel whatever the operating point left (at a
* reltol of 1e-4 it fails over to ngspice's transient one), and low again for 100 us at 250 ms
let supply = @vdd[dc]
let drive = vector(12)
let drive[0] = 0
let drive[1] = 0
let drive[2] = 1m
let drive[3] = 0
let drive[4] = 1.00001m
let drive[5] = supply
let drive[6] = 250m
let drive[7] = supply
let drive[8] = 250.00001m
let drive[9] = 0
let drive[10] = 250.1m
let drive[11] = 0
alter @v.xfixture.xpins.ven[pwl] = [ $&drive 250.10001m $&supply ]

* the sampling switch is held closed, so its sources are free to set the time grid:
* 2 us through the wake's release, after each step and through the en pulse, then free
alter @v.xfixture.vsample[pulse] = [ $&supply $&supply 1m 10n 10n 1u 2u 250 ]
alter @v.xfixture.vreset[pulse] = [ 0 0 0 10n 10n 1 2 ]
alter @v.xfixture.vsample_b[pulse] = [ 0 0 3m 10n 10n 1u 2u 100 ]
alter @vgrid[pulse] = [ 0 0 63m 10n 10n 1u 2u 100 ]
alter @vgrid_en[pulse] = [ 0 0 250m 10n 10n 1u 2u 300 ]
* with the default tolerances a step could land the detector's latches in their other state
option reltol=1e-4 chgtol=1e-17 trtol=1
tran 10u 0.3 0 500u
let last = length(time) - 1
if time[last] < 0.3 - 1u
  echo "ovl_mark: the transient did not reach its end"
  quit 1
end

* response of ovl to the first step, and the fast restore where one ran
let half_supply = 0.5*v(vdd)[last]
let t_ovl = -1
meas tran t_ovl when v(xfixture.ovl)=$&half_supply rise=1 from=3m
if t_ovl < 3m
  echo "ovl_mark: ovl did not rise after the step"
  quit 1
end
let ovl_delay_us = (t_ovl - 3m)*1e6
echo "ovl_delay_us = $&ovl_delay_us"
let rst_before_pulse = 0
meas tran rst_before_pulse max v(xfixture.xdut.rst) from=3m to=249m
if rst_before_pulse > half_supply
  let t_restore = -1
  meas tran t_restore when v(xfixture.xdut.rst)=$&half_supply rise=1 from=3m
  let t_release = -1
  meas tran t_release when v(xfixture.xdut.rst)=$&half_supply fall=1 from=$&t_restore
  let restore_ms = (t_restore - 3m)*1e3
  let rst_high_us = (t_release - t_restore)*1e6
  echo "restore_ms = $&restore_ms"
  echo "rst_high_us = $&rst_high_us"
else
  echo "ovl_mark: no fast restore before the en pulse"
end
set half = "$&half_supply"

* a sample every 10 us from 2 ms covers 50 phases of the 2 kS/s clock. The 20 us after each
* step are left out, because the comparators take up to 20 us to answer a step (row
* ovl_response holds that time for the first one).
linearize v(xfixture.xdut.ota_out) v(xfixture.xdut.rst) v(xfixture.ovl) v(xfixture.xdut.xdetector.edge_low) v(xfixture.xdut.xdetector.edge_high)
let outside = (v(xfixture.xdut.ota_out) lt v(xfixture.xdut.xdetector.edge_low)) | (v(xfixture.xdut.ota_out) gt v(xfixture.xdut.xdetector.edge_high))
let answering = ((time ge 3m) & (time lt 3.02m)) | ((time ge 63m) & (time lt 63.02m))
let spoiled = (outside | (v(xfixture.xdut.rst) gt $half)) & (time ge 2m) & (answering lt 0.5)
let rst_high = (v(xfixture.xdut.rst) gt $half) & (time ge 2m)
let unmarked = spoiled & (v(xfixture.ovl) lt $half)
let spoiled_samples = mean(spoiled)*length(spoiled)
let rst_samples = mean(rst_high)*length(rst_high)
let unmarked_samples = mean(unmarked)*length(unmarked)
if rst_samples < 10
  echo "ovl_mark: rst was high for fewer than ten samples"
  quit 1
end
echo "spoiled_samples = $&spoiled_samples"
echo "rst_samples = $&rst_samples"
echo "unmarked_samples = $&unmarked_samples"
.endc
.end
