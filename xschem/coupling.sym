v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -80 80 100 {}
L 4 0 -100 0 -80 {}
L 4 0 100 0 120 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 -100 0 -80 0 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 80 -40 100 -40 {}
L 4 80 40 100 40 {}
L 4 80 0 100 0 {}
L 4 80 60 100 60 {}
L 4 80 80 100 80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=elp dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=eln dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=vref dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=inp dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=inn dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=rst dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=en_b dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=cp dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=cn dir=inout}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -95 0 0 0.2 0.2 {}
T {elp} -75 -45 0 0 0.15 0.15 {}
T {vref} -75 -5 0 0 0.15 0.15 {}
T {eln} -75 35 0 0 0.15 0.15 {}
T {rst} -75 55 0 0 0.15 0.15 {}
T {en_b} -75 75 0 0 0.15 0.15 {}
T {inp} 75 -45 0 1 0.15 0.15 {}
T {out} 75 -5 0 1 0.15 0.15 {}
T {inn} 75 35 0 1 0.15 0.15 {}
T {vss} 5 85 0 0 0.15 0.15 {}
T {vdd} 5 -75 0 0 0.15 0.15 {}
T {cp} 75 55 0 1 0.15 0.15 {}
T {cn} 75 75 0 1 0.15 0.15 {}
