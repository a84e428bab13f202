ammnotch trimmed attenuation bench
* ----------------------------------------------------------------------------
* trim.spice -- 27 C code search, then attenuation at 0, 4 and 8 uA
* ----------------------------------------------------------------------------

.include benches/fixture.spice
.include spice/ammnotch.spice

xdut  iin vout vref iref trim0 trim1 trim2 trim3 trim4 vdd 0  ammnotch

.param ipd = 4u
vsupply   supply  0   {vdd}
ipd       iin     0   dc {ipd} ac 1

.control
set num_threads=1
.include benches/trim_search.inc

* ---- attenuation at the run's temperature ---------------------------------------
foreach current 0 4u 8u
  alterparam ipd = $current
  reset
  ac lin 3 10k 127.3k
  let trim_gain = mag(v(vout))
  let trim_atten = 20*log10(trim_gain[0]/trim_gain[2])
  echo atten_db = $&trim_atten
  destroy all
end
* ---- response at 4 uA for the datasheet ------------------------------------------
alterparam ipd = 4u
reset
ac dec 50 1k 1meg
set wr_singlescale
set wr_vecnames
wrdata response.dat v(vout)
destroy all

* ---- photodiode node at full scale ---------------------------------------------
.include benches/iin_full_scale.inc

* ---- output against vref - R_z I_pd, 0 and 8 uA ---------------------------------
.include benches/dc_error.inc
.endc
.end
