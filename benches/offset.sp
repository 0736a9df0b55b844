subhertzbioamp offset: OTA output offset from vref at the operating point
.include ../spice/bioamp.spice
.include fixture.inc

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vref vref 0 0.8
vsp sp vref 0
vsn sn vref 0

xfixture vdd vdda sp sn vref out hold fixture code=7 clocked=0

.control
op
let offset = 1000*(v(xfixture.xdut.ota_out) - v(vref))
let offset_magnitude = abs(offset)
echo "ota_offset_mv = $&offset_magnitude"
echo "ota_offset_signed_mv = $&offset"
.endc
.end
