v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/draw.py from xschem/sizes.json: edit those and run make schematics} -60 -1900 0 0 0.25 0.25 {}
T {recycling folded cascode (Assaad and Silva-Martinez), pmos input, single-ended output} -60 -1800 0 0 0.3 0.3 {}
T {Low Voltage Circuit Design Techniques, section Folding Cascode Amplifier Architecture} -60 -1750 0 0 0.22 0.22 {}
C {devices/iopin.sym} -300 -1500 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -1450 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -1400 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -300 -1350 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -300 -1300 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -300 -1250 0 0 {name=p6 lab=tail}
C {devices/ipin.sym} -300 -1200 0 0 {name=p7 lab=vcn}
C {devices/ipin.sym} -300 -1150 0 0 {name=p8 lab=vcp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -1500 0 0 {name=M6a[1:0]
L=15
W=2.5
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
C {devices/lab_pin.sym} 120 -1470 0 1 {name=l9 sig_type=std_logic lab=load_a}
C {devices/lab_pin.sym} 120 -1530 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -1500 0 0 {name=l11 sig_type=std_logic lab=load_gate}
C {devices/lab_pin.sym} 120 -1500 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {load, lvt, 2 units, gm/Id 7.5/V at 0.5 uA
lvt keeps load_gate above the nmos cascode at ss} 40 -1450 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -1500 0 0 {name=M6b[1:0]
L=15
W=2.5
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
C {devices/lab_pin.sym} 920 -1470 0 1 {name=l13 sig_type=std_logic lab=load_b}
C {devices/lab_pin.sym} 920 -1530 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -1500 0 0 {name=l15 sig_type=std_logic lab=load_gate}
C {devices/lab_pin.sym} 920 -1500 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {load, output side} 840 -1450 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -1200 0 0 {name=M7a
L=4
W=20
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
C {devices/lab_pin.sym} 120 -1170 0 1 {name=l17 sig_type=std_logic lab=load_gate}
C {devices/lab_pin.sym} 120 -1230 0 1 {name=l18 sig_type=std_logic lab=load_a}
C {devices/lab_pin.sym} 80 -1200 0 0 {name=l19 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 120 -1200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {pmos cascode, weak inversion at 0.5 uA
low-voltage mirror, gate line taken below it} 40 -1150 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -1200 0 0 {name=M7b
L=4
W=20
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
C {devices/lab_pin.sym} 920 -1170 0 1 {name=l21 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 920 -1230 0 1 {name=l22 sig_type=std_logic lab=load_b}
C {devices/lab_pin.sym} 880 -1200 0 0 {name=l23 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 920 -1200 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {pmos cascode, output side} 840 -1150 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -900 0 0 {name=M5a
L=4
W=10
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
C {devices/lab_pin.sym} 120 -930 0 1 {name=l25 sig_type=std_logic lab=load_gate}
C {devices/lab_pin.sym} 120 -870 0 1 {name=l26 sig_type=std_logic lab=fold_a}
C {devices/lab_pin.sym} 80 -900 0 0 {name=l27 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 120 -900 0 1 {name=l28 sig_type=std_logic lab=vss}
T {nmos cascode, long for gm ro at 0.5 uA} 40 -850 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -900 0 0 {name=M5b
L=4
W=10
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
C {devices/lab_pin.sym} 920 -930 0 1 {name=l29 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 920 -870 0 1 {name=l30 sig_type=std_logic lab=fold_b}
C {devices/lab_pin.sym} 880 -900 0 0 {name=l31 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 920 -900 0 1 {name=l32 sig_type=std_logic lab=vss}
T {nmos cascode, output side} 840 -850 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -600 0 0 {name=M1a[3:0]
L=2.5
W=25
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
C {devices/lab_pin.sym} 120 -570 0 1 {name=l33 sig_type=std_logic lab=recycle_a}
C {devices/lab_pin.sym} 120 -630 0 1 {name=l34 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 80 -600 0 0 {name=l35 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 120 -600 0 1 {name=l36 sig_type=std_logic lab=tail}
T {input quad, 4 units a half, 250 um2 a half for flicker
weak inversion at 0.25 uA a half, wells on tail
drives M3a} 40 -550 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -600 0 0 {name=M1b[3:0]
L=2.5
W=25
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
C {devices/lab_pin.sym} 920 -570 0 1 {name=l37 sig_type=std_logic lab=fold_a}
C {devices/lab_pin.sym} 920 -630 0 1 {name=l38 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l39 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 920 -600 0 1 {name=l40 sig_type=std_logic lab=tail}
T {folds into M5a} 840 -550 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -600 0 0 {name=M2a[3:0]
L=2.5
W=25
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
C {devices/lab_pin.sym} 1720 -570 0 1 {name=l41 sig_type=std_logic lab=recycle_b}
C {devices/lab_pin.sym} 1720 -630 0 1 {name=l42 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1680 -600 0 0 {name=l43 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1720 -600 0 1 {name=l44 sig_type=std_logic lab=tail}
T {drives M4a} 1640 -550 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -600 0 0 {name=M2b[3:0]
L=2.5
W=25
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
C {devices/lab_pin.sym} 2520 -570 0 1 {name=l45 sig_type=std_logic lab=fold_b}
C {devices/lab_pin.sym} 2520 -630 0 1 {name=l46 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2480 -600 0 0 {name=l47 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2520 -600 0 1 {name=l48 sig_type=std_logic lab=tail}
T {folds into M5b} 2440 -550 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=M3a[3:0]
L=20
W=2.5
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
C {devices/lab_pin.sym} 120 -330 0 1 {name=l49 sig_type=std_logic lab=recycle_a,recycle_a_1,recycle_a_2,recycle_a_3}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l50 sig_type=std_logic lab=recycle_a_1,recycle_a_2,recycle_a_3,vss}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l51 sig_type=std_logic lab=recycle_a}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l52 sig_type=std_logic lab=vss}
T {recycling diode, 4 in series (L 80 um), gm/Id 6.6/V to 7.7/V
the length keeps its flicker low, because it appears K times
series stacks: Low Voltage Circuit Design Techniques,
section Series-Parallel Current Mirror} 40 -250 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=M3b0[3:0]
L=20
W=2.5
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
C {devices/lab_pin.sym} 920 -330 0 1 {name=l53 sig_type=std_logic lab=fold_b,fold_b0_1,fold_b0_2,fold_b0_3}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l54 sig_type=std_logic lab=fold_b0_1,fold_b0_2,fold_b0_3,vss}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l55 sig_type=std_logic lab=recycle_a}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l56 sig_type=std_logic lab=vss}
T {K = 3 copies of the M3a stack} 840 -250 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -300 0 0 {name=M3b1[3:0]
L=20
W=2.5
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
C {devices/lab_pin.sym} 1720 -330 0 1 {name=l57 sig_type=std_logic lab=fold_b,fold_b1_1,fold_b1_2,fold_b1_3}
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l58 sig_type=std_logic lab=fold_b1_1,fold_b1_2,fold_b1_3,vss}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l59 sig_type=std_logic lab=recycle_a}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -300 0 0 {name=M3b2[3:0]
L=20
W=2.5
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
C {devices/lab_pin.sym} 2520 -330 0 1 {name=l61 sig_type=std_logic lab=fold_b,fold_b2_1,fold_b2_2,fold_b2_3}
C {devices/lab_pin.sym} 2520 -270 0 1 {name=l62 sig_type=std_logic lab=fold_b2_1,fold_b2_2,fold_b2_3,vss}
C {devices/lab_pin.sym} 2480 -300 0 0 {name=l63 sig_type=std_logic lab=recycle_a}
C {devices/lab_pin.sym} 2520 -300 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M4a[3:0]
L=20
W=2.5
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
C {devices/lab_pin.sym} 120 -30 0 1 {name=l65 sig_type=std_logic lab=recycle_b,recycle_b_1,recycle_b_2,recycle_b_3}
C {devices/lab_pin.sym} 120 30 0 1 {name=l66 sig_type=std_logic lab=recycle_b_1,recycle_b_2,recycle_b_3,vss}
C {devices/lab_pin.sym} 80 0 0 0 {name=l67 sig_type=std_logic lab=recycle_b}
C {devices/lab_pin.sym} 120 0 0 1 {name=l68 sig_type=std_logic lab=vss}
T {recycling diode, M2a side} 40 50 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4b0[3:0]
L=20
W=2.5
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
C {devices/lab_pin.sym} 920 -30 0 1 {name=l69 sig_type=std_logic lab=fold_a,fold_a0_1,fold_a0_2,fold_a0_3}
C {devices/lab_pin.sym} 920 30 0 1 {name=l70 sig_type=std_logic lab=fold_a0_1,fold_a0_2,fold_a0_3,vss}
C {devices/lab_pin.sym} 880 0 0 0 {name=l71 sig_type=std_logic lab=recycle_b}
C {devices/lab_pin.sym} 920 0 0 1 {name=l72 sig_type=std_logic lab=vss}
T {K = 3 copies of the M4a stack} 840 50 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M4b1[3:0]
L=20
W=2.5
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
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l73 sig_type=std_logic lab=fold_a,fold_a1_1,fold_a1_2,fold_a1_3}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l74 sig_type=std_logic lab=fold_a1_1,fold_a1_2,fold_a1_3,vss}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l75 sig_type=std_logic lab=recycle_b}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=M4b2[3:0]
L=20
W=2.5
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
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l77 sig_type=std_logic lab=fold_a,fold_a2_1,fold_a2_2,fold_a2_3}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l78 sig_type=std_logic lab=fold_a2_1,fold_a2_2,fold_a2_3,vss}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l79 sig_type=std_logic lab=recycle_b}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -1300 0 0 {name=CL[7:0] model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -1330 0 1 {name=l81 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1800 -1270 0 1 {name=l82 sig_type=std_logic lab=vss}
T {load, 8 units, sets the upper corner
near 3.5 kHz in the loop at tt} 1740 -1250 0 0 0.22 0.22 {}
