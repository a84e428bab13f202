v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch -- reference mirrors and bias lines} 0 -900 0 0 0.5 0.5 {}
T {NMOS reference, iref 5 uA} 0 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -700 0 0 {name=MN0A L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -730 0 1 {name=l1 lab=iref}
C {lab_pin.sym} 80 -700 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 120 -670 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 -700 0 1 {name=l4 lab=vss}
T {two units of the 2.5 uA NMOS line} 160 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -550 0 0 {name=MN0B L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -580 0 1 {name=l5 lab=iref}
C {lab_pin.sym} 80 -550 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 120 -520 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 -550 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -400 0 0 {name=CNB L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -430 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 80 -400 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 120 -370 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 120 -400 0 1 {name=l12 lab=vss}
T {NMOS line held to vss} 160 -410 0 0 0.2 0.2 {}
T {PMOS unit line pb} 600 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -700 0 0 {name=MP1 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -730 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 680 -700 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 720 -670 0 1 {name=l15 lab=pb}
C {lab_pin.sym} 720 -700 0 1 {name=l16 lab=vdd}
T {diode at vdd, so PMOS sources track the supply} 760 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -550 0 0 {name=MN1 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -580 0 1 {name=l17 lab=pb}
C {lab_pin.sym} 680 -550 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 720 -520 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 720 -550 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=CPB L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 680 -400 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 720 -370 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 720 -400 0 1 {name=l24 lab=vdd}
T {decoupled to vdd, not vss} 760 -410 0 0 0.2 0.2 {}
T {Follower source line pa} 1200 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -760 0 0 {name=RA1 W=1 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -790 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1300 -730 0 1 {name=l26 lab=ra1}
C {lab_pin.sym} 1280 -760 0 0 {name=l27 lab=vss}
T {six units of the MPA resistor in series:} 1340 -770 0 0 0.2 0.2 {}
T {one finger at 2.5 uA replicates 15 uA} 1340 -745 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -660 0 0 {name=RA2 W=1 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -690 0 1 {name=l28 lab=ra1}
C {lab_pin.sym} 1300 -630 0 1 {name=l29 lab=ra2}
C {lab_pin.sym} 1280 -660 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 -560 0 0 {name=RA3 W=1 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -590 0 1 {name=l31 lab=ra2}
C {lab_pin.sym} 1300 -530 0 1 {name=l32 lab=ra3}
C {lab_pin.sym} 1280 -560 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 -460 0 0 {name=RA4 W=1 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -490 0 1 {name=l34 lab=ra3}
C {lab_pin.sym} 1300 -430 0 1 {name=l35 lab=ra4}
C {lab_pin.sym} 1280 -460 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 -360 0 0 {name=RA5 W=1 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -390 0 1 {name=l37 lab=ra4}
C {lab_pin.sym} 1300 -330 0 1 {name=l38 lab=ra5}
C {lab_pin.sym} 1280 -360 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 -260 0 0 {name=RA6 W=1 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -290 0 1 {name=l40 lab=ra5}
C {lab_pin.sym} 1300 -230 0 1 {name=l41 lab=ra6}
C {lab_pin.sym} 1280 -260 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -130 0 0 {name=MP2 L=3 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -160 0 1 {name=l43 lab=ra6}
C {lab_pin.sym} 1280 -130 0 0 {name=l44 lab=pa}
C {lab_pin.sym} 1320 -100 0 1 {name=l45 lab=pa}
C {lab_pin.sym} 1320 -130 0 1 {name=l46 lab=vdd}
T {one finger of MPA} 1360 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 20 0 0 {name=MN2 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -10 0 1 {name=l47 lab=pa}
C {lab_pin.sym} 1280 20 0 0 {name=l48 lab=iref}
C {lab_pin.sym} 1320 50 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1320 20 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 170 0 0 {name=CPA L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 140 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1280 170 0 0 {name=l52 lab=pa}
C {lab_pin.sym} 1320 200 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1320 170 0 1 {name=l54 lab=vdd}
T {Fold sink line ns} 1800 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -700 0 0 {name=MP3 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -730 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1880 -700 0 0 {name=l56 lab=pb}
C {lab_pin.sym} 1920 -670 0 1 {name=l57 lab=ns}
C {lab_pin.sym} 1920 -700 0 1 {name=l58 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -550 0 0 {name=MN3 L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -580 0 1 {name=l59 lab=ns}
C {lab_pin.sym} 1880 -550 0 0 {name=l60 lab=ns}
C {lab_pin.sym} 1920 -520 0 1 {name=l61 lab=ss3}
C {lab_pin.sym} 1920 -550 0 1 {name=l62 lab=vss}
T {replica of MS with its resistor} 1960 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 -430 0 0 {name=RN3 W=1 L=370 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -460 0 1 {name=l63 lab=ss3}
C {lab_pin.sym} 1900 -400 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1880 -430 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -300 0 0 {name=CNS L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -330 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1880 -300 0 0 {name=l67 lab=ns}
C {lab_pin.sym} 1920 -270 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 1920 -300 0 1 {name=l69 lab=vss}
T {Follower gate line vb} 2400 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -700 0 0 {name=MP4 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -730 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 2480 -700 0 0 {name=l71 lab=pb}
C {lab_pin.sym} 2520 -670 0 1 {name=l72 lab=vb4}
C {lab_pin.sym} 2520 -700 0 1 {name=l73 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -550 0 0 {name=MN4 L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -580 0 1 {name=l74 lab=vb}
C {lab_pin.sym} 2480 -550 0 0 {name=l75 lab=vb}
C {lab_pin.sym} 2520 -520 0 1 {name=l76 lab=vpt}
C {lab_pin.sym} 2520 -550 0 1 {name=l77 lab=vpt}
T {M1 at its current density and in its own p-well,} 2560 -560 0 0 0.2 0.2 {}
T {so the inputs sit at vpt} 2560 -535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -400 0 0 {name=MN4B L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -430 0 1 {name=l78 lab=vpt}
C {lab_pin.sym} 2480 -400 0 0 {name=l79 lab=vpt}
C {lab_pin.sym} 2520 -370 0 1 {name=l80 lab=vx}
C {lab_pin.sym} 2520 -400 0 1 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 -330 0 0 {name=RX W=1 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 -360 0 1 {name=l144 lab=vx}
C {lab_pin.sym} 2700 -300 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 2680 -330 0 0 {name=l146 lab=vss}
T {20 mV lifts the inputs at ff, 85 C, where the top codes} 2740 -340 0 0 0.2 0.2 {}
T {and 8 uA bring iin closest to vss} 2740 -315 0 0 0.2 0.2 {}
T {input level 0.67 V, 0.61-0.71 V over corners} 2560 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -250 0 0 {name=CVB L=20 W=60 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -280 0 1 {name=l82 lab=vss}
T {10 pF to vss: vb ripple moves the inputs, and the 20 pF} 2560 -260 0 0 0.2 0.2 {}
T {photodiode turns that into current above 100 kHz} 2560 -235 0 0 0.2 0.2 {}
C {lab_pin.sym} 2480 -250 0 0 {name=l83 lab=vb}
C {lab_pin.sym} 2520 -220 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 2520 -250 0 1 {name=l85 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -620 0 0 {name=MP4C L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -650 0 1 {name=l116 lab=vb4}
C {lab_pin.sym} 2780 -620 0 0 {name=l117 lab=vcp}
C {lab_pin.sym} 2820 -590 0 1 {name=l118 lab=vb}
C {lab_pin.sym} 2820 -620 0 1 {name=l119 lab=vdd}
T {cascode on the flip's line} 2860 -630 0 0 0.2 0.2 {}
T {Copy cascode line vcn} 3000 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -700 0 0 {name=MP5 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -730 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 3080 -700 0 0 {name=l87 lab=pb}
C {lab_pin.sym} 3120 -670 0 1 {name=l88 lab=vcn}
C {lab_pin.sym} 3120 -700 0 1 {name=l89 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -550 0 0 {name=MN5 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -580 0 1 {name=l90 lab=vcn}
C {lab_pin.sym} 3080 -550 0 0 {name=l91 lab=vcn}
C {lab_pin.sym} 3120 -520 0 1 {name=l92 lab=c5}
C {lab_pin.sym} 3120 -550 0 1 {name=l93 lab=vss}
T {cascode replica at its current density} 3160 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3100 -430 0 0 {name=RN5 W=0.5 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3100 -460 0 1 {name=l94 lab=c5}
C {lab_pin.sym} 3100 -400 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 3080 -430 0 0 {name=l96 lab=vss}
T {0.27 V: copy source 0.1 V plus 0.17 V V_DS} 3140 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -300 0 0 {name=CVN L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -330 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 3080 -300 0 0 {name=l98 lab=vcn}
C {lab_pin.sym} 3120 -270 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 3120 -300 0 1 {name=l100 lab=vss}
T {Flip cascode line vcp} 3600 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 3700 -760 0 0 {name=RP6 W=0.5 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3700 -790 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 3700 -730 0 1 {name=l102 lab=c6}
C {lab_pin.sym} 3680 -760 0 0 {name=l103 lab=vss}
T {0.2 V for the flip's V_SD} 3740 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -640 0 0 {name=MP6 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 -670 0 1 {name=l104 lab=c6}
C {lab_pin.sym} 3680 -640 0 0 {name=l105 lab=vcp}
C {lab_pin.sym} 3720 -610 0 1 {name=l106 lab=vcp}
C {lab_pin.sym} 3720 -640 0 1 {name=l107 lab=vdd}
T {flip cascode replica} 3760 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -490 0 0 {name=MN6 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 -520 0 1 {name=l108 lab=vcp}
C {lab_pin.sym} 3680 -490 0 0 {name=l109 lab=iref}
C {lab_pin.sym} 3720 -460 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 3720 -490 0 1 {name=l111 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -340 0 0 {name=CPC L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 -370 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 3680 -340 0 0 {name=l113 lab=vcp}
C {lab_pin.sym} 3720 -310 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 3720 -340 0 1 {name=l115 lab=vdd}
T {Buffer's own unit lines nbb and pbb} 4200 -820 0 0 0.3 0.3 {}
T {The buffer's gates swing with z at the cell hand-over; on shared} 4200 -780 0 0 0.2 0.2 {}
T {lines that ripple reached the input followers and raised Z_in.} 4200 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 -650 0 0 {name=MN8 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 -680 0 1 {name=l120 lab=pbb}
C {lab_pin.sym} 4280 -650 0 0 {name=l121 lab=iref}
C {lab_pin.sym} 4320 -620 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 4320 -650 0 1 {name=l123 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -500 0 0 {name=MP8 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 -530 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 4280 -500 0 0 {name=l125 lab=pbb}
C {lab_pin.sym} 4320 -470 0 1 {name=l126 lab=pbb}
C {lab_pin.sym} 4320 -500 0 1 {name=l127 lab=vdd}
T {PMOS unit diode at vdd} 4360 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -350 0 0 {name=CPBB L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 -380 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 4280 -350 0 0 {name=l129 lab=pbb}
C {lab_pin.sym} 4320 -320 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 4320 -350 0 1 {name=l131 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4700 -650 0 0 {name=MP9 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 -680 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 4680 -650 0 0 {name=l133 lab=pb}
C {lab_pin.sym} 4720 -620 0 1 {name=l134 lab=nbb}
C {lab_pin.sym} 4720 -650 0 1 {name=l135 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4700 -500 0 0 {name=MN9 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 -530 0 1 {name=l136 lab=nbb}
C {lab_pin.sym} 4680 -500 0 0 {name=l137 lab=nbb}
C {lab_pin.sym} 4720 -470 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 4720 -500 0 1 {name=l139 lab=vss}
T {NMOS unit diode at vss} 4760 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4700 -350 0 0 {name=CNBB L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 -380 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 4680 -350 0 0 {name=l141 lab=nbb}
C {lab_pin.sym} 4720 -320 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 4720 -350 0 1 {name=l143 lab=vss}
C {iopin.sym} 4200 -700 0 0 {name=p1 lab=iref}
C {opin.sym} 4200 -660 0 0 {name=p2 lab=pb}
C {opin.sym} 4200 -620 0 0 {name=p3 lab=pa}
C {opin.sym} 4200 -580 0 0 {name=p4 lab=ns}
C {opin.sym} 4200 -540 0 0 {name=p5 lab=vb}
C {opin.sym} 4200 -500 0 0 {name=p6 lab=vcn}
C {opin.sym} 4200 -460 0 0 {name=p7 lab=vcp}
C {opin.sym} 4200 -440 0 0 {name=p10 lab=nbb}
C {opin.sym} 4200 -420 0 0 {name=p11 lab=pbb}
C {iopin.sym} 4200 -400 0 0 {name=p8 lab=vdd}
C {iopin.sym} 4200 -380 0 0 {name=p9 lab=vss}
