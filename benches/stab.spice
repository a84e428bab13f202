ammnotch loop stability bench
* ----------------------------------------------------------------------------
* stab.spice -- phase margins from the core's ports, closed-loop inversion
* ----------------------------------------------------------------------------
* Each loop is single and closes through a port of core: an AC current into
* p or n returns as the copy current at z, and the buffer maps z to vout.
* With H that closed-loop response, normalized at 10 Hz, the loop gain is
* T = H/(1 - H). The post script finds each margin.

.include benches/fixture.spice

* the cells of ammnotch, with p, n and z on the bench
xcore  iref p n zc vout vdd 0                        core
xrc    iin p n g0 g1 g2 g3 g4 0                      notch_rc
xdrv   trim0 trim1 trim2 trim3 trim4 g0 g1 g2 g3 g4 vdd 0  trim_drv
xrz    vref z 0                                      rz
vzs    zc      z   dc {zshift} ac {buf_ac}

.param ipd = 4u pd_ac = 1 inj_p = 0 inj_n = 0 buf_ac = 0 zshift = 0
vsupply   supply  0   {vdd}
ipd       iin     0   dc {ipd} ac {pd_ac}
iinjp     0       p   dc 0 ac {inj_p}
iinjn     0       n   dc 0 ac {inj_n}

.control
set num_threads=1
.include benches/trim_search.inc
set wr_singlescale
set wr_vecnames
set numdgt = 12
alterparam pd_ac = 0

* ---- input loops at 0 and 8 uA -----------------------------------------------------
foreach current 0 8u
  alterparam ipd = $current
  alterparam inj_p = 1
  alterparam inj_n = 0
  reset
  ac dec 20 10 100meg
  let h = i(vzs)
  wrdata stab_fvf_p_{$current}.dat h
  destroy all
  alterparam inj_p = 0
  alterparam inj_n = 1
  reset
  ac dec 20 10 100meg
  let h = i(vzs)
  wrdata stab_fvf_n_{$current}.dat h
  destroy all
end

* ---- photodiode node at full scale ---------------------------------------------
.include benches/iin_full_scale.inc

* ---- output against vref - R_z I_pd, 0 and 8 uA ---------------------------------
set dc_error_z = z
.include benches/dc_error.inc

* ---- buffer over its input range, 25 mV steps --------------------------------------
alterparam ipd = 0
alterparam inj_n = 0
alterparam buf_ac = 1
let stab_step = 0
while stab_step < 27
  let stab_shift = -0.45 + 0.025*stab_step
  alterparam zshift = $&stab_shift
  reset
  ac dec 20 10 100meg
  let h = v(vout)/v(zc)
  set stab_name = "$&stab_step"
  wrdata stab_buffer_{$stab_name}.dat h
  destroy all
  let stab_step = stab_step + 1
end
.endc
.end
