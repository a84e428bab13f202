v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core.sch -- CDBA core: bias, FVF inputs, z output, buffer} 0 -600 0 0 0.5 0.5 {}
T {Bias} 0 -500 0 0 0.3 0.3 {}
C {bias.sym} 100 -300 0 0 {name=xbias}
C {lab_pin.sym} 20 -300 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 180 -380 0 1 {name=l2 lab=pb}
C {lab_pin.sym} 180 -360 0 1 {name=l3 lab=pa}
C {lab_pin.sym} 180 -340 0 1 {name=l4 lab=ns}
C {lab_pin.sym} 180 -320 0 1 {name=l5 lab=vb}
C {lab_pin.sym} 180 -300 0 1 {name=l6 lab=vcn}
C {lab_pin.sym} 180 -280 0 1 {name=l41 lab=vcz}
C {lab_pin.sym} 180 -260 0 1 {name=l7 lab=vcp}
C {lab_pin.sym} 180 -240 0 1 {name=l39 lab=nbb}
C {lab_pin.sym} 180 -220 0 1 {name=l40 lab=pbb}
C {lab_pin.sym} 100 -400 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 100 -200 0 1 {name=l9 lab=vss}
T {Current inputs} 500 -500 0 0 0.3 0.3 {}
C {fvf_in.sym} 600 -350 0 0 {name=xfp}
C {lab_pin.sym} 520 -390 0 0 {name=l10 lab=p}
C {lab_pin.sym} 680 -390 0 1 {name=l11 lab=cp}
C {lab_pin.sym} 520 -350 0 0 {name=l12 lab=vb}
C {lab_pin.sym} 520 -330 0 0 {name=l13 lab=pa}
C {lab_pin.sym} 520 -310 0 0 {name=l14 lab=ns}
C {lab_pin.sym} 520 -290 0 0 {name=l15 lab=vcn}
C {lab_pin.sym} 600 -430 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 600 -270 0 1 {name=l17 lab=vss}
C {fvf_in.sym} 600 -100 0 0 {name=xfn}
C {lab_pin.sym} 520 -140 0 0 {name=l18 lab=n}
C {lab_pin.sym} 680 -140 0 1 {name=l19 lab=cn}
C {lab_pin.sym} 520 -100 0 0 {name=l20 lab=vb}
C {lab_pin.sym} 520 -80 0 0 {name=l21 lab=pa}
C {lab_pin.sym} 520 -60 0 0 {name=l22 lab=ns}
C {lab_pin.sym} 520 -40 0 0 {name=l23 lab=vcn}
C {lab_pin.sym} 600 -180 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 600 -20 0 1 {name=l25 lab=vss}
T {z output} 900 -500 0 0 0.3 0.3 {}
C {zout.sym} 1000 -300 0 0 {name=xz}
C {lab_pin.sym} 920 -340 0 0 {name=l26 lab=cp}
C {lab_pin.sym} 920 -300 0 0 {name=l27 lab=cn}
C {lab_pin.sym} 1080 -300 0 1 {name=l28 lab=z}
C {lab_pin.sym} 920 -280 0 0 {name=l42 lab=vcz}
C {lab_pin.sym} 920 -240 0 0 {name=l30 lab=vcp}
C {lab_pin.sym} 1000 -380 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1000 -220 0 1 {name=l32 lab=vss}
T {Output buffer} 900 -120 0 0 0.3 0.3 {}
C {buffer.sym} 1000 0 0 0 {name=xbuf}
C {lab_pin.sym} 920 -40 0 0 {name=l33 lab=z}
C {lab_pin.sym} 1080 0 0 1 {name=l34 lab=vout}
C {lab_pin.sym} 920 20 0 0 {name=l35 lab=nbb}
C {lab_pin.sym} 920 40 0 0 {name=l36 lab=pbb}
C {lab_pin.sym} 1000 -80 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1000 80 0 1 {name=l38 lab=vss}
C {iopin.sym} 1700 -400 0 0 {name=p1 lab=iref}
C {iopin.sym} 1700 -360 0 0 {name=p2 lab=p}
C {iopin.sym} 1700 -320 0 0 {name=p3 lab=n}
C {iopin.sym} 1700 -280 0 0 {name=p4 lab=z}
C {opin.sym} 1700 -240 0 0 {name=p5 lab=vout}
C {iopin.sym} 1700 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} 1700 -160 0 0 {name=p7 lab=vss}
