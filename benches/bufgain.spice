ammnotch buffer gain bench
* ----------------------------------------------------------------------------
* bufgain.spice -- core with z forced over 0.45-1.1 V, 2 pF on vout
* ----------------------------------------------------------------------------
* A cell's input window is the z range over which its input pair carries at
* least 10% of its 2.5 uA, read on its sense mirror (gn for the NMOS cell,
* dp for the PMOS cell) against a copy of that diode fed 0.25 uA.

vsupply   supply  0   {vdd}
rsupply   supply  vdd 1
iiref     supply  iref 5u
riref     iref    0   100meg
xcore     iref p n z vout vdd 0  core
vz        z       0   0.9
cload     vout    0   2p

* ---- replicas of the sense mirror diodes at 10% of the bias -------------------
xrn       rn      vdd    0       sky130_fd_pr__res_high_po W=0.69 L=85
ign10     gn10    0      dc 0.25u
xgn10     gn10    gn10   rn      vdd     sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
+         ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xrp       rp      0      0       sky130_fd_pr__res_high_po W=0.69 L=170
idp10     vdd     dp10   dc 0.25u
xdp10     dp10    dp10   rp      0       sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1
+         ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

.control
set num_threads=1
dc vz 0.45 1.1 2m

* ---- incremental gain and offset ---------------------------------------------
let buf_gain = deriv(v(vout))
let buf_err = 100*abs(buf_gain - 1)
meas dc buf_err_row max buf_err from=0.5 to=1.1
meas dc buf_err_full max buf_err from=0.45 to=1.1
let buf_offset = 1e3*(v(vout) - v(z))
meas dc buf_offset_mid find buf_offset at=0.9
echo err_pct = $&buf_err_row
echo err_full_pct = $&buf_err_full
echo offset_mv = $&buf_offset_mid

* ---- each cell's window ---------------------------------------------------------
let n_on = v(xcore.xbuf.gn) le v(gn10)
let p_on = v(xcore.xbuf.dp) ge v(dp10)
let zdc = v(z)
let n_lo = vecmin(n_on*zdc + (1 - n_on)*9)
let n_hi = vecmax(n_on*zdc - (1 - n_on)*9)
let p_lo = vecmin(p_on*zdc + (1 - p_on)*9)
let p_hi = vecmax(p_on*zdc - (1 - p_on)*9)
echo win_n_lo_v = $&n_lo
echo win_n_hi_v = $&n_hi
echo win_p_lo_v = $&p_lo
echo win_p_hi_v = $&p_hi
.endc
.end
