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
* integrals kept as squares, so a device with negative noise power shows its sign
set sqrnoise
* a decade sweep ends at its last point below the stop frequency, which most densities
* put several hertz short of 500 Hz. 485 points a decade end at 499.999 Hz.
noise v(out) vsp dec 485 1 500 1
setplot noise2
let vin_uvrms = sqrt(inoise_total)*1e6
let vout_uvrms = sqrt(onoise_total)*1e6
echo "vin_uvrms = $&vin_uvrms"
echo "vout_uvrms = $&vout_uvrms"

* device totals, largest first. ngspice can't list its vectors and reads brackets in a name
* as an index, so the names and values are taken from a printout of the plot.
print all > contributions.txt
set listing = "sort -g -r -k 3 contributions.txt | grep -e '^inoise_total[.]m[.].*[.]msky130_fd_pr__[a-z0-9_]* ' -e '^inoise_total_[rd][.]' | grep -v -e '_1overf ' -e '_thermal ' -e '_id ' -e '_rs '"
set devices = ( `$listing | cut -d ' ' -f 1 | sed -e 's/^inoise_total[._]//'` )
set powers = ( `$listing | cut -d ' ' -f 3` )
if $#devices < 10
  echo "noise: only $#devices device contributions found"
  quit 1
end

let rank = 0
let least = inoise_total
let faults = 0
echo "share of the input-referred noise power, ten largest and the least:"
foreach device $devices
  let rank = rank + 1
  let power = $powers[$&rank]
  let share = 100*power/inoise_total
  if rank <= 10
    echo "  $&share % $device"
  end
  if power < least
    let least = power
    set least_device = $device
  end
  if power >= 0
  else
    echo "noise: $device has a negative or undefined contribution ($&power V2)"
    let faults = faults + 1
  end
end
let share = 100*least/inoise_total
echo "  $&share % $least_device"
if faults > 0
  quit 1
end
.endc
.end
