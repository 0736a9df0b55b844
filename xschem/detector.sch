v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/draw.py from xschem/sizes.json: edit those and run make schematics} -60 -700 0 0 0.25 0.25 {}
T {overload detector for fast restore: window comparators on ota_out, dwell timer, restore gate} -60 -650 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -500 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -450 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -400 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -300 -350 0 0 {name=p4 lab=en}
C {devices/ipin.sym} -300 -300 0 0 {name=p5 lab=en_b}
C {devices/ipin.sym} -300 -250 0 0 {name=p6 lab=fast}
C {devices/ipin.sym} -300 -200 0 0 {name=p7 lab=in}
C {devices/ipin.sym} -300 -150 0 0 {name=p8 lab=vref}
C {devices/ipin.sym} -300 -100 0 0 {name=p9 lab=rst}
C {devices/opin.sym} -300 -50 0 0 {name=p10 lab=ovl}
C {devices/opin.sym} -300 0 0 0 {name=p11 lab=restore}
C {devices/opin.sym} -300 50 0 0 {name=p12 lab=restore_b}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=MEL[2:0]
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
C {devices/lab_pin.sym} 120 -270 0 1 {name=l13 sig_type=std_logic lab=edge_low,mel_1,mel_2}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l14 sig_type=std_logic lab=mel_1,mel_2,vdd}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l15 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {3 bias units in series, about 8 nA} 40 -250 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MEH[2:0]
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
C {devices/lab_pin.sym} 920 -270 0 1 {name=l17 sig_type=std_logic lab=edge_high,meh_1,meh_2}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l18 sig_type=std_logic lab=meh_1,meh_2,vdd}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l19 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=MLR
L=10
W=1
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
C {devices/lab_pin.sym} 120 -30 0 1 {name=l21 sig_type=std_logic lab=edge_low}
C {devices/lab_pin.sym} 120 30 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 0 0 0 {name=l23 sig_type=std_logic lab=edge_low}
C {devices/lab_pin.sym} 120 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {low edge: lvt like the follower's m1, at about 11 times its current density,
so it sits 30 mV to 45 mV above the follower's low clip (m1's vgs)
and below vref - 0.3 V at every corner. Also the nmos bias line.
1 um / 10 um: at 0.55 um / 4 um its threshold spread 3.7 mV
and the low edge sat 14 mV from the clip at ff} 40 50 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=MHR1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l25 sig_type=std_logic lab=edge_high}
C {devices/lab_pin.sym} 920 30 0 1 {name=l26 sig_type=std_logic lab=edge_mid}
C {devices/lab_pin.sym} 880 0 0 0 {name=l27 sig_type=std_logic lab=edge_high}
C {devices/lab_pin.sym} 920 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {high edge: m1 and m2 of the follower stacked, each at a lower
current density, so it tracks the high clip (vgs1 + vgs2)
60 mV to 110 mV below it and stays above vref + 0.3 V} 840 50 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 300 0 0 {name=MHR2
L=10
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
C {devices/lab_pin.sym} 920 270 0 1 {name=l29 sig_type=std_logic lab=edge_mid}
C {devices/lab_pin.sym} 920 330 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 300 0 0 {name=l31 sig_type=std_logic lab=edge_mid}
C {devices/lab_pin.sym} 920 300 0 1 {name=l32 sig_type=std_logic lab=vss}
T {thick oxide like m2} 840 350 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=MLT[2:0]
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
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l33 sig_type=std_logic lab=low_tail,low_tail_1,low_tail_2}
C {devices/lab_pin.sym} 1720 -330 0 1 {name=l34 sig_type=std_logic lab=low_tail_1,low_tail_2,vdd}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l35 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {low comparator tail, about 8 nA} 1640 -250 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 0 0 0 {name=MLA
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
C {devices/lab_pin.sym} 1720 30 0 1 {name=l37 sig_type=std_logic lab=low_mirror}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l38 sig_type=std_logic lab=low_tail}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l39 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l40 sig_type=std_logic lab=low_tail}
T {pair on ota_out and the low edge, gates only.
only the ota_out side is mirrored, the edge side
returns to vss, so nothing switches while ota_out is inside.
pair and switches share one n-well on low_tail: on vdd,
the switches would drop 0.1 V at ff.
4 um long: at 2 um the lvt pair's offset was the largest part
of the low edge's spread over mismatch} 1640 50 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=MLB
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
C {devices/lab_pin.sym} 2120 30 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l42 sig_type=std_logic lab=low_edge_source}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l43 sig_type=std_logic lab=edge_low}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l44 sig_type=std_logic lab=low_tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 150 0 0 {name=MLSB
L=0.35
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
C {devices/lab_pin.sym} 2120 180 0 1 {name=l45 sig_type=std_logic lab=low_edge_source}
C {devices/lab_pin.sym} 2120 120 0 1 {name=l46 sig_type=std_logic lab=low_tail}
C {devices/lab_pin.sym} 2080 150 0 0 {name=l47 sig_type=std_logic lab=below}
C {devices/lab_pin.sym} 2120 150 0 1 {name=l48 sig_type=std_logic lab=low_tail}
T {edge side while inside. lvt switches, because
low_tail sits only 0.6 V above vss at ff} 2040 200 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 0 0 0 {name=MLV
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l50 sig_type=std_logic lab=low_vref_source}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l51 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l52 sig_type=std_logic lab=low_tail}
T {hysteresis: once tripped the pair compares ota_out with vref
through 16 times MLA, so it lets go only with ota_out
back within 60 mV to 80 mV of vref. A restore then
follows a step that the pseudo-resistors bring back
inside the window but leave far from vref} 2440 50 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 150 0 0 {name=MLSV
L=0.35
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
C {devices/lab_pin.sym} 2520 180 0 1 {name=l53 sig_type=std_logic lab=low_vref_source}
C {devices/lab_pin.sym} 2520 120 0 1 {name=l54 sig_type=std_logic lab=low_tail}
C {devices/lab_pin.sym} 2480 150 0 0 {name=l55 sig_type=std_logic lab=below_b}
C {devices/lab_pin.sym} 2520 150 0 1 {name=l56 sig_type=std_logic lab=low_tail}
T {both switches from the gates, so the change of side is regenerative} 2440 200 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=MLD
L=8
W=2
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
C {devices/lab_pin.sym} 1720 270 0 1 {name=l57 sig_type=std_logic lab=low_mirror}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l59 sig_type=std_logic lab=low_mirror}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l60 sig_type=std_logic lab=vss}
T {2 um / 8 um, four times the area of 1 um / 4 um,
which halves the mirror's part of the low edge's spread} 1640 350 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MLO
L=8
W=4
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
C {devices/lab_pin.sym} 2120 270 0 1 {name=l61 sig_type=std_logic lab=inside_low}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l63 sig_type=std_logic lab=low_mirror}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l64 sig_type=std_logic lab=vss}
T {twice MLD against a load equal to the tail,
so it trips with the pair balanced} 2040 350 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=MLL[2:0]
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
C {devices/lab_pin.sym} 2120 -270 0 1 {name=l65 sig_type=std_logic lab=inside_low,low_load_1,low_load_2}
C {devices/lab_pin.sym} 2120 -330 0 1 {name=l66 sig_type=std_logic lab=low_load_1,low_load_2,vdd}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l67 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2120 -300 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {load, a copy of the tail} 2040 -250 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 600 0 0 {name=CLO model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 570 0 1 {name=l69 sig_type=std_logic lab=inside_low}
C {devices/lab_pin.sym} 2900 630 0 1 {name=l70 sig_type=std_logic lab=vss}
T {about 50 fF: the switches' kick through the pair
must not carry inside_low back across the gate
threshold while the pair changes side} 2840 650 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -300 0 0 {name=MLE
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
C {devices/lab_pin.sym} 2520 -270 0 1 {name=l71 sig_type=std_logic lab=inside_low}
C {devices/lab_pin.sym} 2520 -330 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2480 -300 0 0 {name=l73 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2520 -300 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {holds inside_low high while en is low} 2440 -250 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 300 0 0 {name=MHT
L=10
W=1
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
C {devices/lab_pin.sym} 2920 270 0 1 {name=l75 sig_type=std_logic lab=high_tail}
C {devices/lab_pin.sym} 2920 330 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2880 300 0 0 {name=l77 sig_type=std_logic lab=edge_low}
C {devices/lab_pin.sym} 2920 300 0 1 {name=l78 sig_type=std_logic lab=vss}
T {high comparator tail, copy of MLR} 2840 350 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 0 0 0 {name=MHA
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 -30 0 1 {name=l79 sig_type=std_logic lab=high_mirror}
C {devices/lab_pin.sym} 2920 30 0 1 {name=l80 sig_type=std_logic lab=high_tail}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l81 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 2920 0 0 1 {name=l82 sig_type=std_logic lab=vss}
T {pair on ota_out and the high edge, edge side to vdd} 2840 50 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 0 0 0 {name=MHB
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 -30 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3320 30 0 1 {name=l84 sig_type=std_logic lab=high_edge_source}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l85 sig_type=std_logic lab=edge_high}
C {devices/lab_pin.sym} 3320 0 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 150 0 0 {name=MHSB
L=0.35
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
C {devices/lab_pin.sym} 3320 120 0 1 {name=l87 sig_type=std_logic lab=high_edge_source}
C {devices/lab_pin.sym} 3320 180 0 1 {name=l88 sig_type=std_logic lab=high_tail}
C {devices/lab_pin.sym} 3280 150 0 0 {name=l89 sig_type=std_logic lab=inside_high}
C {devices/lab_pin.sym} 3320 150 0 1 {name=l90 sig_type=std_logic lab=vss}
T {edge side while inside. Both switches are 0.42 um wide: their
gates swing the whole supply as the pair changes side, and
at 1 um above kicked high_tail up by 60 mV to 130 mV} 3240 200 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 0 0 0 {name=MHV
L=4
W=16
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
C {devices/lab_pin.sym} 3720 -30 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3720 30 0 1 {name=l92 sig_type=std_logic lab=high_vref_source}
C {devices/lab_pin.sym} 3680 0 0 0 {name=l93 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 3720 0 0 1 {name=l94 sig_type=std_logic lab=vss}
T {hysteresis as MLV, lets go about 0.1 V above vref} 3640 50 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3700 150 0 0 {name=MHSV
L=0.35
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
C {devices/lab_pin.sym} 3720 120 0 1 {name=l95 sig_type=std_logic lab=high_vref_source}
C {devices/lab_pin.sym} 3720 180 0 1 {name=l96 sig_type=std_logic lab=high_tail}
C {devices/lab_pin.sym} 3680 150 0 0 {name=l97 sig_type=std_logic lab=above}
C {devices/lab_pin.sym} 3720 150 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -300 0 0 {name=MHD
L=4
W=4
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
C {devices/lab_pin.sym} 2920 -270 0 1 {name=l99 sig_type=std_logic lab=high_mirror}
C {devices/lab_pin.sym} 2920 -330 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2880 -300 0 0 {name=l101 sig_type=std_logic lab=high_mirror}
C {devices/lab_pin.sym} 2920 -300 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {lvt, so the pair keeps 0.3 V of drain to source
with the high edge at 1.46 V at ss.
4 um / 4 um: the lvt pfet has the largest threshold mismatch here, and at
2 um / 2 um this mirror set most of the high edge's spread} 2840 -250 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -300 0 0 {name=MHO
L=4
W=8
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
C {devices/lab_pin.sym} 3320 -270 0 1 {name=l103 sig_type=std_logic lab=outside_high}
C {devices/lab_pin.sym} 3320 -330 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3280 -300 0 0 {name=l105 sig_type=std_logic lab=high_mirror}
C {devices/lab_pin.sym} 3320 -300 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {twice MHD, as MLO} 3240 -250 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 300 0 0 {name=MHL
L=10
W=1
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
C {devices/lab_pin.sym} 3320 270 0 1 {name=l107 sig_type=std_logic lab=outside_high}
C {devices/lab_pin.sym} 3320 330 0 1 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3280 300 0 0 {name=l109 sig_type=std_logic lab=edge_low}
C {devices/lab_pin.sym} 3320 300 0 1 {name=l110 sig_type=std_logic lab=vss}
T {load, a copy of the tail} 3240 350 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4100 600 0 0 {name=CHO model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4100 570 0 1 {name=l111 sig_type=std_logic lab=outside_high}
C {devices/lab_pin.sym} 4100 630 0 1 {name=l112 sig_type=std_logic lab=vss}
T {as CLO} 4040 650 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 600 0 0 {name=CHT model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 570 0 1 {name=l113 sig_type=std_logic lab=high_tail}
C {devices/lab_pin.sym} 3300 630 0 1 {name=l114 sig_type=std_logic lab=vss}
T {about 50 fF: with outside_high at the inverter threshold, the
kick of above into high_tail cut MHA's current and undid the trip} 3240 650 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 450 0 0 {name=MHE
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
C {devices/lab_pin.sym} 3720 420 0 1 {name=l115 sig_type=std_logic lab=outside_high}
C {devices/lab_pin.sym} 3720 480 0 1 {name=l116 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3680 450 0 0 {name=l117 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 3720 450 0 1 {name=l118 sig_type=std_logic lab=vss}
T {holds outside_high low while en is low} 3640 500 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -300 0 0 {name=MWIP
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
C {devices/lab_pin.sym} 4120 -270 0 1 {name=l119 sig_type=std_logic lab=inside_high}
C {devices/lab_pin.sym} 4120 -330 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4080 -300 0 0 {name=l121 sig_type=std_logic lab=outside_high}
C {devices/lab_pin.sym} 4120 -300 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -50 0 0 {name=MWIN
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
C {devices/lab_pin.sym} 4120 -80 0 1 {name=l123 sig_type=std_logic lab=inside_high}
C {devices/lab_pin.sym} 4120 -20 0 1 {name=l124 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4080 -50 0 0 {name=l125 sig_type=std_logic lab=outside_high}
C {devices/lab_pin.sym} 4120 -50 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4100 300 0 0 {name=MWBP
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
C {devices/lab_pin.sym} 4120 330 0 1 {name=l127 sig_type=std_logic lab=below}
C {devices/lab_pin.sym} 4120 270 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4080 300 0 0 {name=l129 sig_type=std_logic lab=inside_low}
C {devices/lab_pin.sym} 4120 300 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4100 550 0 0 {name=MWBN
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
C {devices/lab_pin.sym} 4120 520 0 1 {name=l131 sig_type=std_logic lab=below}
C {devices/lab_pin.sym} 4120 580 0 1 {name=l132 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4080 550 0 0 {name=l133 sig_type=std_logic lab=inside_low}
C {devices/lab_pin.sym} 4120 550 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4100 900 0 0 {name=MWCP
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
C {devices/lab_pin.sym} 4120 930 0 1 {name=l135 sig_type=std_logic lab=below_b}
C {devices/lab_pin.sym} 4120 870 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4080 900 0 0 {name=l137 sig_type=std_logic lab=below}
C {devices/lab_pin.sym} 4120 900 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4100 1150 0 0 {name=MWCN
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
C {devices/lab_pin.sym} 4120 1120 0 1 {name=l139 sig_type=std_logic lab=below_b}
C {devices/lab_pin.sym} 4120 1180 0 1 {name=l140 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4080 1150 0 0 {name=l141 sig_type=std_logic lab=below}
C {devices/lab_pin.sym} 4120 1150 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4100 1500 0 0 {name=MWAP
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
C {devices/lab_pin.sym} 4120 1530 0 1 {name=l143 sig_type=std_logic lab=above}
C {devices/lab_pin.sym} 4120 1470 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4080 1500 0 0 {name=l145 sig_type=std_logic lab=inside_high}
C {devices/lab_pin.sym} 4120 1500 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4100 1750 0 0 {name=MWAN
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
C {devices/lab_pin.sym} 4120 1720 0 1 {name=l147 sig_type=std_logic lab=above}
C {devices/lab_pin.sym} 4120 1780 0 1 {name=l148 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4080 1750 0 0 {name=l149 sig_type=std_logic lab=inside_high}
C {devices/lab_pin.sym} 4120 1750 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -300 0 0 {name=MWOPA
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
C {devices/lab_pin.sym} 4520 -270 0 1 {name=l151 sig_type=std_logic lab=outside}
C {devices/lab_pin.sym} 4520 -330 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4480 -300 0 0 {name=l153 sig_type=std_logic lab=inside_low}
C {devices/lab_pin.sym} 4520 -300 0 1 {name=l154 sig_type=std_logic lab=vdd}
T {outside: either comparator has tripped} 4440 -250 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 4900 -300 0 0 {name=MWOPB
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
C {devices/lab_pin.sym} 4920 -270 0 1 {name=l155 sig_type=std_logic lab=outside}
C {devices/lab_pin.sym} 4920 -330 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4880 -300 0 0 {name=l157 sig_type=std_logic lab=inside_high}
C {devices/lab_pin.sym} 4920 -300 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -50 0 0 {name=MWONA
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
C {devices/lab_pin.sym} 4520 -80 0 1 {name=l159 sig_type=std_logic lab=outside}
C {devices/lab_pin.sym} 4520 -20 0 1 {name=l160 sig_type=std_logic lab=mwo_mid}
C {devices/lab_pin.sym} 4480 -50 0 0 {name=l161 sig_type=std_logic lab=inside_low}
C {devices/lab_pin.sym} 4520 -50 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4500 200 0 0 {name=MWONB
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
C {devices/lab_pin.sym} 4520 170 0 1 {name=l163 sig_type=std_logic lab=mwo_mid}
C {devices/lab_pin.sym} 4520 230 0 1 {name=l164 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4480 200 0 0 {name=l165 sig_type=std_logic lab=inside_high}
C {devices/lab_pin.sym} 4520 200 0 1 {name=l166 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5300 -300 0 0 {name=MDP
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
C {devices/lab_pin.sym} 5320 -270 0 1 {name=l167 sig_type=std_logic lab=dwell_bias}
C {devices/lab_pin.sym} 5320 -330 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5280 -300 0 0 {name=l169 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 5320 -300 0 1 {name=l170 sig_type=std_logic lab=vdd}
T {dwell reference, about 4 nA} 5240 -250 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 5300 0 0 0 {name=MDB
L=2
W=9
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
C {devices/lab_pin.sym} 5320 -30 0 1 {name=l171 sig_type=std_logic lab=dwell_bias}
C {devices/lab_pin.sym} 5320 30 0 1 {name=l172 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5280 0 0 0 {name=l173 sig_type=std_logic lab=dwell_bias}
C {devices/lab_pin.sym} 5320 0 0 1 {name=l174 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5700 0 0 0 {name=MDS[4:0]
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5720 -30 0 1 {name=l175 sig_type=std_logic lab=dwell,dwell_1,dwell_2,dwell_3,dwell_4}
C {devices/lab_pin.sym} 5720 30 0 1 {name=l176 sig_type=std_logic lab=dwell_1,dwell_2,dwell_3,dwell_4,vss}
C {devices/lab_pin.sym} 5680 0 0 0 {name=l177 sig_type=std_logic lab=dwell_bias}
C {devices/lab_pin.sym} 5720 0 0 1 {name=l178 sig_type=std_logic lab=vss}
T {dwell sink, 5 in series, 1/330 of MDB, about 12 pA.
against about 0.1 pA of junction and off current on dwell at ff 70 C} 5640 50 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6100 0 0 0 {name=CDW[19:0] model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 6100 -30 0 1 {name=l179 sig_type=std_logic lab=dwell}
C {devices/lab_pin.sym} 6100 30 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {20 units, about 4 pF: about 150 ms from vdd to the trip,
longer than the widest qrs.
Returned to vdd, so dwell rises with the supply and the detector
powers up disarmed, and MTP sees no supply step} 6040 50 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 5700 -300 0 0 {name=MDR
L=4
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
C {devices/lab_pin.sym} 5720 -270 0 1 {name=l181 sig_type=std_logic lab=dwell}
C {devices/lab_pin.sym} 5720 -330 0 1 {name=l182 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5680 -300 0 0 {name=l183 sig_type=std_logic lab=outside}
C {devices/lab_pin.sym} 5720 -300 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {holds dwell at vdd while ota_out is inside,
so the dwell starts again on every return.
long, for a low off current at ff 70 C} 5640 -250 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 6500 -300 0 0 {name=MTP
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 6520 -270 0 1 {name=l185 sig_type=std_logic lab=armed}
C {devices/lab_pin.sym} 6520 -330 0 1 {name=l186 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6480 -300 0 0 {name=l187 sig_type=std_logic lab=dwell}
C {devices/lab_pin.sym} 6520 -300 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {trip, about 0.5 V below vdd} 6440 -250 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 6500 0 0 0 {name=MAL
L=2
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
C {devices/lab_pin.sym} 6520 -30 0 1 {name=l189 sig_type=std_logic lab=armed}
C {devices/lab_pin.sym} 6520 30 0 1 {name=l190 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6480 0 0 0 {name=l191 sig_type=std_logic lab=dwell_bias}
C {devices/lab_pin.sym} 6520 0 0 1 {name=l192 sig_type=std_logic lab=vss}
T {load, about 0.6 nA, drawn only while MTP conducts} 6440 50 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 6900 0 0 0 {name=MFB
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
C {devices/lab_pin.sym} 6920 -30 0 1 {name=l193 sig_type=std_logic lab=dwell}
C {devices/lab_pin.sym} 6920 30 0 1 {name=l194 sig_type=std_logic lab=dwell_feedback}
C {devices/lab_pin.sym} 6880 0 0 0 {name=l195 sig_type=std_logic lab=armed}
C {devices/lab_pin.sym} 6920 0 0 1 {name=l196 sig_type=std_logic lab=vss}
T {positive feedback: armed empties dwell,
so armed snaps and no gate sits at mid supply} 6840 50 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 6900 300 0 0 {name=MFS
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
C {devices/lab_pin.sym} 6920 270 0 1 {name=l197 sig_type=std_logic lab=dwell_feedback}
C {devices/lab_pin.sym} 6920 330 0 1 {name=l198 sig_type=std_logic lab=dwell_limit}
C {devices/lab_pin.sym} 6880 300 0 0 {name=l199 sig_type=std_logic lab=outside}
C {devices/lab_pin.sym} 6920 300 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6900 600 0 0 {name=MFL
L=2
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
C {devices/lab_pin.sym} 6920 570 0 1 {name=l201 sig_type=std_logic lab=dwell_limit}
C {devices/lab_pin.sym} 6920 630 0 1 {name=l202 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6880 600 0 0 {name=l203 sig_type=std_logic lab=dwell_bias}
C {devices/lab_pin.sym} 6920 600 0 1 {name=l204 sig_type=std_logic lab=vss}
T {limits the feedback to about 0.6 nA, fifty times the sink, so the
snap takes milliseconds and dwell cannot reach vss in one step} 6840 650 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 6500 300 0 0 {name=MAE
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
C {devices/lab_pin.sym} 6520 270 0 1 {name=l205 sig_type=std_logic lab=armed}
C {devices/lab_pin.sym} 6520 330 0 1 {name=l206 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6480 300 0 0 {name=l207 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 6520 300 0 1 {name=l208 sig_type=std_logic lab=vss}
T {holds armed low while en is low} 6440 350 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 7300 -300 0 0 {name=MRGPA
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
C {devices/lab_pin.sym} 7320 -270 0 1 {name=l209 sig_type=std_logic lab=restore_b}
C {devices/lab_pin.sym} 7320 -330 0 1 {name=l210 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7280 -300 0 0 {name=l211 sig_type=std_logic lab=armed}
C {devices/lab_pin.sym} 7320 -300 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {restore only with fast high} 7240 -250 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 7700 -300 0 0 {name=MRGPB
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
C {devices/lab_pin.sym} 7720 -270 0 1 {name=l213 sig_type=std_logic lab=restore_b}
C {devices/lab_pin.sym} 7720 -330 0 1 {name=l214 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7680 -300 0 0 {name=l215 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 7720 -300 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 7300 -50 0 0 {name=MRGNA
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
C {devices/lab_pin.sym} 7320 -80 0 1 {name=l217 sig_type=std_logic lab=restore_b}
C {devices/lab_pin.sym} 7320 -20 0 1 {name=l218 sig_type=std_logic lab=mrg_mid}
C {devices/lab_pin.sym} 7280 -50 0 0 {name=l219 sig_type=std_logic lab=armed}
C {devices/lab_pin.sym} 7320 -50 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 7300 200 0 0 {name=MRGNB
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
C {devices/lab_pin.sym} 7320 170 0 1 {name=l221 sig_type=std_logic lab=mrg_mid}
C {devices/lab_pin.sym} 7320 230 0 1 {name=l222 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7280 200 0 0 {name=l223 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 7320 200 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 8100 -300 0 0 {name=MRIP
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
C {devices/lab_pin.sym} 8120 -270 0 1 {name=l225 sig_type=std_logic lab=restore}
C {devices/lab_pin.sym} 8120 -330 0 1 {name=l226 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 8080 -300 0 0 {name=l227 sig_type=std_logic lab=restore_b}
C {devices/lab_pin.sym} 8120 -300 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 8100 -50 0 0 {name=MRIN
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
C {devices/lab_pin.sym} 8120 -80 0 1 {name=l229 sig_type=std_logic lab=restore}
C {devices/lab_pin.sym} 8120 -20 0 1 {name=l230 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 8080 -50 0 0 {name=l231 sig_type=std_logic lab=restore_b}
C {devices/lab_pin.sym} 8120 -50 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 8500 -300 0 0 {name=MOGPA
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
C {devices/lab_pin.sym} 8520 -270 0 1 {name=l233 sig_type=std_logic lab=mog_mid}
C {devices/lab_pin.sym} 8520 -330 0 1 {name=l234 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 8480 -300 0 0 {name=l235 sig_type=std_logic lab=outside}
C {devices/lab_pin.sym} 8520 -300 0 1 {name=l236 sig_type=std_logic lab=vdd}
T {ovl: outside the window or rst high. At ss the ota
compresses short of the high edge, and an overload
that parks ota_out there leaves ovl low} 8440 -250 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 8500 -50 0 0 {name=MOGPB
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
C {devices/lab_pin.sym} 8520 -20 0 1 {name=l237 sig_type=std_logic lab=ovl_b}
C {devices/lab_pin.sym} 8520 -80 0 1 {name=l238 sig_type=std_logic lab=mog_mid}
C {devices/lab_pin.sym} 8480 -50 0 0 {name=l239 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 8520 -50 0 1 {name=l240 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 8500 200 0 0 {name=MOGNA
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
C {devices/lab_pin.sym} 8520 170 0 1 {name=l241 sig_type=std_logic lab=ovl_b}
C {devices/lab_pin.sym} 8520 230 0 1 {name=l242 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 8480 200 0 0 {name=l243 sig_type=std_logic lab=outside}
C {devices/lab_pin.sym} 8520 200 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 8900 200 0 0 {name=MOGNB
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
C {devices/lab_pin.sym} 8920 170 0 1 {name=l245 sig_type=std_logic lab=ovl_b}
C {devices/lab_pin.sym} 8920 230 0 1 {name=l246 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 8880 200 0 0 {name=l247 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 8920 200 0 1 {name=l248 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 9300 -300 0 0 {name=MOIP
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
C {devices/lab_pin.sym} 9320 -270 0 1 {name=l249 sig_type=std_logic lab=ovl}
C {devices/lab_pin.sym} 9320 -330 0 1 {name=l250 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 9280 -300 0 0 {name=l251 sig_type=std_logic lab=ovl_b}
C {devices/lab_pin.sym} 9320 -300 0 1 {name=l252 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 9300 -50 0 0 {name=MOIN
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
C {devices/lab_pin.sym} 9320 -80 0 1 {name=l253 sig_type=std_logic lab=ovl}
C {devices/lab_pin.sym} 9320 -20 0 1 {name=l254 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 9280 -50 0 0 {name=l255 sig_type=std_logic lab=ovl_b}
C {devices/lab_pin.sym} 9320 -50 0 1 {name=l256 sig_type=std_logic lab=vss}
