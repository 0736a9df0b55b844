subhertzbioamp noise: input-referred noise from 1 Hz to 500 Hz
.include ../spice/bioamp.spice
.include fixture.inc

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vref vref 0 0.8
vsp sp vref dc 0 ac 1
vsn sn vref dc 0

* electrode resistors noiseless, the figure is the amplifier's
xfixture vdd vdda sp sn vref out hold fixture code=7 clocked=0 noisy=0

.control
noise v(out) vsp dec 50 1 500
setplot noise2
let vin_uvrms = inoise_total*1e6
let vout_uvrms = onoise_total*1e6
echo "vin_uvrms = $&vin_uvrms"
echo "vout_uvrms = $&vout_uvrms"
.endc
.end
