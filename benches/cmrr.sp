subhertzbioamp cmrr: differential against common-mode gain at 50 Hz
.include ../spice/bioamp.spice
.include fixture.inc

.param common=0
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vref vref 0 0.8
vsp sp vref dc 0 ac 0.5
vsn sn vref dc 0 ac 0.5 {180*(1-common)}

xfixture vdd vdda sp sn vref out hold fixture code=7 clocked=0

* each gain is taken over its own input, v(sp)-v(sn) in the first run and
* (v(sp)+v(sn))/2 in the second, because the two drives differ by a factor of 2
.control
ac lin 1 50 50
let differential = mag(v(out)/(v(sp)-v(sn)))
set differential_gain = $&differential
alterparam common=1
reset
ac lin 1 50 50
let common_mode = mag(v(out)/((v(sp)+v(sn))/2))
if $differential_gain <= 0 or common_mode <= 0
  echo "cmrr: a gain was not measured"
  quit 1
end
let differential_db = 20*log10($differential_gain)
let common_mode_db = 20*log10(common_mode)
let cmrr_db = differential_db - common_mode_db
echo "differential_gain_db = $&differential_db"
echo "common_mode_gain_db = $&common_mode_db"
echo "cmrr_db = $&cmrr_db"
.endc
.end
