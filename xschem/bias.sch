v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch -- reference mirrors and bias lines} 0 -900 0 0 0.5 0.5 {}
T {NMOS reference, iref 5 uA} 0 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -700 0 0 {name=MN0A L=8 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -730 0 1 {name=l1 lab=iref}
C {lab_pin.sym} 80 -700 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 120 -670 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 -700 0 1 {name=l4 lab=vss}
T {two units of the 2.5 uA NMOS line;} 160 -710 0 0 0.2 0.2 {}
T {L=8 for output resistance at 0.2 V} 160 -685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -550 0 0 {name=MN0B L=8 W=8 nf=1 mult=1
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
C {sky130_fd_pr/pfet_01v8.sym} 700 -700 0 0 {name=MP1 L=2 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -730 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 680 -700 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 720 -670 0 1 {name=l15 lab=pb}
C {lab_pin.sym} 720 -700 0 1 {name=l16 lab=vdd}
T {diode at vdd, so PMOS sources track the supply;} 760 -710 0 0 0.2 0.2 {}
T {wide for a low V_SD in the mirrors} 760 -685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -550 0 0 {name=MN1 L=8 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -580 0 1 {name=l17 lab=pb}
C {lab_pin.sym} 680 -550 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 720 -520 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 720 -550 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=CPB L=10 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 680 -400 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 720 -370 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 720 -400 0 1 {name=l24 lab=vdd}
T {decoupled to vdd, not vss} 760 -410 0 0 0.2 0.2 {}
T {Follower source line pa} 1200 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -760 0 0 {name=RA1 W=1.41 L=33.84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -790 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1300 -730 0 1 {name=l26 lab=ra1}
C {lab_pin.sym} 1280 -760 0 0 {name=l27 lab=vss}
T {six units of the MPA resistor in series:} 1340 -770 0 0 0.2 0.2 {}
T {one finger at 2.5 uA replicates 15 uA} 1340 -745 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -660 0 0 {name=RA2 W=1.41 L=33.84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -690 0 1 {name=l28 lab=ra1}
C {lab_pin.sym} 1300 -630 0 1 {name=l29 lab=ra2}
C {lab_pin.sym} 1280 -660 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 -560 0 0 {name=RA3 W=1.41 L=33.84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -590 0 1 {name=l31 lab=ra2}
C {lab_pin.sym} 1300 -530 0 1 {name=l32 lab=ra3}
C {lab_pin.sym} 1280 -560 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 -460 0 0 {name=RA4 W=1.41 L=33.84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -490 0 1 {name=l34 lab=ra3}
C {lab_pin.sym} 1300 -430 0 1 {name=l35 lab=ra4}
C {lab_pin.sym} 1280 -460 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 -360 0 0 {name=RA5 W=1.41 L=33.84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -390 0 1 {name=l37 lab=ra4}
C {lab_pin.sym} 1300 -330 0 1 {name=l38 lab=ra5}
C {lab_pin.sym} 1280 -360 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 -260 0 0 {name=RA6 W=1.41 L=33.84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -290 0 1 {name=l40 lab=ra5}
C {lab_pin.sym} 1300 -230 0 1 {name=l41 lab=ra6}
C {lab_pin.sym} 1280 -260 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -130 0 0 {name=MP2 L=3 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -160 0 1 {name=l43 lab=ra6}
C {lab_pin.sym} 1280 -130 0 0 {name=l44 lab=pa_r}
C {lab_pin.sym} 1320 -100 0 1 {name=l45 lab=qa}
C {lab_pin.sym} 1320 -130 0 1 {name=l46 lab=vdd}
T {one finger of MPA} 1360 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 20 0 0 {name=MN2 L=8 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -10 0 1 {name=l47 lab=qa}
C {lab_pin.sym} 1280 20 0 0 {name=l48 lab=iref}
C {lab_pin.sym} 1320 50 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1320 20 0 1 {name=l50 lab=vss}
T {sink at qa, one V_GS above pa_r: at 0.2 V, ss, -20 C,} 1360 10 0 0 0.2 0.2 {}
T {its output conductance moved pa with the supply} 1360 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -130 0 0 {name=MNF L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -160 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1680 -130 0 0 {name=l52 lab=qa}
C {lab_pin.sym} 1720 -100 0 1 {name=l53 lab=pa_r}
C {lab_pin.sym} 1720 -130 0 1 {name=l54 lab=vss}
T {follower closes the replica's diode loop} 1760 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 20 0 0 {name=MNFS L=8 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -10 0 1 {name=l55 lab=pa_r}
C {lab_pin.sym} 1680 20 0 0 {name=l56 lab=iref}
C {lab_pin.sym} 1720 50 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1720 20 0 1 {name=l58 lab=vss}
T {follower bias} 1760 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 170 0 0 {name=RFA1 W=0.35 L=134.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 140 0 1 {name=l59 lab=pa_r}
C {lab_pin.sym} 1700 200 0 1 {name=l60 lab=fa1}
C {lab_pin.sym} 1680 170 0 0 {name=l61 lab=vss}
T {500 kOhm with CPA: pa follows vdd above 100 kHz,} 1740 160 0 0 0.2 0.2 {}
T {where the replica loop no longer holds it} 1740 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 270 0 0 {name=RFA2 W=0.35 L=134.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 240 0 1 {name=l62 lab=fa1}
C {lab_pin.sym} 1700 300 0 1 {name=l63 lab=fa2}
C {lab_pin.sym} 1680 270 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 370 0 0 {name=RFA3 W=0.35 L=134.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 340 0 1 {name=l65 lab=fa2}
C {lab_pin.sym} 1700 400 0 1 {name=l66 lab=fa3}
C {lab_pin.sym} 1680 370 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 470 0 0 {name=RFA4 W=0.35 L=134.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 440 0 1 {name=l68 lab=fa3}
C {lab_pin.sym} 1700 500 0 1 {name=l69 lab=pa}
C {lab_pin.sym} 1680 470 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 620 0 0 {name=CPA L=10 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 590 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1680 620 0 0 {name=l72 lab=pa}
C {lab_pin.sym} 1720 650 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1720 620 0 1 {name=l74 lab=vdd}
T {3.2 pF to vdd} 1760 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 770 0 0 {name=CPA2 L=10 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 740 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1680 770 0 0 {name=l188 lab=pa}
C {lab_pin.sym} 1720 800 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 1720 770 0 1 {name=l190 lab=vdd}
T {doubled: behind 500 kOhm, pa must follow vdd at 1 MHz, and} 1760 760 0 0 0.2 0.2 {}
T {its wiring couplings set the follower path of supply rejection} 1760 785 0 0 0.2 0.2 {}
T {Fold sink line ns} 2200 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -700 0 0 {name=MP3 L=2 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -730 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 2280 -700 0 0 {name=l76 lab=pb}
C {lab_pin.sym} 2320 -670 0 1 {name=l77 lab=ns}
C {lab_pin.sym} 2320 -700 0 1 {name=l78 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -550 0 0 {name=MN3 L=8 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -580 0 1 {name=l79 lab=ns}
C {lab_pin.sym} 2280 -550 0 0 {name=l80 lab=ns}
C {lab_pin.sym} 2320 -520 0 1 {name=l81 lab=ss3}
C {lab_pin.sym} 2320 -550 0 1 {name=l82 lab=vss}
T {replica of MS with its resistor} 2360 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 -430 0 0 {name=RN3 W=1.41 L=521.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 -460 0 1 {name=l83 lab=ss3}
C {lab_pin.sym} 2300 -400 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 2280 -430 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -300 0 0 {name=CNS L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -330 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 2280 -300 0 0 {name=l87 lab=ns}
C {lab_pin.sym} 2320 -270 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 2320 -300 0 1 {name=l89 lab=vss}
T {Follower gate line vb} 2800 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -700 0 0 {name=MP4 L=4 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -730 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 2880 -700 0 0 {name=l91 lab=pb}
C {lab_pin.sym} 2920 -670 0 1 {name=l92 lab=vb_r}
C {lab_pin.sym} 2920 -700 0 1 {name=l93 lab=vdd}
T {long for output resistance: no cascode fits} 2960 -710 0 0 0.2 0.2 {}
T {above vb at ss, -20 C, 1.62 V} 2960 -685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -550 0 0 {name=MN4 L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -580 0 1 {name=l94 lab=vb_r}
C {lab_pin.sym} 2880 -550 0 0 {name=l95 lab=vb_r}
C {lab_pin.sym} 2920 -520 0 1 {name=l96 lab=vpt}
C {lab_pin.sym} 2920 -550 0 1 {name=l97 lab=vpt}
T {M1 at its current density and in its own p-well,} 2960 -560 0 0 0.2 0.2 {}
T {so the inputs sit at vpt} 2960 -535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -400 0 0 {name=MN4B L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -430 0 1 {name=l98 lab=vpt}
C {lab_pin.sym} 2880 -400 0 0 {name=l99 lab=vpt}
C {lab_pin.sym} 2920 -370 0 1 {name=l100 lab=vx}
C {lab_pin.sym} 2920 -400 0 1 {name=l101 lab=vss}
T {input level 0.69 V, 0.64-0.75 V over corners} 2960 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3100 -330 0 0 {name=RX W=1.41 L=101.52 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3100 -360 0 1 {name=l102 lab=vx}
C {lab_pin.sym} 3100 -300 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 3080 -330 0 0 {name=l104 lab=vss}
T {60 mV lifts the inputs, so iin keeps 0.1 V at ff, 85 C,} 3140 -340 0 0 0.2 0.2 {}
T {8 uA and the top codes under mismatch} 3140 -315 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2900 -200 0 0 {name=RFB1 W=0.35 L=134.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2900 -230 0 1 {name=l105 lab=vb_r}
C {lab_pin.sym} 2900 -170 0 1 {name=l106 lab=fb1}
C {lab_pin.sym} 2880 -200 0 0 {name=l107 lab=vss}
T {500 kOhm with CVB: vb ripple moves the inputs, and the 20 pF} 2940 -210 0 0 0.2 0.2 {}
T {photodiode turns it into current above 100 kHz} 2940 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2900 -100 0 0 {name=RFB2 W=0.35 L=134.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2900 -130 0 1 {name=l108 lab=fb1}
C {lab_pin.sym} 2900 -70 0 1 {name=l109 lab=fb2}
C {lab_pin.sym} 2880 -100 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2900 0 0 0 {name=RFB3 W=0.35 L=134.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2900 -30 0 1 {name=l111 lab=fb2}
C {lab_pin.sym} 2900 30 0 1 {name=l112 lab=fb3}
C {lab_pin.sym} 2880 0 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2900 100 0 0 {name=RFB4 W=0.35 L=134.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2900 70 0 1 {name=l114 lab=fb3}
C {lab_pin.sym} 2900 130 0 1 {name=l115 lab=vb}
C {lab_pin.sym} 2880 100 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2900 250 0 0 {name=CVB L=20 W=70 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 220 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 2880 250 0 0 {name=l118 lab=vb}
C {lab_pin.sym} 2920 280 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2920 250 0 1 {name=l120 lab=vss}
T {11 pF to vss} 2960 240 0 0 0.2 0.2 {}
T {Copy cascode line vcn} 3500 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -700 0 0 {name=MP5 L=2 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -730 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 3580 -700 0 0 {name=l122 lab=pb}
C {lab_pin.sym} 3620 -670 0 1 {name=l123 lab=vcn}
C {lab_pin.sym} 3620 -700 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 3600 -610 0 0 {name=RDN1 W=0.69 L=26.875 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 -640 0 1 {name=l125 lab=vcn}
C {lab_pin.sym} 3600 -580 0 1 {name=l181 lab=vcz}
C {lab_pin.sym} 3580 -610 0 0 {name=l182 lab=vss}
T {vcz, one unit (32 mV) below vcn, gates both copy cascodes, so that} 3640 -640 0 0 0.2 0.2 {}
T {MCN keeps V_DS under z, which sits at 0.45 V at the hot low-supply corners} 3640 -615 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 -550 0 0 {name=RDN2 W=0.69 L=188.125 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 -520 0 1 {name=l126 lab=br}
C {lab_pin.sym} 3580 -550 0 0 {name=l127 lab=vss}
T {0.25 V over the replica keeps M2 about 55 mV or more} 3640 -565 0 0 0.2 0.2 {}
T {above V_DSAT at every corner; M3 sits one unit lower} 3640 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -450 0 0 {name=MN5 L=6 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -480 0 1 {name=l128 lab=br}
C {lab_pin.sym} 3580 -450 0 0 {name=l129 lab=br}
C {lab_pin.sym} 3620 -420 0 1 {name=l130 lab=s5}
C {lab_pin.sym} 3620 -450 0 1 {name=l131 lab=vss}
T {replica of M2 at its current density} 3660 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 -330 0 0 {name=RN5 W=1.41 L=179.07 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 -360 0 1 {name=l132 lab=s5}
C {lab_pin.sym} 3600 -300 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 3580 -330 0 0 {name=l134 lab=vss}
T {replica of R2} 3640 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -200 0 0 {name=CVN L=10 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -230 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 3580 -200 0 0 {name=l136 lab=vcn}
C {lab_pin.sym} 3620 -170 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 3620 -200 0 1 {name=l138 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -50 0 0 {name=CVZ L=10 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -80 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 3580 -50 0 0 {name=l184 lab=vcz}
C {lab_pin.sym} 3620 -20 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 3620 -50 0 1 {name=l186 lab=vss}
T {Flip cascode line vcp} 4200 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 4300 -760 0 0 {name=RP6 W=1.41 L=29.19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4300 -790 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 4300 -730 0 1 {name=l140 lab=sf6}
C {lab_pin.sym} 4280 -760 0 0 {name=l141 lab=vss}
T {replica of RF} 4340 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -640 0 0 {name=MP6 L=2 W=24 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 -670 0 1 {name=l142 lab=sf6}
C {lab_pin.sym} 4280 -640 0 0 {name=l143 lab=pr}
C {lab_pin.sym} 4320 -610 0 1 {name=l144 lab=pr}
C {lab_pin.sym} 4320 -640 0 1 {name=l145 lab=vdd}
T {replica of MF} 4360 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4300 -520 0 0 {name=RDP W=0.69 L=140 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4300 -550 0 1 {name=l146 lab=pr}
C {lab_pin.sym} 4300 -490 0 1 {name=l147 lab=vcp}
C {lab_pin.sym} 4280 -520 0 0 {name=l148 lab=vss}
T {0.17 V below the replica keeps MF1 and MF2} 4340 -530 0 0 0.2 0.2 {}
T {above V_DSAT at every corner} 4340 -505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 -390 0 0 {name=MN6 L=8 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 -420 0 1 {name=l149 lab=vcp}
C {lab_pin.sym} 4280 -390 0 0 {name=l150 lab=iref}
C {lab_pin.sym} 4320 -360 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 4320 -390 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -240 0 0 {name=CPC L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 -270 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 4280 -240 0 0 {name=l154 lab=vcp}
C {lab_pin.sym} 4320 -210 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 4320 -240 0 1 {name=l156 lab=vdd}
T {Buffer's own unit lines nbb and pbb} 4900 -820 0 0 0.3 0.3 {}
T {The buffer's gates swing with z at the cell hand-over; on shared} 4900 -780 0 0 0.2 0.2 {}
T {lines that ripple reached the input followers and raised Z_in.} 4900 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 -650 0 0 {name=MN8 L=8 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 -680 0 1 {name=l157 lab=pbb}
C {lab_pin.sym} 4980 -650 0 0 {name=l158 lab=iref}
C {lab_pin.sym} 5020 -620 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 5020 -650 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5000 -500 0 0 {name=MP8 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 -530 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 4980 -500 0 0 {name=l162 lab=pbb}
C {lab_pin.sym} 5020 -470 0 1 {name=l163 lab=pbb}
C {lab_pin.sym} 5020 -500 0 1 {name=l164 lab=vdd}
T {PMOS unit diode at vdd} 5060 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 -350 0 0 {name=CPBB L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 -380 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 4980 -350 0 0 {name=l166 lab=pbb}
C {lab_pin.sym} 5020 -320 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 5020 -350 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -650 0 0 {name=MP9 L=2 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 -680 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 5380 -650 0 0 {name=l170 lab=pb}
C {lab_pin.sym} 5420 -620 0 1 {name=l171 lab=nbb}
C {lab_pin.sym} 5420 -650 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5400 -500 0 0 {name=MN9 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 -530 0 1 {name=l173 lab=nbb}
C {lab_pin.sym} 5380 -500 0 0 {name=l174 lab=nbb}
C {lab_pin.sym} 5420 -470 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 5420 -500 0 1 {name=l176 lab=vss}
T {NMOS unit diode at vss, W = 1: twice the buffer's unit current} 5460 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 -350 0 0 {name=CNBB L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 -380 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 5380 -350 0 0 {name=l178 lab=nbb}
C {lab_pin.sym} 5420 -320 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 5420 -350 0 1 {name=l180 lab=vss}
C {iopin.sym} 5900 -700 0 0 {name=p1 lab=iref}
C {opin.sym} 5900 -660 0 0 {name=p2 lab=pb}
C {opin.sym} 5900 -620 0 0 {name=p3 lab=pa}
C {opin.sym} 5900 -580 0 0 {name=p4 lab=ns}
C {opin.sym} 5900 -540 0 0 {name=p5 lab=vb}
C {opin.sym} 5900 -500 0 0 {name=p6 lab=vcn}
C {opin.sym} 5900 -460 0 0 {name=p7 lab=vcz}
C {opin.sym} 5900 -420 0 0 {name=p8 lab=vcp}
C {opin.sym} 5900 -380 0 0 {name=p9 lab=nbb}
C {opin.sym} 5900 -340 0 0 {name=p10 lab=pbb}
C {iopin.sym} 5900 -300 0 0 {name=p11 lab=vdd}
C {iopin.sym} 5900 -260 0 0 {name=p12 lab=vss}
