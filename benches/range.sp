subhertzbioamp range: larger 40 Hz tones through the electrodes, sampled at 2 kS/s
.include ../spice/bioamp.spice
.include fixture.inc

* differential mVpp, set by signoff's at
.param amplitude=6

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vref vref 0 0.8

* a quarter of the peak-to-peak value on each electrode. The tone is zero through the
* operating point and rises to its cosine peak in 1 us, so the coupling capacitors
* settle with ota_out at vref.
bsp sp vref v = {amplitude*0.25e-3}*cos(2*pi*40*time)*min(time/1u, 1)
bsn sn vref v = {-amplitude*0.25e-3}*cos(2*pi*40*time)*min(time/1u, 1)

xfixture vdd vdda sp sn vref out hold fixture code=7

.save v(hold) v(xfixture.xdut.ota_out) v(vref)

.control
tran 2u 125m 0 10u
if length(time) < 1000
  echo "range: transient did not finish"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata tran.txt v(hold) v(xfixture.xdut.ota_out) v(vref)
.endc
.end
