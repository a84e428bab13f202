v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zout.sch -- copy cascodes and PMOS flip into z} 0 -700 0 0 0.5 0.5 {}
T {PMOS cascode flip of the p copy} 0 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 300 -600 0 0 {name=RF1 W=1.41 L=5.92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -630 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 300 -570 0 1 {name=l26 lab=sf1}
C {lab_pin.sym} 280 -600 0 0 {name=l27 lab=vss}
T {25 mV only: fi must stay high at ss, -20 C, 1.62 V,} 340 -610 0 0 0.2 0.2 {}
T {where the copy cascode under it sets supply rejection} 340 -585 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 -600 0 0 {name=RF2 W=1.41 L=5.92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -630 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 800 -570 0 1 {name=l29 lab=sf2}
C {lab_pin.sym} 780 -600 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -500 0 0 {name=MF1 L=2 W=200 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -530 0 1 {name=l1 lab=sf1}
C {lab_pin.sym} 80 -500 0 0 {name=l2 lab=fi}
C {lab_pin.sym} 120 -470 0 1 {name=l3 lab=f1}
C {lab_pin.sym} 120 -500 0 1 {name=l4 lab=vdd}
T {L=2 for 1/f noise, wide for a low V_SG at ss, -20 C} 160 -520 0 0 0.2 0.2 {}
T {keeps node fi above 0.45 V at 1.62 V} 160 -495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -350 0 0 {name=MFC1 L=0.5 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -380 0 1 {name=l5 lab=f1}
C {lab_pin.sym} 80 -350 0 0 {name=l6 lab=vcp}
C {lab_pin.sym} 120 -320 0 1 {name=l7 lab=fi}
C {lab_pin.sym} 120 -350 0 1 {name=l8 lab=vdd}
T {wide-swing cascode: fi is one V_SG below vdd} 160 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=MF2 L=2 W=200 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -530 0 1 {name=l9 lab=sf2}
C {lab_pin.sym} 580 -500 0 0 {name=l10 lab=fi}
C {lab_pin.sym} 620 -470 0 1 {name=l11 lab=f2}
C {lab_pin.sym} 620 -500 0 1 {name=l12 lab=vdd}
T {matched to MF1} 660 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -350 0 0 {name=MFC2 L=0.5 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -380 0 1 {name=l13 lab=f2}
C {lab_pin.sym} 580 -350 0 0 {name=l14 lab=vcp}
C {lab_pin.sym} 620 -320 0 1 {name=l15 lab=z}
C {lab_pin.sym} 620 -350 0 1 {name=l16 lab=vdd}
T {sources I_B - I_p into z} 660 -360 0 0 0.2 0.2 {}
T {NMOS copy cascodes} 0 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=MCP L=0.5 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l17 lab=fi}
C {lab_pin.sym} 80 -100 0 0 {name=l18 lab=vcz}
C {lab_pin.sym} 120 -70 0 1 {name=l19 lab=cp}
C {lab_pin.sym} 120 -100 0 1 {name=l20 lab=vss}
T {weak inversion: needs 0.1 V above the copy} 160 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MCN L=0.5 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l21 lab=z}
C {lab_pin.sym} 580 -100 0 0 {name=l22 lab=vcz}
C {lab_pin.sym} 620 -70 0 1 {name=l23 lab=cn}
C {lab_pin.sym} 620 -100 0 1 {name=l24 lab=vss}
T {draws I_B - I_n from z} 660 -110 0 0 0.2 0.2 {}
T {both copy cascodes one resistor unit below vcn: z sits at 0.45 V} 660 -85 0 0 0.2 0.2 {}
T {at the hot low-supply corners} 660 -60 0 0 0.2 0.2 {}
C {ipin.sym} 1000 -500 0 0 {name=p1 lab=cp}
C {ipin.sym} 1000 -460 0 0 {name=p2 lab=cn}
C {opin.sym} 1000 -420 0 0 {name=p3 lab=z}
C {ipin.sym} 1000 -340 0 0 {name=p8 lab=vcz}
C {ipin.sym} 1000 -300 0 0 {name=p5 lab=vcp}
C {iopin.sym} 1000 -260 0 0 {name=p6 lab=vdd}
C {iopin.sym} 1000 -220 0 0 {name=p7 lab=vss}
