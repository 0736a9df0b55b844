v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {non-inverting side} 40 -720 0 0 0.4 0.4 {}
T {inverting side} 40 -320 0 0 0.4 0.4 {}
T {cin: 100 units of 10 um x 10 um (about 200 fF each),
gain is a count of units, top plates (c0) on inp} 40 -660 0 0 0.2 0.2 {}
T {cf: one unit} 300 -660 0 0 0.2 0.2 {}
T {pseudo-resistor: two pfets back to back, gates on the outer
terminals, both wells on cp so no well sits on inp or vref.
w 0.42 um, l 0.6 um: the outer p+ junction sets g at ff 70 C
(1.0 pS, f_low 0.88 Hz with a 180 fF cf), and a longer l only
grows the well and slows recovery. below 0.5 um the channel
leaks and f_low climbs past 3 Hz} 520 -720 0 0 0.2 0.2 {}
T {cp and cn are ports for the wells' junctions to the substrate,
which neither the fet model nor the extraction holds. the macro
adds them as coupling_wells (spice/bioamp.spice), sized from the
drawn well of 2.56 um x 2.61 um} 820 -560 0 0 0.2 0.2 {}
T {cin: 100 units, top plates (c0) on inn} 40 -260 0 0 0.2 0.2 {}
T {cf: one unit} 300 -260 0 0 0.2 0.2 {}
T {pseudo-resistor as on the non-inverting side, wells on cn} 520 -320 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -870 0 0 {name=p38 lab=vdd}
C {devices/iopin.sym} 40 -840 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} 40 -810 0 0 {name=p2 lab=elp}
C {devices/iopin.sym} 40 -780 0 0 {name=p3 lab=eln}
C {devices/iopin.sym} 180 -840 0 0 {name=p4 lab=vref}
C {devices/iopin.sym} 180 -810 0 0 {name=p5 lab=inp}
C {devices/iopin.sym} 180 -780 0 0 {name=p6 lab=inn}
C {devices/iopin.sym} 320 -840 0 0 {name=p7 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -560 0 0 {name=Cinp[99:0] model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -590 0 0 {name=p8 lab=inp}
C {devices/lab_pin.sym} 120 -530 0 0 {name=p9 lab=elp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -560 0 0 {name=Cfp model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -590 0 0 {name=p10 lab=inp}
C {devices/lab_pin.sym} 360 -530 0 0 {name=p11 lab=vref}
C {sky130_fd_pr/pfet_01v8.sym} 600 -580 0 0 {name=Mrp1
L=0.6
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -580 0 0 {name=p12 lab=inp}
C {devices/lab_pin.sym} 620 -610 0 1 {name=p13 lab=inp}
C {devices/lab_pin.sym} 620 -550 0 1 {name=p14 lab=cp}
C {devices/lab_pin.sym} 620 -580 0 1 {name=p15 lab=cp}
C {sky130_fd_pr/pfet_01v8.sym} 600 -460 0 0 {name=Mrp2
L=0.6
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -460 0 0 {name=p16 lab=vref}
C {devices/lab_pin.sym} 620 -490 0 1 {name=p17 lab=vref}
C {devices/lab_pin.sym} 620 -430 0 1 {name=p18 lab=cp}
C {devices/lab_pin.sym} 620 -460 0 1 {name=p19 lab=cp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -160 0 0 {name=Cinn[99:0] model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -190 0 0 {name=p22 lab=inn}
C {devices/lab_pin.sym} 120 -130 0 0 {name=p23 lab=eln}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -160 0 0 {name=Cfn model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -190 0 0 {name=p24 lab=inn}
C {devices/lab_pin.sym} 360 -130 0 0 {name=p25 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 600 -180 0 0 {name=Mrn1
L=0.6
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -180 0 0 {name=p26 lab=inn}
C {devices/lab_pin.sym} 620 -210 0 1 {name=p27 lab=inn}
C {devices/lab_pin.sym} 620 -150 0 1 {name=p28 lab=cn}
C {devices/lab_pin.sym} 620 -180 0 1 {name=p29 lab=cn}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=Mrn2
L=0.6
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -60 0 0 {name=p30 lab=out}
C {devices/lab_pin.sym} 620 -90 0 1 {name=p31 lab=out}
C {devices/lab_pin.sym} 620 -30 0 1 {name=p32 lab=cn}
C {devices/lab_pin.sym} 620 -60 0 1 {name=p33 lab=cn}
T {reset switches, lvt for 0.8 V passed from a 1.62 V gate at ss 0 C.
body on vref in an isolated p-well over a deep n-well on vdd, which the
model leaves out. a junction to the substrate would draw about 70 fA from
inp and inn at ff 70 C and move them 90 mV off vref through the
pseudo-resistors. on vref the junctions sit near zero bias.
w 0.42 um, minimum drains on inp and inn (ad 0.12 um2, pd 1.42 um)} 1100 -720 0 0 0.2 0.2 {}
T {s1: inp to vref on rst} 1100 -620 0 0 0.2 0.2 {}
T {s2: inn to out across cf on rst,
the ota stores its offset in unity gain} 1100 -220 0 0 0.2 0.2 {}
T {s3: out to vref on en_b} 1100 -20 0 0 0.2 0.2 {}
C {devices/ipin.sym} 320 -810 0 0 {name=p36 lab=rst}
C {devices/ipin.sym} 320 -780 0 0 {name=p37 lab=en_b}
C {devices/iopin.sym} 180 -870 0 0 {name=p39 lab=cp}
C {devices/iopin.sym} 320 -870 0 0 {name=p44 lab=cn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 -540 0 0 {name=S1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -540 0 0 {name=p40 lab=rst}
C {devices/lab_pin.sym} 1180 -570 0 1 {name=p41 lab=inp}
C {devices/lab_pin.sym} 1180 -510 0 1 {name=p42 lab=vref}
C {devices/lab_pin.sym} 1180 -540 0 1 {name=p43 lab=vref}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 -140 0 0 {name=S2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -140 0 0 {name=p50 lab=rst}
C {devices/lab_pin.sym} 1180 -170 0 1 {name=p51 lab=inn}
C {devices/lab_pin.sym} 1180 -110 0 1 {name=p52 lab=out}
C {devices/lab_pin.sym} 1180 -140 0 1 {name=p53 lab=vref}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 60 0 0 {name=S3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 60 0 0 {name=p60 lab=en_b}
C {devices/lab_pin.sym} 1180 30 0 1 {name=p61 lab=out}
C {devices/lab_pin.sym} 1180 90 0 1 {name=p62 lab=vref}
C {devices/lab_pin.sym} 1180 60 0 1 {name=p63 lab=vref}
