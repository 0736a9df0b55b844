v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -100 80 140 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 0 -120 0 -100 {}
L 4 0 140 0 160 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
L 4 80 100 100 100 {}
L 4 80 120 100 120 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=ibias dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=en dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=trim3 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=trim2 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=trim1 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=trim0 dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=tail dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=vcn dir=out}
B 5 97.5 17.5 102.5 22.5 {name=vcp dir=out}
B 5 97.5 57.5 102.5 62.5 {name=ifvf dir=out}
B 5 97.5 97.5 102.5 102.5 {name=en_b dir=out}
B 5 97.5 117.5 102.5 122.5 {name=rst dir=out}
B 5 -102.5 97.5 -97.5 102.5 {name=restore dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=restore_b dir=in}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -115 0 0 0.2 0.2 {}
T {vdd} 5 -95 0 0 0.15 0.15 {}
T {vss} 5 125 0 0 0.15 0.15 {}
T {ibias} -75 -65 0 0 0.15 0.15 {}
T {en} -75 -45 0 0 0.15 0.15 {}
T {trim3} -75 -5 0 0 0.15 0.15 {}
T {trim2} -75 15 0 0 0.15 0.15 {}
T {trim1} -75 35 0 0 0.15 0.15 {}
T {trim0} -75 55 0 0 0.15 0.15 {}
T {tail} 75 -65 0 1 0.15 0.15 {}
T {vcn} 75 -25 0 1 0.15 0.15 {}
T {vcp} 75 15 0 1 0.15 0.15 {}
T {ifvf} 75 55 0 1 0.15 0.15 {}
T {en_b} 75 95 0 1 0.15 0.15 {}
T {rst} 75 115 0 1 0.15 0.15 {}
T {restore} -75 95 0 0 0.15 0.15 {}
T {restore_b} -75 115 0 0 0.15 0.15 {}
