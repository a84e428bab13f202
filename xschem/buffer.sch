v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buffer.sch -- class-AB unity buffer from two complementary FVF cells} 0 -1250 0 0 0.5 0.5 {}
C {ipin.sym} -400 -1000 0 0 {name=p1 lab=z}
C {opin.sym} -300 -960 0 0 {name=p2 lab=vout}
C {ipin.sym} -400 -920 0 0 {name=p3 lab=nb}
C {ipin.sym} -400 -880 0 0 {name=p4 lab=pb}
C {iopin.sym} -300 -840 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -800 0 0 {name=p6 lab=vss}
T {NMOS cell: follower bias} 0 -1130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1000 0 0 {name=MPA0 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 1 {name=l_mpa0_s lab=vdd}
C {lab_pin.sym} -20 -1000 0 0 {name=l_mpa0_g lab=pb}
C {lab_pin.sym} 20 -970 0 1 {name=l_mpa0_d lab=na1}
C {lab_pin.sym} 20 -1000 0 1 {name=l_mpa0_b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 -1000 0 0 {name=MPA1 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -1030 0 1 {name=l_mpa1_s lab=na1}
C {lab_pin.sym} 140 -1000 0 0 {name=l_mpa1_g lab=pb}
C {lab_pin.sym} 180 -970 0 1 {name=l_mpa1_d lab=na2}
C {lab_pin.sym} 180 -1000 0 1 {name=l_mpa1_b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 -1000 0 0 {name=MPA2 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -1030 0 1 {name=l_mpa2_s lab=na2}
C {lab_pin.sym} 300 -1000 0 0 {name=l_mpa2_g lab=pb}
C {lab_pin.sym} 340 -970 0 1 {name=l_mpa2_d lab=na3}
C {lab_pin.sym} 340 -1000 0 1 {name=l_mpa2_b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 -1000 0 0 {name=MPA3 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -1030 0 1 {name=l_mpa3_s lab=na3}
C {lab_pin.sym} 460 -1000 0 0 {name=l_mpa3_g lab=pb}
C {lab_pin.sym} 500 -970 0 1 {name=l_mpa3_d lab=na4}
C {lab_pin.sym} 500 -1000 0 1 {name=l_mpa3_b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 -1000 0 0 {name=MPA4 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -1030 0 1 {name=l_mpa4_s lab=na4}
C {lab_pin.sym} 620 -1000 0 0 {name=l_mpa4_g lab=pb}
C {lab_pin.sym} 660 -970 0 1 {name=l_mpa4_d lab=na5}
C {lab_pin.sym} 660 -1000 0 1 {name=l_mpa4_b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1000 0 0 {name=MPA5 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -1030 0 1 {name=l_mpa5_s lab=na5}
C {lab_pin.sym} 780 -1000 0 0 {name=l_mpa5_g lab=pb}
C {lab_pin.sym} 820 -970 0 1 {name=l_mpa5_d lab=na6}
C {lab_pin.sym} 820 -1000 0 1 {name=l_mpa5_b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 -1000 0 0 {name=MPA6 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -1030 0 1 {name=l_mpa6_s lab=na6}
C {lab_pin.sym} 940 -1000 0 0 {name=l_mpa6_g lab=pb}
C {lab_pin.sym} 980 -970 0 1 {name=l_mpa6_d lab=na7}
C {lab_pin.sym} 980 -1000 0 1 {name=l_mpa6_b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -1000 0 0 {name=MPA7 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -1030 0 1 {name=l_mpa7_s lab=na7}
C {lab_pin.sym} 1100 -1000 0 0 {name=l_mpa7_g lab=pb}
C {lab_pin.sym} 1140 -970 0 1 {name=l_mpa7_d lab=an}
C {lab_pin.sym} 1140 -1000 0 1 {name=l_mpa7_b lab=vdd}
T {eight pb units in series: Ib/8 into an} 0 -1090 0 0 0.2 0.2 {}
T {NMOS cell: follower, shunt and cascode line} 0 -880 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -780 0 0 {name=MN1A L=2 W=9 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -810 0 1 {name=l_mn1a_d lab=an}
C {lab_pin.sym} -20 -780 0 0 {name=l_mn1a_g lab=z}
C {lab_pin.sym} 20 -750 0 1 {name=l_mn1a_s lab=sn}
C {lab_pin.sym} 20 -780 0 1 {name=l_mn1a_b lab=vss}
T {1/8 of MN1B at Ib/8: same density,} 70 -800 0 0 0.2 0.2 {}
T {so sn = z - VGS of the pair} 70 -775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -780 0 0 {name=MN3 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -810 0 1 {name=l_mn3_d lab=sn}
C {lab_pin.sym} 380 -780 0 0 {name=l_mn3_g lab=an}
C {lab_pin.sym} 420 -750 0 1 {name=l_mn3_s lab=vss}
C {lab_pin.sym} 420 -780 0 1 {name=l_mn3_b lab=vss}
T {shunt: its VGS at 8 uA keeps an} 470 -800 0 0 0.2 0.2 {}
T {above sn up to z = 1.1 V} 470 -775 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -780 0 0 {name=CCN model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -810 0 1 {name=l_ccn_t lab=an}
C {lab_pin.sym} 800 -750 0 1 {name=l_ccn_b lab=vss}
T {0.3 pF: dominant pole of the follower} 850 -800 0 0 0.2 0.2 {}
T {loop, bottom plate on vss} 850 -775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -780 0 0 {name=MK L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -810 0 1 {name=l_mk_d lab=vc}
C {lab_pin.sym} 1180 -780 0 0 {name=l_mk_g lab=vc}
C {lab_pin.sym} 1220 -750 0 1 {name=l_mk_s lab=sn}
C {lab_pin.sym} 1220 -780 0 1 {name=l_mk_b lab=vss}
T {long diode on sn: vc is 0.27 V} 1270 -800 0 0 0.2 0.2 {}
T {above the cascode VGS} 1270 -775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -780 0 0 {name=MPK L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -810 0 1 {name=l_mpk_s lab=vdd}
C {lab_pin.sym} 1580 -780 0 0 {name=l_mpk_g lab=pb}
C {lab_pin.sym} 1620 -750 0 1 {name=l_mpk_d lab=vc}
C {lab_pin.sym} 1620 -780 0 1 {name=l_mpk_b lab=vdd}
T {pb unit} 1670 -790 0 0 0.2 0.2 {}
T {NMOS cell: sense and feedback pair} 0 -630 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -530 0 0 {name=MN1B L=2 W=72 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -560 0 1 {name=l_mn1b_d lab=q1}
C {lab_pin.sym} -20 -530 0 0 {name=l_mn1b_g lab=z}
C {lab_pin.sym} 20 -500 0 1 {name=l_mn1b_s lab=sn}
C {lab_pin.sym} 20 -530 0 1 {name=l_mn1b_b lab=vss}
T {weak inversion at 2.5 uA; 144 um2} 70 -550 0 0 0.2 0.2 {}
T {of gate for 1/f noise} 70 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -530 0 0 {name=MN2 L=2 W=72 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -560 0 1 {name=l_mn2_d lab=q2}
C {lab_pin.sym} 380 -530 0 0 {name=l_mn2_g lab=vout}
C {lab_pin.sym} 420 -500 0 1 {name=l_mn2_s lab=sn}
C {lab_pin.sym} 420 -530 0 1 {name=l_mn2_b lab=vss}
T {matches MN1B: vout settles where} 470 -550 0 0 0.2 0.2 {}
T {MN2 carries the sensed current} 470 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -530 0 0 {name=MC1 L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -560 0 1 {name=l_mc1_d lab=dn}
C {lab_pin.sym} 780 -530 0 0 {name=l_mc1_g lab=vc}
C {lab_pin.sym} 820 -500 0 1 {name=l_mc1_s lab=q1}
C {lab_pin.sym} 820 -530 0 1 {name=l_mc1_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -530 0 0 {name=MC2 L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -560 0 1 {name=l_mc2_d lab=vout}
C {lab_pin.sym} 1180 -530 0 0 {name=l_mc2_g lab=vc}
C {lab_pin.sym} 1220 -500 0 1 {name=l_mc2_s lab=q2}
C {lab_pin.sym} 1220 -530 0 1 {name=l_mc2_b lab=vss}
T {equal cascodes hold q1 = q2, so the} 870 -470 0 0 0.2 0.2 {}
T {pair's drains track and CLM cancels} 870 -445 0 0 0.2 0.2 {}
T {NMOS cell: mirror of the sensed current} 0 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -280 0 0 {name=RPD W=0.69 L=85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -310 0 1 {name=l_rpd_p lab=vdd}
C {lab_pin.sym} 0 -250 0 1 {name=l_rpd_m lab=rpd}
C {lab_pin.sym} -20 -280 0 0 {name=l_rpd_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -280 0 0 {name=RPO W=0.69 L=85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -310 0 1 {name=l_rpo_p lab=vdd}
C {lab_pin.sym} 200 -250 0 1 {name=l_rpo_m lab=rpo}
C {lab_pin.sym} 180 -280 0 0 {name=l_rpo_b lab=vss}
T {40 kOhm, 0.1 V: halves the mirror's noise} 250 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -130 0 0 {name=MPD L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -160 0 1 {name=l_mpd_s lab=rpd}
C {lab_pin.sym} -20 -130 0 0 {name=l_mpd_g lab=gn}
C {lab_pin.sym} 20 -100 0 1 {name=l_mpd_d lab=dn}
C {lab_pin.sym} 20 -130 0 1 {name=l_mpd_b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -130 0 0 {name=MPO L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -160 0 1 {name=l_mpo_s lab=rpo}
C {lab_pin.sym} 380 -130 0 0 {name=l_mpo_g lab=gn}
C {lab_pin.sym} 420 -100 0 1 {name=l_mpo_d lab=vout}
C {lab_pin.sym} 420 -130 0 1 {name=l_mpo_b lab=vdd}
T {small 1:1 mirror: gn keeps few fF} 470 -150 0 0 0.2 0.2 {}
T {and its loop stays fast} 470 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -130 0 0 {name=MNF L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -160 0 1 {name=l_mnf_d lab=vdd}
C {lab_pin.sym} 780 -130 0 0 {name=l_mnf_g lab=dn}
C {lab_pin.sym} 820 -100 0 1 {name=l_mnf_s lab=gn}
C {lab_pin.sym} 820 -130 0 1 {name=l_mnf_b lab=vss}
T {follower closes the diode one VGS up:} 870 -150 0 0 0.2 0.2 {}
T {dn clears MC1 at z = 1.1 V, 1.62 V.} 870 -125 0 0 0.2 0.2 {}
T {Two units through W/L 2 keep its VGS} 870 -100 0 0 0.2 0.2 {}
T {and double its gm for the diode loop} 870 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -130 0 0 {name=CDN model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -160 0 1 {name=l_cdn_t lab=dn}
C {lab_pin.sym} 1600 -100 0 1 {name=l_cdn_b lab=vdd}
T {25 fF on dn: the diode loop through} 1650 -150 0 0 0.2 0.2 {}
T {MNF had 33 deg of margin. More slows} 1650 -125 0 0 0.2 0.2 {}
T {gn and costs supply rejection} 1650 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -130 0 0 {name=MNS L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -160 0 1 {name=l_mns_d lab=gn}
C {lab_pin.sym} 1180 -130 0 0 {name=l_mns_g lab=nb}
C {lab_pin.sym} 1220 -100 0 1 {name=l_mns_s lab=vss}
C {lab_pin.sym} 1220 -130 0 1 {name=l_mns_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 30 0 0 {name=MNS1 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 0 0 1 {name=l_mns1_d lab=gn}
C {lab_pin.sym} 1180 30 0 0 {name=l_mns1_g lab=nb}
C {lab_pin.sym} 1220 60 0 1 {name=l_mns1_s lab=vss}
C {lab_pin.sym} 1220 30 0 1 {name=l_mns1_b lab=vss}
T {two nb units} 1270 -140 0 0 0.2 0.2 {}
T {PMOS cell: follower, shunt and pair} 0 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=MP1A L=0.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l_mp1a_s lab=sp}
C {lab_pin.sym} -20 120 0 0 {name=l_mp1a_g lab=z}
C {lab_pin.sym} 20 150 0 1 {name=l_mp1a_d lab=ap}
C {lab_pin.sym} 20 120 0 1 {name=l_mp1a_b lab=sp}
T {1/4 of MP1B at Ib/4 or less. L = 0.5 um:} 70 100 0 0 0.2 0.2 {}
T {VSG 60 mV lower, so MP3 keeps 77 mV of} 70 125 0 0 0.2 0.2 {}
T {drain up to the hand-over at ss, 1.62 V, -20 C} 70 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 120 0 0 {name=MP3 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 90 0 1 {name=l_mp3_s lab=vdd}
C {lab_pin.sym} 380 120 0 0 {name=l_mp3_g lab=ap}
C {lab_pin.sym} 420 150 0 1 {name=l_mp3_d lab=sp}
C {lab_pin.sym} 420 120 0 1 {name=l_mp3_b lab=vdd}
T {wide shunt: tens of mV in triode} 470 100 0 0 0.2 0.2 {}
T {at ss, 1.62 V, -20 C} 470 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 120 0 0 {name=CCP model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 90 0 1 {name=l_ccp_t lab=ap}
C {lab_pin.sym} 800 150 0 1 {name=l_ccp_b lab=vdd}
T {0.3 pF to vdd, bottom plate on vdd:} 850 100 0 0 0.2 0.2 {}
T {the shunt gate follows the supply} 850 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 120 0 0 {name=CSP model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 90 0 1 {name=l_csp_t lab=sp}
C {lab_pin.sym} 1200 150 0 1 {name=l_csp_b lab=vss}
T {1 pF holds sp quiet while the cell is} 1250 100 0 0 0.2 0.2 {}
T {steered off; else vdd reaches vout} 1250 125 0 0 0.2 0.2 {}
T {through MP2's gate} 1250 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP1B L=0.5 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l_mp1b_s lab=sp}
C {lab_pin.sym} -20 300 0 0 {name=l_mp1b_g lab=z}
C {lab_pin.sym} 20 330 0 1 {name=l_mp1b_d lab=x1}
C {lab_pin.sym} 20 300 0 1 {name=l_mp1b_b lab=sp}
T {bodies on sp in their own n-well:} 70 280 0 0 0.2 0.2 {}
T {no body effect, gate cap bootstrapped} 70 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MP2 L=0.5 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l_mp2_s lab=sp}
C {lab_pin.sym} 380 300 0 0 {name=l_mp2_g lab=vout}
C {lab_pin.sym} 420 330 0 1 {name=l_mp2_d lab=x2}
C {lab_pin.sym} 420 300 0 1 {name=l_mp2_b lab=sp}
T {matches MP1B} 470 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MCP1 L=0.15 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l_mcp1_s lab=x1}
C {lab_pin.sym} 780 300 0 0 {name=l_mcp1_g lab=vout}
C {lab_pin.sym} 820 330 0 1 {name=l_mcp1_d lab=dp}
C {lab_pin.sym} 820 300 0 1 {name=l_mcp1_b lab=sp}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MCP2 L=0.15 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l_mcp2_s lab=x2}
C {lab_pin.sym} 1180 300 0 0 {name=l_mcp2_g lab=vout}
C {lab_pin.sym} 1220 330 0 1 {name=l_mcp2_d lab=vout}
C {lab_pin.sym} 1220 300 0 1 {name=l_mcp2_b lab=sp}
T {cascodes on vout hold x1 = x2 one short-channel} 1270 280 0 0 0.2 0.2 {}
T {VSG above vout: the L = 0.5 pair's drains match,} 1270 305 0 0 0.2 0.2 {}
T {so its DIBL leaves no gain error. Minimum L} 1270 330 0 0 0.2 0.2 {}
T {for the lowest VSG; wells on sp with the pair} 1270 355 0 0 0.2 0.2 {}
T {PMOS cell: mirror of the sensed current} 0 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MND L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l_mnd_d lab=dp}
C {lab_pin.sym} -20 520 0 0 {name=l_mnd_g lab=dp}
C {lab_pin.sym} 20 550 0 1 {name=l_mnd_s lab=rnd}
C {lab_pin.sym} 20 520 0 1 {name=l_mnd_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=MNO L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=l_mno_d lab=vout}
C {lab_pin.sym} 380 520 0 0 {name=l_mno_g lab=dp}
C {lab_pin.sym} 420 550 0 1 {name=l_mno_s lab=rno}
C {lab_pin.sym} 420 520 0 1 {name=l_mno_b lab=vss}
T {1:1, small: dp must follow sp ripple at 1 MHz} 470 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 520 0 0 {name=RND W=0.69 L=170 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 490 0 1 {name=l_rnd_p lab=rnd}
C {lab_pin.sym} 800 550 0 1 {name=l_rnd_m lab=vss}
C {lab_pin.sym} 780 520 0 0 {name=l_rnd_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 520 0 0 {name=RNO W=0.69 L=170 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 490 0 1 {name=l_rno_p lab=rno}
C {lab_pin.sym} 1000 550 0 1 {name=l_rno_m lab=vss}
C {lab_pin.sym} 980 520 0 0 {name=l_rno_b lab=vss}
T {80 kOhm, 0.2 V: mirror noise down,} 1050 500 0 0 0.2 0.2 {}
T {vout still above its headroom at 0.45 V} 1050 525 0 0 0.2 0.2 {}
T {Hand-over: z against one nfet VGS steers the PMOS cell bias} 0 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 740 0 0 {name=MVR L=1 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 710 0 1 {name=l_mvr_d lab=vr}
C {lab_pin.sym} -20 740 0 0 {name=l_mvr_g lab=vr}
C {lab_pin.sym} 20 770 0 1 {name=l_mvr_s lab=vss}
C {lab_pin.sym} 20 740 0 1 {name=l_mvr_b lab=vss}
T {wide diode: vr sits 55-60 mV under the VGS at} 70 720 0 0 0.2 0.2 {}
T {which the NMOS cell regulates, so the PMOS} 70 745 0 0 0.2 0.2 {}
T {cell hands over while its shunt still has drain} 70 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 740 0 0 {name=MPR L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 710 0 1 {name=l_mpr_s lab=vdd}
C {lab_pin.sym} 380 740 0 0 {name=l_mpr_g lab=pb}
C {lab_pin.sym} 420 770 0 1 {name=l_mpr_d lab=vr}
C {lab_pin.sym} 420 740 0 1 {name=l_mpr_b lab=vdd}
T {pb unit} 470 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 740 0 0 {name=MSA L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 710 0 1 {name=l_msa_d lab=qa}
C {lab_pin.sym} 780 740 0 0 {name=l_msa_g lab=z}
C {lab_pin.sym} 820 770 0 1 {name=l_msa_s lab=st}
C {lab_pin.sym} 820 740 0 1 {name=l_msa_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 740 0 0 {name=MSB L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 710 0 1 {name=l_msb_d lab=ap}
C {lab_pin.sym} 1180 740 0 0 {name=l_msb_g lab=vr}
C {lab_pin.sym} 1220 770 0 1 {name=l_msb_s lab=st}
C {lab_pin.sym} 1220 740 0 1 {name=l_msb_b lab=vss}
T {weak-inversion pair: MSB is the PMOS} 870 790 0 0 0.2 0.2 {}
T {follower's sink, gone 0.15 V above vr.} 870 815 0 0 0.2 0.2 {}
T {Wide, so st keeps the tail's drain} 870 840 0 0 0.2 0.2 {}
T {at the lower vr} 870 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 740 0 0 {name=MQD L=1 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 710 0 1 {name=l_mqd_s lab=vdd}
C {lab_pin.sym} 1580 740 0 0 {name=l_mqd_g lab=qa}
C {lab_pin.sym} 1620 770 0 1 {name=l_mqd_d lab=qa}
C {lab_pin.sym} 1620 740 0 1 {name=l_mqd_b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 740 0 0 {name=MQO L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 710 0 1 {name=l_mqo_s lab=vdd}
C {lab_pin.sym} 1980 740 0 0 {name=l_mqo_g lab=qa}
C {lab_pin.sym} 2020 770 0 1 {name=l_mqo_d lab=ap}
C {lab_pin.sym} 2020 740 0 1 {name=l_mqo_b lab=vdd}
T {1/190 copy of MSA lifts ap and shuts} 2070 720 0 0 0.2 0.2 {}
T {the shunt. More would run through MP1A} 2070 745 0 0 0.2 0.2 {}
T {into sp and carry vdd ripple there} 2070 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 920 0 0 {name=MNT0 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 890 0 1 {name=l_mnt0_d lab=nt1}
C {lab_pin.sym} -20 920 0 0 {name=l_mnt0_g lab=nb}
C {lab_pin.sym} 20 950 0 1 {name=l_mnt0_s lab=vss}
C {lab_pin.sym} 20 920 0 1 {name=l_mnt0_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 920 0 0 {name=MNT1 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 890 0 1 {name=l_mnt1_d lab=nt2}
C {lab_pin.sym} 180 920 0 0 {name=l_mnt1_g lab=nb}
C {lab_pin.sym} 220 950 0 1 {name=l_mnt1_s lab=nt1}
C {lab_pin.sym} 220 920 0 1 {name=l_mnt1_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 920 0 0 {name=MNT2 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 890 0 1 {name=l_mnt2_d lab=nt3}
C {lab_pin.sym} 380 920 0 0 {name=l_mnt2_g lab=nb}
C {lab_pin.sym} 420 950 0 1 {name=l_mnt2_s lab=nt2}
C {lab_pin.sym} 420 920 0 1 {name=l_mnt2_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 920 0 0 {name=MNT3 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 890 0 1 {name=l_mnt3_d lab=st}
C {lab_pin.sym} 580 920 0 0 {name=l_mnt3_g lab=nb}
C {lab_pin.sym} 620 950 0 1 {name=l_mnt3_s lab=nt3}
C {lab_pin.sym} 620 920 0 1 {name=l_mnt3_b lab=vss}
T {four nb units in series: Ib/4 tail,} 670 900 0 0 0.2 0.2 {}
T {which is the PMOS cell's whole bias} 670 925 0 0 0.2 0.2 {}
