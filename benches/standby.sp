subhertzbioamp standby: supply current with en low, without and with the ibias sink
.include ../spice/bioamp.spice
.include fixture.inc

.param sink=0
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vref vref 0 0.8
vsp sp vref dc 0
vsn sn vref dc 0

xfixture vdd vdda sp sn vref out hold fixture code=7 enable=0 sink={sink}

.save i(vdd) @r.xfixture.xpins.rshunt[i] @i.xfixture.xpins.ibias[current]

.control
let standby_na = 0
let standby_with_sink_na = 0

tran 1u 1.5m
meas tran supply_off avg i(vdd) from=0.5m to=1.5m
let pin = @r.xfixture.xpins.rshunt[i] + @i.xfixture.xpins.ibias[current]
meas tran pin_off avg pin from=0.5m to=1.5m
let standby_na = -supply_off*1e9
if standby_na <= 0
  echo "standby: no supply current measured"
  quit 1
end

alterparam sink=1
reset
tran 1u 1.5m
meas tran supply_sink avg i(vdd) from=0.5m to=1.5m
let pin = @r.xfixture.xpins.rshunt[i] + @i.xfixture.xpins.ibias[current]
meas tran pin_sink avg pin from=0.5m to=1.5m
let standby_with_sink_na = pin_sink*1e9
if standby_with_sink_na <= 0
  echo "standby: no current through ibias with the sink on"
  quit 1
end

echo "standby_na = $&standby_na"
echo "standby_with_sink_na = $&standby_with_sink_na"
.endc
.end
