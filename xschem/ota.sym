v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 -80 80 {}
L 4 -80 -80 80 0 {}
L 4 -80 80 80 0 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
L 4 0 -80 0 -40 {}
L 4 0 40 0 80 {}
L 4 -40 -80 -40 -60 {}
L 4 40 -80 40 -20 {}
L 4 40 20 40 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=inn dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 -42.5 -82.5 -37.5 -77.5 {name=tail dir=in}
B 5 37.5 77.5 42.5 82.5 {name=vcn dir=in}
B 5 37.5 -82.5 42.5 -77.5 {name=vcp dir=in}
T {+} -75 -50 0 0 0.25 0.25 {}
T {-} -75 30 0 0 0.25 0.25 {}
T {@symname} -20 -10 0 0 0.25 0.25 {}
T {@name} 60 -40 0 0 0.2 0.2 {}
T {tail} -38 -78 0 0 0.12 0.12 {}
T {vcp} 42 -78 0 0 0.12 0.12 {}
T {vcn} 42 68 0 0 0.12 0.12 {}
