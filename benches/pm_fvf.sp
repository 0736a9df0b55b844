subhertzbioamp pm_fvf: follower loop gain at the m2 gate by tian's two injections
.include ../spice/bioamp.spice
.include fixture.inc
.include blocks.inc

vdd vdd 0 {vdd}
vref vref 0 0.8
vin in 0 0.8

* bias cell as the fixture drives it, code 7
xbias vdd 0 ibias en trim3 trim2 trim1 trim0 tail vcn vcp x en_b rst restore restore_b bias
xpins ibias en trim3 trim2 trim1 trim0 fast ovl pins code=7
xdetector vdd 0 ibias en en_b fast in vref rst ovl restore restore_b detector

* ota tail held near its operating level
vtail tail 0 1.2

xfvf vdd 0 in out x gate fvf
cw_ifvf x 0 10f
cw_out out 0 20f

* sampling switch closed onto the 2 pF
vsample sample 0 {vdd}
vsample_b sample_b 0 0
vreset reset 0 0
xadc out hold vdd 0 sample sample_b reset adc

* probes across the loop's break, x side to gate side
vprobe gate x dc 0 ac 1
iprobe 0 x dc 0 ac 0

.control
* follower gain and level shift with the loop closed
op
let level_shift = v(out) - v(in)
alter vin acmag=1
alter vprobe acmag=0
ac lin 1 10 10
let follower_gain = mag(v(out)/v(in))
alter vin acmag=0

* voltage injection, then current injection
alter vprobe acmag=1
ac dec 40 1 100meg
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 100meg

let voltage_ratio = -ac2.v(x)/ac2.v(gate)
let current_ratio = (1 + i(vprobe))/(-i(vprobe))
let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let loop_mag = mag(loop)
let loop_phase = cph(loop)*180/pi
let loop_dc = loop_mag[0]
if loop_dc <= 1
  echo "pm_fvf: loop gain below 1 at 1 Hz, no crossover"
  quit 1
end
let f_cross = -1
let phase_cross = 1e9
meas ac f_cross when loop_mag=1 fall=1
if f_cross <= 0
  echo "pm_fvf: no crossover"
  quit 1
end
meas ac phase_cross find loop_phase at=f_cross
if phase_cross > 360
  echo "pm_fvf: no phase at the crossover"
  quit 1
end
let pm = 180 + phase_cross
let loop_dc_db = 20*log10(loop_dc)
let follower_gain_db = 20*log10(ac1.follower_gain)
let level_shift = op1.level_shift
echo "pm_deg = $&pm"
echo "f_cross_hz = $&f_cross"
echo "loop_dc_db = $&loop_dc_db"
echo "follower_gain_db = $&follower_gain_db"
echo "level_shift_v = $&level_shift"
quit 0
.endc
.end
