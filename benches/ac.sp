subhertzbioamp ac: gain and band edges from the electrode pair to the follower output
.include ../spice/bioamp.spice
.include fixture.inc
.include blocks.inc

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vref vref 0 0.8
vsp sp vref dc 0 ac 0.5
vsn sn vref dc 0 ac 0.5 180

* sampling switch held closed, so the 2 pF loads the follower
xfixture vdd vdda sp sn vref out hold fixture code=7 clocked=0

.control
ac dec 40 1e-6 1meg
let gain = vdb(out)
let gain_100 = -1e9
let f_low = -1
let f_high = -1
meas ac gain_100 find gain at=100
if gain_100 < 0
  echo "ac: no gain at 100 Hz"
  quit 1
end
let corner_level = gain_100 - 3
meas ac f_low when gain=corner_level rise=1
meas ac f_high when gain=corner_level fall=last
if f_low <= 0 or f_high <= 100
  echo "ac: a band edge was not found"
  quit 1
end
echo "gain_db = $&gain_100"
echo "f_low_hz = $&f_low"
echo "f_high_hz = $&f_high"
.endc
.end
