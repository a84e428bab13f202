ammnotch core bench
* ----------------------------------------------------------------------------
* core.spice -- input impedance, p/n path match and headroom at the ports
* ----------------------------------------------------------------------------
* An AC current is driven into p or n of core. A 0 V source in each input
* lead tells how much of it enters the core rather than the notch network, so
* the copy ratio of each path (current out at z over current in) and the
* input impedance are the core's own. The n copy enters z with the opposite
* sign.

.include benches/fixture.spice

* the cells of ammnotch, with p, n and z on the bench
xcore  iref pc nc zc vout vdd 0                      core
xrc    iin p n g0 g1 g2 g3 g4 0                      notch_rc
xdrv   trim0 trim1 trim2 trim3 trim4 g0 g1 g2 g3 g4 vdd 0  trim_drv
xrz    vref z 0                                      rz
vps    p       pc  0
vns    n       nc  0
vzs    zc      z   0

.param ipd = 4u pd_ac = 1 inj_p = 0 inj_n = 0
vsupply   supply  0   {vdd}
ipd       iin     0   dc {ipd} ac {pd_ac}
iinjp     0       pc  dc 0 ac {inj_p}
iinjn     0       nc  dc 0 ac {inj_n}

.control
set num_threads=1
.include benches/trim_search.inc
alterparam pd_ac = 0

foreach current 0 4u 8u
  alterparam ipd = $current

* ---- operating point -----------------------------------------------------------------
  reset
  op
  let core_fi = v(xcore.xz.fi)
  let core_iin = v(iin)
  echo flip_node_v = $&core_fi
  echo iin_dc_v = $&core_iin
  destroy all

* ---- p path ----------------------------------------------------------------------------
  alterparam inj_p = 1
  alterparam inj_n = 0
  reset
  ac lin 3 10k 127.3k
  let core_ip = 1 + i(vps)
  let core_hp = i(vzs)/core_ip
  let core_zpc = v(pc)/core_ip
  let core_zp = mag(core_zpc)
  let core_zp10 = core_zp[0]
  let core_zp127 = core_zp[2]
  echo zin_p_10k_ohm = $&core_zp10
  echo zin_p_127k_ohm = $&core_zp127
  set core_pplot = $curplot

* ---- n path, then the p/n ratio at 127.3 kHz -----------------------------------------
  alterparam inj_p = 0
  alterparam inj_n = 1
  reset
  ac lin 3 10k 127.3k
  let core_in = 1 + i(vns)
  let core_hn = -i(vzs)/core_in
  let core_znc = v(nc)/core_in
  let core_zn = mag(core_znc)
  let core_zn10 = core_zn[0]
  let core_zn127 = core_zn[2]
  echo zin_n_10k_ohm = $&core_zn10
  echo zin_n_127k_ohm = $&core_zn127
  let core_dz = mag({$core_pplot}.core_zpc[2] - core_znc[2])
  echo zin_dz_127k_ohm = $&core_dz
  let core_ratio = {$core_pplot}.core_hp / core_hn
  let pn_gain_pct = 100*(mag(core_ratio[2]) - 1)
  let pn_lag_deg = -180/pi*cph(core_ratio[2])
  echo pn_gain_pct = $&pn_gain_pct
  echo pn_lag_deg = $&pn_lag_deg
  destroy all
  alterparam inj_n = 0
end

* ---- output against vref - R_z I_pd, 0 and 8 uA ---------------------------------
set dc_error_z = z
.include benches/dc_error.inc
.endc
.end
