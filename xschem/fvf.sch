v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {m1: lvt follower, body on out in an isolated p-well.
w/l = 8, deep in weak inversion at 0.25 uA, so vgs1 stays low
and ota_out can fall to vref - 0.4 V at ss before out reaches vss.
l 4 um for gain} 330 -600 0 0 0.2 0.2 {}
T {no p-well diode on out: the kit's pw2dn model has rs of 9e-10 ohm,
and with its anode off ground the roundoff current (0.2 uA and up)
gives a false operating point} 330 -470 0 0 0.2 0.2 {}
T {m2: thick oxide for the 0.8 V of vgs at ff 70 C.
0.42 um / 6 um: x sits at 0.99 V at ff, so the output goes flat
only above vref + 0.46 V there (gain 0.98 up to vref + 0.36 V).
x stays below 1.14 V at ss,
0.3 V under the source's limit} 330 -310 0 0 0.2 0.2 {}
T {m2 gate is a port of its own, tied to ifvf
by the macro, so the stability bench breaks
the loop there} 330 -200 0 0 0.2 0.2 {}
T {cc: 17 units of 10 um x 10 um (3.5 pF, 3.1 pF
at low capacitance) sets the dominant pole at x,
crossover near gm2 / (2 pi cc) = 120 kHz} 20 -130 0 0 0.2 0.2 {}
T {vdd ties only the deep n-well under m1, which the model leaves out} 40 -770 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -720 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -690 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -650 0 0 {name=p3 lab=in}
C {devices/opin.sym} 180 -720 0 0 {name=p4 lab=out}
C {devices/ipin.sym} 180 -690 0 0 {name=p5 lab=ifvf}
C {devices/ipin.sym} 180 -650 0 0 {name=p16 lab=gate}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 -560 0 0 {name=M1
L=4
W=32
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
C {devices/lab_pin.sym} 220 -560 0 0 {name=p6 lab=in}
C {devices/lab_pin.sym} 260 -590 0 1 {name=p7 lab=ifvf}
C {devices/lab_pin.sym} 260 -530 0 1 {name=p8 lab=out}
C {devices/lab_pin.sym} 260 -560 0 1 {name=p9 lab=out}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 -280 0 0 {name=M2
L=6
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -280 0 0 {name=p12 lab=gate}
C {devices/lab_pin.sym} 260 -310 0 1 {name=p13 lab=out}
C {devices/lab_pin.sym} 260 -250 0 1 {name=p14 lab=vss}
C {devices/lab_pin.sym} 260 -280 0 1 {name=p15 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 -200 0 0 {name=Cc[16:0] model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 -230 0 0 {name=p18 lab=ifvf}
C {devices/lab_pin.sym} 60 -170 0 0 {name=p19 lab=vss}
