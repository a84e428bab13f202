ammnotch input noise bench
* ----------------------------------------------------------------------------
* noise.spice -- input-referred noise, 0.5 Hz to 10 kHz, at the searched code
* ----------------------------------------------------------------------------
* Default sparse solver: KLU gives wrong .noise results.

.include benches/fixture.spice
.include spice/ammnotch.spice

xdut  iin vout vref iref trim0 trim1 trim2 trim3 trim4 vdd 0  ammnotch

.param ipd = 4u
vsupply   supply  0   {vdd}
ipd       iin     0   dc {ipd} ac 1

.control
set num_threads=1
.include benches/trim_search.inc

* ---- 0 and 8 uA --------------------------------------------------------------------
foreach current 0 8u
  alterparam ipd = $current
  reset
  noise v(vout) ipd dec 20 0.5 10k
  let in_rms_na = 1e9*inoise_total
  echo in_rms_na = $&in_rms_na
  destroy all
end
* ---- photodiode node at full scale ---------------------------------------------
.include benches/iin_full_scale.inc

* ---- output against vref - R_z I_pd, 0 and 8 uA ---------------------------------
.include benches/dc_error.inc
.endc
.end
