v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_drv.sch -- trim switch gate drivers} -1100 -420 0 0 0.5 0.5 {}
T {Filtered supply} -1100 -300 0 0 0.3 0.3 {}
T {The gate lines carry this rail into the notch strings, through the gate capacitance and through
the switches' R_on against the photocurrent, so it is filtered to 8 kHz (-22 dB at 100 kHz).
notch_rc also balances the gate coupling into p and n with one dummy gate a bit. The drivers draw
only leakage, so the 2 MOhm drops microvolts. vddf settles in about 0.1 ms after power-up.} -1100 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1100 -60 0 0 {name=RF1 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -1100 -90 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -1100 -30 0 1 {name=l2 lab=f1}
C {lab_pin.sym} -1120 -60 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -980 -60 0 0 {name=RF2 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -980 -90 0 1 {name=l4 lab=f1}
C {lab_pin.sym} -980 -30 0 1 {name=l5 lab=f2}
C {lab_pin.sym} -1000 -60 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -860 -60 0 0 {name=RF3 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -860 -90 0 1 {name=l7 lab=f2}
C {lab_pin.sym} -860 -30 0 1 {name=l8 lab=f3}
C {lab_pin.sym} -880 -60 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -740 -60 0 0 {name=RF4 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -740 -90 0 1 {name=l10 lab=f3}
C {lab_pin.sym} -740 -30 0 1 {name=l11 lab=f4}
C {lab_pin.sym} -760 -60 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -620 -60 0 0 {name=RF5 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -620 -90 0 1 {name=l13 lab=f4}
C {lab_pin.sym} -620 -30 0 1 {name=l14 lab=vddf}
C {lab_pin.sym} -640 -60 0 0 {name=l15 lab=vss}
T {five 0.4 MOhm poly sections in series, 2 MOhm} -1100 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1100 150 0 0 {name=MC1 L=15 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1080 120 0 1 {name=l16 lab=vss}
C {lab_pin.sym} -1120 150 0 0 {name=l17 lab=vddf}
C {lab_pin.sym} -1080 180 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -1080 150 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -960 150 0 0 {name=MC2 L=15 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -940 120 0 1 {name=l20 lab=vss}
C {lab_pin.sym} -980 150 0 0 {name=l21 lab=vddf}
C {lab_pin.sym} -940 180 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -940 150 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -820 150 0 0 {name=MC3 L=15 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -800 120 0 1 {name=l24 lab=vss}
C {lab_pin.sym} -840 150 0 0 {name=l25 lab=vddf}
C {lab_pin.sym} -800 180 0 1 {name=l26 lab=vss}
C {lab_pin.sym} -800 150 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -680 150 0 0 {name=MC4 L=15 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -660 120 0 1 {name=l28 lab=vss}
C {lab_pin.sym} -700 150 0 0 {name=l29 lab=vddf}
C {lab_pin.sym} -660 180 0 1 {name=l30 lab=vss}
C {lab_pin.sym} -660 150 0 1 {name=l31 lab=vss}
T {gate capacitors in inversion, 4 x 2.5 pF} -1100 220 0 0 0.2 0.2 {}
T {Inverters, gI = not trimI} 0 -300 0 0 0.3 0.3 {}
T {Each output drives 0.1 pF (g4) to 1.4 pF (g0) of switch gates. The code is static, so the inverters are sized for leakage.} 0 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP0 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l32 lab=vddf}
C {lab_pin.sym} -20 -100 0 0 {name=l33 lab=trim0}
C {lab_pin.sym} 20 -70 0 1 {name=l34 lab=g0}
C {lab_pin.sym} 20 -100 0 1 {name=l35 lab=vddf}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN0 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l36 lab=g0}
C {lab_pin.sym} -20 100 0 0 {name=l37 lab=trim0}
C {lab_pin.sym} 20 130 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MP1 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l40 lab=vddf}
C {lab_pin.sym} 380 -100 0 0 {name=l41 lab=trim1}
C {lab_pin.sym} 420 -70 0 1 {name=l42 lab=g1}
C {lab_pin.sym} 420 -100 0 1 {name=l43 lab=vddf}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MN1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l44 lab=g1}
C {lab_pin.sym} 380 100 0 0 {name=l45 lab=trim1}
C {lab_pin.sym} 420 130 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MP2 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l48 lab=vddf}
C {lab_pin.sym} 780 -100 0 0 {name=l49 lab=trim2}
C {lab_pin.sym} 820 -70 0 1 {name=l50 lab=g2}
C {lab_pin.sym} 820 -100 0 1 {name=l51 lab=vddf}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MN2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l52 lab=g2}
C {lab_pin.sym} 780 100 0 0 {name=l53 lab=trim2}
C {lab_pin.sym} 820 130 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MP3 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l56 lab=vddf}
C {lab_pin.sym} 1180 -100 0 0 {name=l57 lab=trim3}
C {lab_pin.sym} 1220 -70 0 1 {name=l58 lab=g3}
C {lab_pin.sym} 1220 -100 0 1 {name=l59 lab=vddf}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MN3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l60 lab=g3}
C {lab_pin.sym} 1180 100 0 0 {name=l61 lab=trim3}
C {lab_pin.sym} 1220 130 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=l63 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=MP4 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l64 lab=vddf}
C {lab_pin.sym} 1580 -100 0 0 {name=l65 lab=trim4}
C {lab_pin.sym} 1620 -70 0 1 {name=l66 lab=g4}
C {lab_pin.sym} 1620 -100 0 1 {name=l67 lab=vddf}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MN4 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=l68 lab=g4}
C {lab_pin.sym} 1580 100 0 0 {name=l69 lab=trim4}
C {lab_pin.sym} 1620 130 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1620 100 0 1 {name=l71 lab=vss}
T {L 0.5 for leakage} 60 -115 0 0 0.2 0.2 {}
T {half the PMOS width} 60 85 0 0 0.2 0.2 {}
T {L 0.5 for leakage} 460 -115 0 0 0.2 0.2 {}
T {half the PMOS width} 460 85 0 0 0.2 0.2 {}
T {L 0.5 for leakage} 860 -115 0 0 0.2 0.2 {}
T {half the PMOS width} 860 85 0 0 0.2 0.2 {}
T {L 0.5 for leakage} 1260 -115 0 0 0.2 0.2 {}
T {half the PMOS width} 1260 85 0 0 0.2 0.2 {}
T {L 0.5 for leakage} 1660 -115 0 0 0.2 0.2 {}
T {half the PMOS width} 1660 85 0 0 0.2 0.2 {}
T {Ports} 2000 -300 0 0 0.3 0.3 {}
C {ipin.sym} 2000 -240 0 0 {name=p1 lab=trim0}
C {ipin.sym} 2000 -200 0 0 {name=p2 lab=trim1}
C {ipin.sym} 2000 -160 0 0 {name=p3 lab=trim2}
C {ipin.sym} 2000 -120 0 0 {name=p4 lab=trim3}
C {ipin.sym} 2000 -80 0 0 {name=p5 lab=trim4}
C {opin.sym} 2000 -40 0 0 {name=p6 lab=g0}
C {opin.sym} 2000 0 0 0 {name=p7 lab=g1}
C {opin.sym} 2000 40 0 0 {name=p8 lab=g2}
C {opin.sym} 2000 80 0 0 {name=p9 lab=g3}
C {opin.sym} 2000 120 0 0 {name=p10 lab=g4}
C {iopin.sym} 2000 160 0 0 {name=p11 lab=vdd}
C {iopin.sym} 2000 200 0 0 {name=p12 lab=vss}
