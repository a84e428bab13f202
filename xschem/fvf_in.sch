v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fvf_in.sch -- folded flipped voltage follower input} 0 -700 0 0 0.5 0.5 {}
T {Current source of the follower} 0 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 100 -520 0 0 {name=RA W=1.41 L=33.84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -550 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 100 -490 0 1 {name=l2 lab=sa}
C {lab_pin.sym} 80 -520 0 0 {name=l3 lab=vss}
T {0.12 V at 15 uA cuts PMOS flicker} 140 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=MPA L=3 W=48 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -430 0 1 {name=l4 lab=sa}
C {lab_pin.sym} 80 -400 0 0 {name=l5 lab=pa}
C {lab_pin.sym} 120 -370 0 1 {name=l6 lab=a}
C {lab_pin.sym} 120 -400 0 1 {name=l7 lab=vdd}
T {I_A 15 uA, six replica fingers} 160 -410 0 0 0.2 0.2 {}
T {Follower and fold} 500 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -400 0 0 {name=M1 L=0.5 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l8 lab=a}
C {lab_pin.sym} 480 -400 0 0 {name=l9 lab=vb}
C {lab_pin.sym} 520 -370 0 1 {name=l10 lab=in}
C {lab_pin.sym} 520 -400 0 1 {name=l11 lab=in}
T {weak inversion, body on its source in an isolated p-well:} 560 -410 0 0 0.2 0.2 {}
T {keeps vb under 1.33 V at ss, 1.62 V, -20 C} 560 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=MCG L=0.5 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=l12 lab=a}
C {lab_pin.sym} 880 -400 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 920 -370 0 1 {name=l14 lab=b}
C {lab_pin.sym} 920 -400 0 1 {name=l15 lab=vdd}
T {gate at vss holds node a one V_SG up,} 960 -420 0 0 0.2 0.2 {}
T {so M1 keeps V_DS at ff, 85 C} 960 -395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=MS L=8 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l16 lab=b}
C {lab_pin.sym} 880 -200 0 0 {name=l17 lab=ns}
C {lab_pin.sym} 920 -170 0 1 {name=l18 lab=ss}
C {lab_pin.sym} 920 -200 0 1 {name=l19 lab=vss}
T {fold sink 2.5 uA, 0.3 V of degeneration, wide so it} 960 -210 0 0 0.2 0.2 {}
T {stays saturated when b falls at 8 uA, ff, 85 C} 960 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -80 0 0 {name=RS W=1.41 L=521.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -110 0 1 {name=l20 lab=ss}
C {lab_pin.sym} 900 -50 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 880 -80 0 0 {name=l22 lab=vss}
T {Shunt, copy and their degeneration} 0 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MC2 L=0.5 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l23 lab=in}
C {lab_pin.sym} 80 100 0 0 {name=l24 lab=vcn}
C {lab_pin.sym} 120 130 0 1 {name=l25 lab=d2}
C {lab_pin.sym} 120 100 0 1 {name=l26 lab=vss}
T {same line as the copy cascode, so M2 and M3} 160 80 0 0 0.2 0.2 {}
T {see equal V_DS and the copy ratio holds} 160 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 250 0 0 {name=M2 L=6 W=96 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 220 0 1 {name=l27 lab=d2}
C {lab_pin.sym} 80 250 0 0 {name=l28 lab=b}
C {lab_pin.sym} 120 280 0 1 {name=l29 lab=s2}
C {lab_pin.sym} 120 250 0 1 {name=l30 lab=vss}
T {W/L 16 keeps V_DSAT near 0.1 V at ff, 85 C;} 160 230 0 0 0.2 0.2 {}
T {its gate area is the loop's dominant capacitance} 160 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 380 0 0 {name=R2 W=1.41 L=36.66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 350 0 1 {name=l31 lab=s2}
C {lab_pin.sym} 100 410 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 80 380 0 0 {name=l33 lab=vss}
T {0.1 V at 12 uA, leaves the copy headroom} 140 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=M3 L=6 W=96 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l34 lab=cp}
C {lab_pin.sym} 580 250 0 0 {name=l35 lab=b}
C {lab_pin.sym} 620 280 0 1 {name=l36 lab=s3}
C {lab_pin.sym} 620 250 0 1 {name=l37 lab=vss}
T {1:1 copy of M2} 660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 380 0 0 {name=R3 W=1.41 L=36.66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 350 0 1 {name=l38 lab=s3}
C {lab_pin.sym} 600 410 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 580 380 0 0 {name=l40 lab=vss}
C {iopin.sym} 1300 -400 0 0 {name=p1 lab=in}
C {opin.sym} 1300 -360 0 0 {name=p2 lab=cp}
C {ipin.sym} 1300 -320 0 0 {name=p3 lab=vb}
C {ipin.sym} 1300 -280 0 0 {name=p4 lab=pa}
C {ipin.sym} 1300 -240 0 0 {name=p5 lab=ns}
C {ipin.sym} 1300 -200 0 0 {name=p6 lab=vcn}
C {iopin.sym} 1300 -160 0 0 {name=p7 lab=vdd}
C {iopin.sym} 1300 -120 0 0 {name=p8 lab=vss}
