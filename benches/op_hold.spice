ammnotch operating point hold bench
* ----------------------------------------------------------------------------
* op_hold.spice -- operating point against 30 us of transient from it
* ----------------------------------------------------------------------------
* At the searched code and 8 uA, with the supply held, a transient started
* from the operating point must stay on it. A false operating point left by
* the kit's junction diodes walks off to a second state within a few us.

.include benches/fixture.spice
.include spice/ammnotch.spice

xdut  iin vout vref iref trim0 trim1 trim2 trim3 trim4 vdd 0  ammnotch

.param ipd = 4u
vsupply   supply  0   {vdd}
ipd       iin     0   dc {ipd} ac 1

.control
set num_threads=1
.include benches/trim_search.inc

* ---- output against vref - R_z I_pd, 0 and 8 uA ---------------------------------
.include benches/dc_error.inc

* ---- operating point at 8 uA -------------------------------------------------------
let hold_vout_op = 0
let hold_idd_op = 0
let hold_vout_end = 0
let hold_idd_end = 0
let hold_end = 0
let hold_vout_start = 0
let hold_runs = 0
save vout vsupply#branch
op
strcmp hold_none $curplot const
if $hold_none ne 0
  let hold_vout_op = v(vout)
  let hold_idd_op = -i(vsupply)
  let hold_runs = hold_runs + 1
end

* ---- 30 us from it, 2 ns steps ------------------------------------------------------
* The sources carry DC values only, so the transient starts from the same
* operating point; vout_start_mv tells if it did not.
set hold_op_plot = $curplot
tran 2n 30u
strcmp hold_same $curplot $hold_op_plot
if $hold_same ne 0
  let hold_time = time
  let hold_vout = v(vout)
  let hold_idd = -i(vsupply)
  let hold_last = length(hold_time) - 1
  let hold_end = hold_time[hold_last]
  let hold_vout_end = hold_vout[hold_last]
  let hold_vout_start = hold_vout[0]
  let hold_idd_end = hold_idd[hold_last]
  let hold_runs = hold_runs + 1
end

* ---- changes over the transient -----------------------------------------------------
let hold_done = 0
if hold_runs = 2
  if hold_end > 29.99u
    let hold_done = 1
  end
end
if hold_done = 1
  let vout_start_mv = 1e3*(hold_vout_start - hold_vout_op)
  let vout_change_mv = 1e3*abs(hold_vout_end - hold_vout_op)
  let supply_change_pct = 100*abs(hold_idd_end/hold_idd_op - 1)
  let hold_idd_ua = 1e6*hold_idd_op
  echo vout_op_v = $&hold_vout_op
  echo idd_op_ua = $&hold_idd_ua
  echo vout_start_mv = $&vout_start_mv
  echo vout_change_mv = $&vout_change_mv
  echo supply_change_pct = $&supply_change_pct
else
  echo "op_hold: operating point or transient did not run to 30 us"
end
destroy all
.endc
.end
