v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -60 60 60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 30 -80 30 -60 {}
L 4 -30 -80 -30 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 27.5 -82.5 32.5 -77.5 {name=ifvf dir=in}
B 5 -32.5 -82.5 -27.5 -77.5 {name=gate dir=in}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -55 0 0 0.2 0.2 {}
T {in} -55 -5 0 0 0.15 0.15 {}
T {out} 55 -5 0 1 0.15 0.15 {}
T {ifvf} 33 -55 0 0 0.15 0.15 {}
T {gate} -27 -55 0 1 0.15 0.15 {}
