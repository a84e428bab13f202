v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=cp dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=cn dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=z dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=vcz dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=vcp dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {cp} -72 -47 0 0 0.15 0.15 {}
T {cn} -72 -7 0 0 0.15 0.15 {}
T {z} 60 -7 0 0 0.15 0.15 {}
T {vcz} -72 13 0 0 0.15 0.15 {}
T {vcp} -72 53 0 0 0.15 0.15 {}
T {vdd} 5 -75 0 0 0.15 0.15 {}
T {vss} 5 62 0 0 0.15 0.15 {}
T {@symname} -40 -15 0 0 0.25 0.25 {}
T {@name} -40 -65 0 0 0.2 0.2 {}
