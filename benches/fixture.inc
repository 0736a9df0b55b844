* half-cell offset behind the skin and gel impedance
.subckt electrode source pin offset=0 noisy=1
voffset source mid dc {offset}
rskin mid pin 51k noisy={noisy}
cskin mid pin 47n
.ends

* kit transmission gate onto 2 pF, emptied to vss in every hold phase
.subckt adc out hold vdd vss sample sample_b reset
xsample_n out sample hold vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsample_p out sample_b hold vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset hold reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold1 hold vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xhold2 hold vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends

* 100 nA reference sink, en, fast and the trim code through 1 kohm, and the
* microcontroller's input on ovl. en sits at enable, moves to enable_mid at
* en_first and to enable_last at en_second. fast is low through the operating
* point and rises to fast_on at 1 ms, because a dc solution can place the
* detector's latches in a restore that no supply ramp would reach.
.subckt pins ibias en trim3 trim2 trim1 trim0 fast ovl code=7 enable=1 sink=1 fast_on=1
+ enable_mid=enable enable_last=enable en_first=1 en_second=2
ibias ibias 0 dc {sink*100n}
rshunt ibias 0 1g
ven en_drive 0 pwl(0 {enable*vdd} {en_first} {enable*vdd} {en_first+10n} {enable_mid*vdd}
+ {en_second} {enable_mid*vdd} {en_second+10n} {enable_last*vdd})
ren en_drive en 1k
vtrim3 trim3_drive 0 dc {vdd*(floor(code/8)-2*floor(code/16))}
rtrim3 trim3_drive trim3 1k
vtrim2 trim2_drive 0 dc {vdd*(floor(code/4)-2*floor(code/8))}
rtrim2 trim2_drive trim2 1k
vtrim1 trim1_drive 0 dc {vdd*(floor(code/2)-2*floor(code/4))}
rtrim1 trim1_drive trim1 1k
vtrim0 trim0_drive 0 dc {vdd*(code-2*floor(code/2))}
rtrim0 trim0_drive trim0 1k
vfast fast_drive 0 pwl(0 0 1m 0 1.00001m {vdd*fast_on})
rfast fast_drive fast 1k
covl ovl 0 5p
.ends

* sp and sn are the signal ends of the electrode pair, returned to the body at vref.
* clocked=0 holds the sampling switch closed and the reset switch open.
.subckt fixture vdd vdda sp sn vref out hold code=7 enable=1 clocked=1 noisy=1 sink=1 fast_on=1
+ enable_mid=enable enable_last=enable en_first=1 en_second=2
xdut vdd 0 elp eln vref ibias en trim3 trim2 trim1 trim0 out fast ovl bioamp
xelectrode_p sp elp electrode offset=0.05 noisy={noisy}
xelectrode_n sn eln electrode offset=-0.05 noisy={noisy}

xpins ibias en trim3 trim2 trim1 trim0 fast ovl pins code={code} enable={enable} sink={sink}
+ fast_on={fast_on} enable_mid={enable_mid} enable_last={enable_last} en_first={en_first} en_second={en_second}

* 2 kS/s, 50 % duty, 10 ns edges through 1 kohm, reset kept 100 ns clear of sampling
vsample sample_drive 0 pulse({vdd*(1-clocked)} {vdd} 0 10n 10n 249.99u 500u)
rsample sample_drive sample 1k
vsample_b sample_b_drive 0 pulse({vdd*clocked} 0 0 10n 10n 249.99u 500u)
rsample_b sample_b_drive sample_b 1k
vreset reset_drive 0 pulse(0 {vdd*clocked} 250.1u 10n 10n 249.69u 500u)
rreset reset_drive reset 1k
xadc out hold vdda 0 sample sample_b reset adc
.ends
