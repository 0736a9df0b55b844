subhertzbioamp idd: supply current at mid code, from a transient
.include ../spice/bioamp.spice
.include fixture.inc

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vref vref 0 0.8
vsp sp vref dc 0
vsn sn vref dc 0

xfixture vdd vdda sp sn vref out hold fixture code=7

.control
tran 1u 1.5m
meas tran idd_mean avg i(vdd) from=0.5m to=1.5m
let idd_ua = -idd_mean*1e6
if idd_ua <= 0
  echo "idd: no supply current measured"
  quit 1
end
echo "idd_ua = $&idd_ua"
.endc
.end
