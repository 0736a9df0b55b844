v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/draw.py from xschem/sizes.json: edit those and run make schematics} -60 -500 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -250 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -200 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -300 -150 0 0 {name=p4 lab=en}
C {devices/ipin.sym} -300 -100 0 0 {name=p5 lab=trim3}
C {devices/ipin.sym} -300 -50 0 0 {name=p6 lab=trim2}
C {devices/ipin.sym} -300 0 0 0 {name=p7 lab=trim1}
C {devices/ipin.sym} -300 50 0 0 {name=p8 lab=trim0}
C {devices/opin.sym} -300 100 0 0 {name=p9 lab=tail}
C {devices/opin.sym} -300 150 0 0 {name=p10 lab=vcn}
C {devices/opin.sym} -300 200 0 0 {name=p11 lab=vcp}
C {devices/opin.sym} -300 250 0 0 {name=p12 lab=ifvf}
C {devices/opin.sym} -300 300 0 0 {name=p13 lab=en_b}
C {devices/opin.sym} -300 350 0 0 {name=p14 lab=rst}
C {devices/ipin.sym} -300 400 0 0 {name=p15 lab=restore}
C {devices/ipin.sym} -300 450 0 0 {name=p16 lab=restore_b}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=MR[3:0]
L=4
W=1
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
C {devices/lab_pin.sym} 120 -270 0 1 {name=l17 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l19 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {reference diode, 4 units of 25 nA
long channel for matching} 40 -250 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MT[32:0]
L=4
W=1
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
C {devices/lab_pin.sym} 120 30 0 1 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 0 0 0 {name=l23 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 120 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {tail, 33 fixed units (0.825 uA)} 40 50 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MT0
L=4
W=1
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
C {devices/lab_pin.sym} 920 30 0 1 {name=l25 sig_type=std_logic lab=branch0}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l27 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 920 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {trim bit 0, 1 unit} 840 50 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MS0
L=0.5
W=1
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
C {devices/lab_pin.sym} 920 330 0 1 {name=l29 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 270 0 1 {name=l30 sig_type=std_logic lab=branch0}
C {devices/lab_pin.sym} 880 300 0 0 {name=l31 sig_type=std_logic lab=trim0_b}
C {devices/lab_pin.sym} 920 300 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {series switch, on with the bit high} 840 350 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MIP0
L=0.5
W=1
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
C {devices/lab_pin.sym} 920 630 0 1 {name=l33 sig_type=std_logic lab=trim0_b}
C {devices/lab_pin.sym} 920 570 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 600 0 0 {name=l35 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 920 600 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {local inverter} 840 650 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 850 0 0 {name=MIN0
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 820 0 1 {name=l37 sig_type=std_logic lab=trim0_b}
C {devices/lab_pin.sym} 920 880 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 850 0 0 {name=l39 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 920 850 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MT1[1:0]
L=4
W=1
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
C {devices/lab_pin.sym} 1720 30 0 1 {name=l41 sig_type=std_logic lab=branch1}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l43 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {trim bit 1, 2 units} 1640 50 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 300 0 0 {name=MS1
L=0.5
W=1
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
C {devices/lab_pin.sym} 1720 330 0 1 {name=l45 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l46 sig_type=std_logic lab=branch1}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l47 sig_type=std_logic lab=trim1_b}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 600 0 0 {name=MIP1
L=0.5
W=1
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
C {devices/lab_pin.sym} 1720 630 0 1 {name=l49 sig_type=std_logic lab=trim1_b}
C {devices/lab_pin.sym} 1720 570 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l51 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 1720 600 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 850 0 0 {name=MIN1
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 820 0 1 {name=l53 sig_type=std_logic lab=trim1_b}
C {devices/lab_pin.sym} 1720 880 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 850 0 0 {name=l55 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 1720 850 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MT2[3:0]
L=4
W=1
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
C {devices/lab_pin.sym} 2520 30 0 1 {name=l57 sig_type=std_logic lab=branch2}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l59 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {trim bit 2, 4 units} 2440 50 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 300 0 0 {name=MS2
L=0.5
W=1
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
C {devices/lab_pin.sym} 2520 330 0 1 {name=l61 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2520 270 0 1 {name=l62 sig_type=std_logic lab=branch2}
C {devices/lab_pin.sym} 2480 300 0 0 {name=l63 sig_type=std_logic lab=trim2_b}
C {devices/lab_pin.sym} 2520 300 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2500 600 0 0 {name=MIP2
L=0.5
W=1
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
C {devices/lab_pin.sym} 2520 630 0 1 {name=l65 sig_type=std_logic lab=trim2_b}
C {devices/lab_pin.sym} 2520 570 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2480 600 0 0 {name=l67 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 2520 600 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 850 0 0 {name=MIN2
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 820 0 1 {name=l69 sig_type=std_logic lab=trim2_b}
C {devices/lab_pin.sym} 2520 880 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2480 850 0 0 {name=l71 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 2520 850 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3300 0 0 0 {name=MT3[7:0]
L=4
W=1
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
C {devices/lab_pin.sym} 3320 30 0 1 {name=l73 sig_type=std_logic lab=branch3}
C {devices/lab_pin.sym} 3320 -30 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l75 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 3320 0 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {trim bit 3, 8 units} 3240 50 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 300 0 0 {name=MS3
L=0.5
W=1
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
C {devices/lab_pin.sym} 3320 330 0 1 {name=l77 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 3320 270 0 1 {name=l78 sig_type=std_logic lab=branch3}
C {devices/lab_pin.sym} 3280 300 0 0 {name=l79 sig_type=std_logic lab=trim3_b}
C {devices/lab_pin.sym} 3320 300 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3300 600 0 0 {name=MIP3
L=0.5
W=1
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
C {devices/lab_pin.sym} 3320 630 0 1 {name=l81 sig_type=std_logic lab=trim3_b}
C {devices/lab_pin.sym} 3320 570 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3280 600 0 0 {name=l83 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 3320 600 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 850 0 0 {name=MIN3
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 820 0 1 {name=l85 sig_type=std_logic lab=trim3_b}
C {devices/lab_pin.sym} 3320 880 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3280 850 0 0 {name=l87 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 3320 850 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -300 0 0 {name=MF[9:0]
L=4
W=1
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
C {devices/lab_pin.sym} 4120 -270 0 1 {name=l89 sig_type=std_logic lab=ifvf}
C {devices/lab_pin.sym} 4120 -330 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4080 -300 0 0 {name=l91 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 4120 -300 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {follower source, 10 units (0.25 uA)} 4040 -250 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 4100 0 0 0 {name=MN[1:0]
L=4
W=1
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
C {devices/lab_pin.sym} 4120 30 0 1 {name=l93 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 4120 -30 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4080 0 0 0 {name=l95 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 4120 0 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {vcn branch, 2 units (50 nA)} 4040 50 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 300 0 0 {name=MC1
L=4
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4120 270 0 1 {name=l97 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 4120 330 0 1 {name=l98 sig_type=std_logic lab=vcn_mid}
C {devices/lab_pin.sym} 4080 300 0 0 {name=l99 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 4120 300 0 1 {name=l100 sig_type=std_logic lab=vss}
T {replica of the ota nmos cascode
at a tenth of its current} 4040 350 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 600 0 0 {name=MC2
L=4
W=24
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4120 570 0 1 {name=l101 sig_type=std_logic lab=vcn_mid}
C {devices/lab_pin.sym} 4120 630 0 1 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4080 600 0 0 {name=l103 sig_type=std_logic lab=vcn_mid}
C {devices/lab_pin.sym} 4120 600 0 1 {name=l104 sig_type=std_logic lab=vss}
T {diode in weak inversion, sets the ota
folding nodes near 0.4 V} 4040 650 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4900 300 0 0 {name=MP2
L=16
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4920 330 0 1 {name=l105 sig_type=std_logic lab=vcp_mid}
C {devices/lab_pin.sym} 4920 270 0 1 {name=l106 sig_type=std_logic lab=vcp_mid2}
C {devices/lab_pin.sym} 4880 300 0 0 {name=l107 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 4920 300 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4900 0 0 0 {name=MP3
L=16
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4920 30 0 1 {name=l109 sig_type=std_logic lab=vcp_mid2}
C {devices/lab_pin.sym} 4920 -30 0 1 {name=l110 sig_type=std_logic lab=vcp_mid3}
C {devices/lab_pin.sym} 4880 0 0 0 {name=l111 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 4920 0 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4900 -300 0 0 {name=MP4
L=16
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4920 -270 0 1 {name=l113 sig_type=std_logic lab=vcp_mid3}
C {devices/lab_pin.sym} 4920 -330 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4880 -300 0 0 {name=l115 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 4920 -300 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {stack in triode under the replica, holds the ota load
0.35 V to 0.45 V from vdd, tracking its Vdsat
Low Voltage Circuit Design Techniques,
section Self-Cascode Composite Transistor} 4840 -250 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4900 600 0 0 {name=MP1
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4920 630 0 1 {name=l117 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 4920 570 0 1 {name=l118 sig_type=std_logic lab=vcp_mid}
C {devices/lab_pin.sym} 4880 600 0 0 {name=l119 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 4920 600 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {replica of the ota pmos cascode
at a tenth of its current} 4840 650 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 900 0 0 {name=MK1
L=4
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4920 870 0 1 {name=l121 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 4920 930 0 1 {name=l122 sig_type=std_logic lab=vcp_sink}
C {devices/lab_pin.sym} 4880 900 0 0 {name=l123 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 4920 900 0 1 {name=l124 sig_type=std_logic lab=vss}
T {copy of the vcn stack, sinks 50 nA} 4840 950 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 1200 0 0 {name=MK2
L=4
W=24
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4920 1170 0 1 {name=l125 sig_type=std_logic lab=vcp_sink}
C {devices/lab_pin.sym} 4920 1230 0 1 {name=l126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4880 1200 0 0 {name=l127 sig_type=std_logic lab=vcn_mid}
C {devices/lab_pin.sym} 4920 1200 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5700 -300 0 0 {name=MUB
L=0.5
W=1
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
C {devices/lab_pin.sym} 5720 -270 0 1 {name=l129 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 5720 -330 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5680 -300 0 0 {name=l131 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 5720 -300 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {disable, en low pulls every pmos gate line
to vdd and every nmos gate line to vss} 5640 -250 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 5700 0 0 0 {name=MUP
L=0.5
W=1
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
C {devices/lab_pin.sym} 5720 30 0 1 {name=l133 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 5720 -30 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5680 0 0 0 {name=l135 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 5720 0 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5700 300 0 0 {name=MDN
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5720 270 0 1 {name=l137 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 5720 330 0 1 {name=l138 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5680 300 0 0 {name=l139 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 5720 300 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5700 600 0 0 {name=MDM
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5720 570 0 1 {name=l141 sig_type=std_logic lab=vcn_mid}
C {devices/lab_pin.sym} 5720 630 0 1 {name=l142 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5680 600 0 0 {name=l143 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 5720 600 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5700 900 0 0 {name=MIPE
L=0.5
W=1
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
C {devices/lab_pin.sym} 5720 930 0 1 {name=l145 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 5720 870 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5680 900 0 0 {name=l147 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 5720 900 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {local inverter} 5640 950 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 5700 1150 0 0 {name=MINE
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5720 1120 0 1 {name=l149 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 5720 1180 0 1 {name=l150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5680 1150 0 0 {name=l151 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 5720 1150 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6500 -300 0 0 {name=MTD[3:0]
L=20
W=0.5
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
C {devices/lab_pin.sym} 6520 -270 0 1 {name=l153 sig_type=std_logic lab=delay,delay_1,delay_2,delay_3}
C {devices/lab_pin.sym} 6520 -330 0 1 {name=l154 sig_type=std_logic lab=delay_1,delay_2,delay_3,vdd}
C {devices/lab_pin.sym} 6480 -300 0 0 {name=l155 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 6520 -300 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {timer source, 4 in series, about 1 nA
runs from bias start on: first into cd, then into the clamp,
so the supply current takes no step when the timer ends} 6440 -250 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6500 0 0 0 {name=CD model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 6500 -30 0 1 {name=l157 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 6500 30 0 1 {name=l158 sig_type=std_logic lab=vss}
T {about 0.4 pF, reaches the trip point near 0.35 V
about 125 us after en rises at tt} 6440 50 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 6500 300 0 0 {name=MDC
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 6520 270 0 1 {name=l159 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 6520 330 0 1 {name=l160 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6480 300 0 0 {name=l161 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 6520 300 0 1 {name=l162 sig_type=std_logic lab=vss}
T {clears the delay while en is low} 6440 350 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 6500 600 0 0 {name=MDK[1:0]
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 6520 570 0 1 {name=l163 sig_type=std_logic lab=delay,clamp_1}
C {devices/lab_pin.sym} 6520 630 0 1 {name=l164 sig_type=std_logic lab=clamp_1,vss}
C {devices/lab_pin.sym} 6480 600 0 0 {name=l165 sig_type=std_logic lab=delay,clamp_1}
C {devices/lab_pin.sym} 6520 600 0 1 {name=l166 sig_type=std_logic lab=vss}
T {clamp, two copies of MRC as diodes:
holds the delay near twice the trip point and sinks the timer current} 6440 650 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 7300 0 0 0 {name=MRC
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 7320 -30 0 1 {name=l167 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 7320 30 0 1 {name=l168 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7280 0 0 0 {name=l169 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 7320 0 0 1 {name=l170 sig_type=std_logic lab=vss}
T {trip device, discharges rst once the delay passes its threshold.
rst is held high by its capacitance after en rises,
so no inverter draws crowbar current at the trip} 7240 50 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 7300 300 0 0 {name=MRU
L=0.5
W=1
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
C {devices/lab_pin.sym} 7320 330 0 1 {name=l171 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 7320 270 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7280 300 0 0 {name=l173 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 7320 300 0 1 {name=l174 sig_type=std_logic lab=vdd}
T {charges rst while en is low} 7240 350 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 8100 -300 0 0 {name=MRD
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 8120 -330 0 1 {name=l175 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 8120 -270 0 1 {name=l176 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 8080 -300 0 0 {name=l177 sig_type=std_logic lab=restore}
C {devices/lab_pin.sym} 8120 -300 0 1 {name=l178 sig_type=std_logic lab=vss}
T {clears the delay while the detector restores,
so the timer starts again when it lets go} 8040 -250 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 8100 0 0 0 {name=MRR
L=0.5
W=1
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
C {devices/lab_pin.sym} 8120 30 0 1 {name=l179 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 8120 -30 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 8080 0 0 0 {name=l181 sig_type=std_logic lab=restore_b}
C {devices/lab_pin.sym} 8120 0 0 1 {name=l182 sig_type=std_logic lab=vdd}
T {charges rst while the detector restores, beside MRU} 8040 50 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8100 300 0 0 {name=CPOR model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 8100 270 0 1 {name=l183 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 8100 330 0 1 {name=l184 sig_type=std_logic lab=rst}
T {power-on reset: about 0.4 pF against the 30 fF on rst as drawn, so a fast
rise of en, or en tied to a 10 us supply ramp, takes rst to 0.93 vdd.
It couples in proportion to en's slope, so a supply ramp of 300 us or
slower lifts rst too little for the reset switches to centre the inputs.
At 0.87 vdd (0.2 pF) the lvt reset switches barely conducted at ss, 0 C,
1.62 V and low passives, and the output woke 0.4 V off.
MRC lets go of it once the delay has charged. Tied to en, not vdd,
because on vdd the charge it returns at the trip stepped the
bias current past the start-up bench's 2 % for 170 us} 8040 350 0 0 0.22 0.22 {}
