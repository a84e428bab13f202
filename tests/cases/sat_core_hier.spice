* hierarchical core for the saturation margin tool
.subckt blk in out vb vdd vss
XM1 out vb in vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1 m=1
XMP out vb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
XC vss vb vss vss sky130_fd_pr__nfet_01v8 L=10 W=10 nf=1
XR in vss vss sky130_fd_pr__res_high_po W=1.41 L=10 mult=1 m=1
.ends
.subckt buffer z vout vdd vss
XMB vout z s vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
.ends
.subckt core p z vout vdd vss
xfp p mid vbias vdd vss blk
xbuf z vout vdd vss buffer
.ends
