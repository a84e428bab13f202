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
B 5 -82.5 -42.5 -77.5 -37.5 {name=trim0 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=trim1 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=trim2 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=trim3 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=trim4 dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=g0 dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=g1 dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=g2 dir=out}
B 5 77.5 17.5 82.5 22.5 {name=g3 dir=out}
B 5 77.5 37.5 82.5 42.5 {name=g4 dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {trim0} -72 -47 0 0 0.15 0.15 {}
T {trim1} -72 -27 0 0 0.15 0.15 {}
T {trim2} -72 -7 0 0 0.15 0.15 {}
T {trim3} -72 13 0 0 0.15 0.15 {}
T {trim4} -72 33 0 0 0.15 0.15 {}
T {g0} 60 -47 0 0 0.15 0.15 {}
T {g1} 60 -27 0 0 0.15 0.15 {}
T {g2} 60 -7 0 0 0.15 0.15 {}
T {g3} 60 13 0 0 0.15 0.15 {}
T {g4} 60 33 0 0 0.15 0.15 {}
T {vdd} 5 -75 0 0 0.15 0.15 {}
T {vss} 5 62 0 0 0.15 0.15 {}
T {@symname} -40 -15 0 0 0.25 0.25 {}
T {@name} -40 -65 0 0 0.2 0.2 {}
