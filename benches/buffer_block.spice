ammnotch buffer block bench
* ----------------------------------------------------------------------------
* buffer_block.spice -- output buffer alone, ideal bias, 2 pF load
* ----------------------------------------------------------------------------
* z is driven through rsrc, 1 Ohm for the sweeps and 50 kOhm (the R_z it
* sees in the IP) for the step. vdd is the corner's, set by the sign-off
* tool, and every figure is taken at it.

* ---- supply and bias lines -------------------------------------------------
* Bench parts hang on supply, ahead of vidd, so i(vidd) is the buffer's own
* current. pb is made from the supply as the bias block makes it.
vsupply   supply  0      dc {vdd} ac 0
vidd      supply  vdd    dc 0
vss       vss     0      dc 0
inb       vss     nb     dc 2.5u
xnb       nb      nb     vss     vss     sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
+         ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
ipb       pb      vss    dc 2.5u
xpb       pb      pb     supply  supply  sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
+         ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* ---- replicas of the sense mirror diodes at 10% of the bias ----------------
* A cell's input window is the z range over which its input pair carries at
* least 10% of its 2.5 uA, read on its sense mirror (gn for the NMOS cell,
* dp for the PMOS cell) against a copy of that diode fed 0.25 uA.
xrn       rn      supply vss     sky130_fd_pr__res_high_po W=0.69 L=85
ign10     gn10    vss    dc 0.25u
xgn10     gn10    gn10   rn      supply  sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
+         ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xrp       rp      vss    vss     sky130_fd_pr__res_high_po W=0.69 L=170
idp10     supply  dp10   dc 0.25u
xdp10     dp10    dp10   rp      vss     sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1
+         ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* ---- input, buffer and load ------------------------------------------------
vz        zs      vss    dc 0.9 ac 0
+         pwl(0 0.9 1u 0.9 1.1u 0.5 11u 0.5 11.1u 0.9 21u 0.9)
rsrc      zs      z      1
xbuf z vout nb pb vdd vss buffer
cload     vout    vss    2p

.control
set num_threads=1
save v(z) v(vout) i(vidd) i(vz) v(xbuf.gn) v(xbuf.dp) v(gn10) v(dp10)

* ---- gain error, offset, supply current, windows ---------------------------
dc vz 0.40 1.15 2.5m
let buf_gain = deriv(v(vout))
let buf_err  = 100*abs(buf_gain - 1)
meas dc err_worst  max buf_err from=0.5 to=1.1
let buf_off  = 1e3*(v(vout) - v(z))
meas dc off_high   max buf_off from=0.45 to=1.1
meas dc off_low    min buf_off from=0.45 to=1.1
let buf_idd  = 1e6*i(vidd)
meas dc idd_worst  max buf_idd from=0.45 to=1.1
let n_on  = v(xbuf.gn) le v(gn10)
let p_on  = v(xbuf.dp) ge v(dp10)
let zdc   = v(z)
let n_lo  = vecmin(n_on*zdc + (1 - n_on)*9)
let n_hi  = vecmax(n_on*zdc - (1 - n_on)*9)
let p_lo  = vecmin(p_on*zdc + (1 - p_on)*9)
let p_hi  = vecmax(p_on*zdc - (1 - p_on)*9)
let off_worst = off_high
if abs(off_low) gt abs(off_high)
  let off_worst = off_low
end
echo err_pct = $&err_worst
echo offset_mv = $&off_worst
echo idd_ua = $&idd_worst
echo win_n_lo = $&n_lo
echo win_n_hi = $&n_hi
echo win_p_lo = $&p_lo
echo win_p_hi = $&p_hi

* ---- stability, input capacitance, supply rejection over z -----------------
* T = H/(1 - H) is the loop gain of a unity follower whose closed-loop
* gain is H, so its phase at |T| = 1 gives the margin.
set pm_low = 999
set cin_high = 0
set psrr_low = 999
set psrr_full = 999
foreach zv 0.450 0.475 0.500 0.525 0.550 0.575 0.600 0.625 0.650 0.675 0.700 0.725 0.750 0.775 0.800 0.825 0.850 0.875 0.900 0.925 0.950 0.975 1.000 1.025 1.050 1.075 1.100
  alter vz dc = $zv
  alter @vz[acmag] = 1
  alter @vsupply[acmag] = 0
  ac dec 20 1k 1g
  let h    = v(vout)/v(z)
  let t    = h/(1 - h)
  let tmag = mag(t)
  let tph  = 180/pi*cph(t)
  meas ac f_cross when tmag=1 fall=last
  meas ac ph_cross find tph at=f_cross
  let pm   = 180 + ph_cross
  let cin  = 1e15*imag(-i(vz)/v(z))/(2*pi*frequency)
  meas ac cin_100k find cin at=100k
  if pm lt $pm_low
    set pm_low = $&pm
  end
  if cin_100k gt $cin_high
    set cin_high = $&cin_100k
  end
  alter @vz[acmag] = 0
  alter @vsupply[acmag] = 1
  ac dec 10 1 1meg
  let ps_gain = vdb(vout)
  meas ac ps_peak max ps_gain
  let ps = -ps_peak
  if ps lt $psrr_low
    set psrr_low = $&ps
  end
  if $zv eq 0.9
    set psrr_idle = $&ps
  end
  if $zv lt 0.51
    if ps lt $psrr_full
      set psrr_full = $&ps
    end
  end
end
echo pm_deg = $pm_low
echo cin_ff = $cin_high
echo psrr_db = $psrr_low
echo psrr_idle_db = $psrr_idle
echo psrr_full_db = $psrr_full

* ---- input-referred noise, 0.5 Hz to 10 kHz -------------------------------
* Idle and full scale, and both ends of the range. .noise stores nothing
* under a save list, so the list is lifted here and set again for the step.
save all
set en_high = 0
foreach zn 0.45 0.5 0.9 1.1
  alter vz dc = $zn
  noise v(vout) vz dec 20 0.5 10k
  let en = 1e6*inoise_total
  if en gt $en_high
    set en_high = $&en
  end
end
echo en_uv = $en_high

* ---- 0.4 V step through 50 kOhm -------------------------------------------
* Settling is counted from the start of each edge to the last exit from a
* band of 1% of the step (4 mV) around the value at the end of the segment.
save v(z) v(vout)
alter rsrc = 50k
tran 5n 21u
meas tran v_low  find v(vout) at=10.9u
meas tran v_high find v(vout) at=20.9u
let out_fall = abs(v(vout) - v_low) gt 4m
let out_rise = abs(v(vout) - v_high) gt 4m
let in_fall  = (time ge 1u)*(time le 10.9u)
let in_rise  = (time ge 11u)*(time le 20.9u)
let t_fall   = 1e6*(vecmax(out_fall*in_fall*time) - 1u)
let t_rise   = 1e6*(vecmax(out_rise*in_rise*time) - 11u)
let t_settle = t_fall
if t_rise gt t_fall
  let t_settle = t_rise
end
echo settle_fall_us = $&t_fall
echo settle_rise_us = $&t_rise
echo settle_us = $&t_settle
.endc

.end
