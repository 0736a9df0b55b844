v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -100 80 140 {}
L 4 0 -120 0 -100 {}
L 4 0 140 0 160 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 0 -80 0 {}
L 4 -100 30 -80 30 {}
L 4 -100 60 -80 60 {}
L 4 -100 90 -80 90 {}
L 4 -100 120 -80 120 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=ibias dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=en dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=en_b dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=fast dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=in dir=in}
B 5 -102.5 87.5 -97.5 92.5 {name=vref dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=rst dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=ovl dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=restore dir=out}
B 5 97.5 17.5 102.5 22.5 {name=restore_b dir=out}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -115 0 0 0.2 0.2 {}
T {vdd} 5 -95 0 0 0.15 0.15 {}
T {vss} 5 125 0 0 0.15 0.15 {}
T {ibias} -75 -65 0 0 0.15 0.15 {}
T {en} -75 -35 0 0 0.15 0.15 {}
T {en_b} -75 -5 0 0 0.15 0.15 {}
T {fast} -75 25 0 0 0.15 0.15 {}
T {in} -75 55 0 0 0.15 0.15 {}
T {vref} -75 85 0 0 0.15 0.15 {}
T {rst} -75 115 0 0 0.15 0.15 {}
T {ovl} 75 -65 0 1 0.15 0.15 {}
T {restore} 75 -25 0 1 0.15 0.15 {}
T {restore_b} 75 15 0 1 0.15 0.15 {}
