* ----------------------------------------------------------------------------
* iin_full_scale.inc -- photodiode node at 8 uA, control fragment
* ----------------------------------------------------------------------------
* Included inside .control of a whole-circuit deck whose photodiode source
* follows the parameter ipd. Leaves ipd at 8 uA and no plot behind.

alterparam ipd = 8u
reset
op
let iin_low = v(iin)
echo iin_min_v = $&iin_low
destroy all
