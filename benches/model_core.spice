ammnotch core bench for the model
* ----------------------------------------------------------------------------
* model_core.spice -- core parameters of the real-number model
* ----------------------------------------------------------------------------
* The core sits at its ports with the notch network at the nominal code and
* R_z, as in the whole circuit. A 0 V source in
* each input lead and in the z lead tells the core's own currents from the
* network's. A test current into z gives the impedance there, R_z with C_z
* and the core's own load, and from it the time constant of z. Every figure
* is read at 0, 4 and 8 uA.

.include benches/fixture.spice

* ---- core at its ports ------------------------------------------------------
xcore  iref pc nc zc vout vdd 0                      core
xrc    iin p n g0 g1 g2 g3 g4 0                      notch_rc
xdrv   trim0 trim1 trim2 trim3 trim4 g0 g1 g2 g3 g4 vdd 0  trim_drv
xrz    vref z 0                                      rz
vps    p       pc     0
vns    n       nc     0
vzs    zc      z      0

* ---- sources ----------------------------------------------------------------
.param ipd = 4u pd_ac = 0 inj_p = 0 inj_n = 0 inj_z = 0 sup_ac = 0 f_ref = 127.3k
vsupply   supply  0    dc {vdd} ac {sup_ac}
ipd       iin     0    dc {ipd} ac {pd_ac}
iinjp     0       pc   dc 0 ac {inj_p}
iinjn     0       nc   dc 0 ac {inj_n}
iinjz     0       z    dc 0 ac {inj_z}

.control
set num_threads=1

foreach current 0 4u 8u
  alterparam ipd = $current
  echo model_point = $current

* ---- operating point --------------------------------------------------------
  reset
  op
  let core_vout = v(vout)
  let core_level_p = v(pc)
  let core_level_n = v(nc)
  echo model_vout_v = $&core_vout
  echo model_level_p_v = $&core_level_p
  echo model_level_n_v = $&core_level_n
  destroy all

* ---- photocurrent: R_z, buffer gain, p copy gain at low frequency ------------
  alterparam pd_ac = 1
  reset
  ac lin 1 10 10
  let core_rz = real((v(z) - v(vref))/i(vzs))
  let core_gbuf = real(v(vout)/v(zc))
  echo model_rz_ohm = $&core_rz
  echo model_gbuf = $&core_gbuf
  destroy all
  alterparam pd_ac = 0

* ---- z: time constant from its impedance near the pole -------------------------
* Z = R/(1 + j w tau), so tau = -Im Z/(w Re Z). Z is taken per ampere of the
* test current, not of i(vzs), so the core's own load on z is in it.
  alterparam inj_z = 1
  reset
  ac lin 1 320k 320k
  let core_zz = v(z) - v(vref)
  let core_tau_z = -imag(core_zz)/(2*pi*320k*real(core_zz))
  echo model_tau_z_s = $&core_tau_z
  destroy all
  alterparam inj_z = 0

* ---- p path -------------------------------------------------------------------
  alterparam inj_p = 1
  reset
  ac lin 3 1k 127.3k
  let core_ip = 1 + i(vps)
  let core_hp = i(vzs)/core_ip
  let core_zp = v(pc)/core_ip
  let core_zp_r = real(core_zp[2])
  let core_zp_l = imag(core_zp[2])/(2*pi*127.3k)
  echo model_zp_r_ohm = $&core_zp_r
  echo model_zp_l_h = $&core_zp_l
  set core_pplot = $curplot
  alterparam inj_p = 0

* ---- n path and the p/n ratio at 127.3 kHz ---------------------------------
  alterparam inj_n = 1
  reset
  ac lin 3 1k 127.3k
  let core_in = 1 + i(vns)
  let core_hn = -i(vzs)/core_in
  let core_zn = v(nc)/core_in
  let core_zn_r = real(core_zn[2])
  let core_zn_l = imag(core_zn[2])/(2*pi*127.3k)
  let core_alpha_n = mag(core_hn[0])
  let core_ratio = {$core_pplot}.core_hp[2]/core_hn[2]
  let core_pn_ratio = mag(core_ratio)
  let core_pn_lag = -180/pi*cph(core_ratio)
  echo model_zn_r_ohm = $&core_zn_r
  echo model_zn_l_h = $&core_zn_l
  echo model_alpha_n = $&core_alpha_n
  echo model_pn_ratio = $&core_pn_ratio
  echo model_pn_lag_deg = $&core_pn_lag
  destroy all
  alterparam inj_n = 0

* ---- supply to vout at DC and 1 MHz -------------------------------------------
  alterparam sup_ac = 1
  reset
  ac lin 3 1 1meg
  let core_sup_dc = real(v(vout)[0])
  let core_sup_re = real(v(vout)[2])
  let core_sup_im = imag(v(vout)[2])
  echo model_sup_dc = $&core_sup_dc
  echo model_sup_re_1m = $&core_sup_re
  echo model_sup_im_1m = $&core_sup_im
  destroy all
  alterparam sup_ac = 0
end
.endc
.end
