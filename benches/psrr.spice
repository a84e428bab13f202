ammnotch supply rejection bench
* ----------------------------------------------------------------------------
* psrr.spice -- supply to output, DC to 1 MHz, 0 to 8 uA, searched code
* ----------------------------------------------------------------------------

.include benches/fixture.spice
.include spice/ammnotch.spice

xdut  iin vout vref iref trim0 trim1 trim2 trim3 trim4 vdd 0  ammnotch

.param ipd = 4u pd_ac = 1 sup_ac = 0
vsupply   supply  0   dc {vdd} ac {sup_ac}
ipd       iin     0   dc {ipd} ac {pd_ac}

.control
set num_threads=1
.include benches/trim_search.inc

* ---- ripple on the supply, 0 to 8 uA in 0.5 uA steps ---------------------------
* The buffer hands over between its cells inside the range, so every step is
* read, not only the ends.
alterparam pd_ac = 0
alterparam sup_ac = 1
foreach current 0 0.5 1 1.5 2 2.5 3 3.5 4 4.5 5 5.5 6 6.5 7 7.5 8
  alterparam ipd = {$current*1u}
  reset
  ac dec 20 1 1meg
  let psrr_gain = mag(v(vout))
  let psrr_db = -20*log10(vecmax(psrr_gain))
  let psrr_at = -20*log10(psrr_gain[length(psrr_gain)-1])
  echo psrr_ipd_ua = $current
  echo psrr_db = $&psrr_db
  echo psrr_1meg_db = $&psrr_at
  destroy all
end
* ---- photodiode node at full scale ---------------------------------------------
.include benches/iin_full_scale.inc

* ---- output against vref - R_z I_pd, 0 and 8 uA ---------------------------------
.include benches/dc_error.inc
.endc
.end
