* ----------------------------------------------------------------------------
* dc_error.inc -- output at DC against vref - R_z I_pd, control fragment
* ----------------------------------------------------------------------------
* Included inside .control of a whole-circuit deck on the fixture whose
* photodiode source follows the parameter ipd. The net from the core to R_z
* is xdut.z unless the variable dc_error_z names another. Leaves ipd at
* 8 uA, the circuit reset and no plot behind.
*
* The kit's junction diodes can leave ngspice at a false operating point
* that breaks the current balance, so every whole-circuit bench prints this
* error. R_z is the corner's own, read at 8 uA from the current in rref,
* which feeds R_z alone. The figure is printed only when both operating
* points ran.

if $?dc_error_z = 0
  set dc_error_z = xdut.z
end
destroy all
let dc_error_runs = 0
let dc_error_zero = 0
let dc_error_full = 0
let dc_error_irz = 0
let dc_error_rz = 0
let dc_error_worst = 0

* ---- no photocurrent ----------------------------------------------------------
alterparam ipd = 0
reset
op
strcmp dc_error_none $curplot const
if $dc_error_none ne 0
  let dc_error_zero = 100*abs(v(vout) - v(vref))/0.4
  let dc_error_runs = dc_error_runs + 1
end
destroy all

* ---- full scale, R_z from the current into vref -----------------------------
alterparam ipd = 8u
reset
op
strcmp dc_error_none $curplot const
if $dc_error_none ne 0
  let dc_error_irz = (v(refsrc) - v(vref))/@rref[resistance]
  let dc_error_rz = (v(vref) - v($dc_error_z))/dc_error_irz
  let dc_error_full = 100*abs(v(vout) - (v(vref) - dc_error_rz*8u))/0.4
  let dc_error_runs = dc_error_runs + 1
end
destroy all

* ---- worst of the two ---------------------------------------------------------
if dc_error_runs = 2
  let dc_error_worst = dc_error_zero
  if dc_error_full > dc_error_worst
    let dc_error_worst = dc_error_full
  end
  let dc_error_rz_kohm = dc_error_rz/1k
  echo rz_dc_kohm = $&dc_error_rz_kohm
  echo vout_dc_error_pct = $&dc_error_worst
else
  echo "dc_error: $&dc_error_runs of 2 operating points ran"
end
