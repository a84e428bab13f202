v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=iref dir=inout}
B 5 77.5 -82.5 82.5 -77.5 {name=pb dir=out}
B 5 77.5 -62.5 82.5 -57.5 {name=pa dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=ns dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=vb dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=vcn dir=out}
B 5 77.5 17.5 82.5 22.5 {name=vcz dir=out}
B 5 77.5 37.5 82.5 42.5 {name=vcp dir=out}
B 5 77.5 57.5 82.5 62.5 {name=nbb dir=out}
B 5 77.5 77.5 82.5 82.5 {name=pbb dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {iref} -72 -7 0 0 0.15 0.15 {}
T {pb} 55 -87 0 0 0.15 0.15 {}
T {pa} 55 -67 0 0 0.15 0.15 {}
T {ns} 55 -47 0 0 0.15 0.15 {}
T {vb} 55 -27 0 0 0.15 0.15 {}
T {vcn} 50 -7 0 0 0.15 0.15 {}
T {vcz} 50 13 0 0 0.15 0.15 {}
T {vcp} 50 33 0 0 0.15 0.15 {}
T {nbb} 50 53 0 0 0.15 0.15 {}
T {pbb} 50 73 0 0 0.15 0.15 {}
T {@symname} -40 40 0 0 0.25 0.25 {}
T {@name} -40 -85 0 0 0.2 0.2 {}
