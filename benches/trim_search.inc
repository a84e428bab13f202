* ----------------------------------------------------------------------------
* trim_search.inc -- 27 C trim search at 4 uA, control fragment
* ----------------------------------------------------------------------------
* Included inside .control of a whole-circuit deck whose photodiode source is
* ipd (dc {ipd}, ac 1) and whose trim pins follow the parameter code. Leaves
* the best code set, the circuit reset to the run's own temperature, and the
* code in the variable code_best. Prints the code and its distance from the
* nearer end of the range.

* ---- every code at 27 C, 4 uA -----------------------------------------------
let search_atten = vector(32)
let search_index = 0
while search_index < 32
  alterparam code = $&search_index
  alterparam ipd = 4u
  reset
  option temp = 27
  ac lin 3 10k 127.3k
  let search_gain = mag(v(vout))
  let search_atten[search_index] = 20*log10(search_gain[0]/search_gain[2])
  destroy all
  let search_index = search_index + 1
end

* ---- pick the deepest ---------------------------------------------------------
let search_best = 0
let search_index = 1
while search_index < 32
  if search_atten[search_index] > search_atten[search_best]
    let search_best = search_index
  end
  let search_index = search_index + 1
end
set code_best = "$&search_best"
echo code = $code_best
let search_margin = search_best
if search_margin > 31 - search_margin
  let search_margin = 31 - search_margin
end
echo code_margin = $&search_margin
let search_best_atten = search_atten[search_best]
echo search_atten_db = $&search_best_atten

* ---- back to the run's temperature ------------------------------------------
alterparam code = $code_best
reset
