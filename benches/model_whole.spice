ammnotch whole-circuit centre for the model
* ----------------------------------------------------------------------------
* model_whole.spice -- transistor centre of every code at 0, 4 and 8 uA
* ----------------------------------------------------------------------------
* The centre of a code is the minimum of |vout|^2, found as the zero of its
* derivative, as in benches/trim_step.inc. A code whose centre is not found
* prints no line, which the model bench counts.

.include benches/fixture.spice
.include spice/ammnotch.spice

xdut  iin vout vref iref trim0 trim1 trim2 trim3 trim4 vdd 0  ammnotch

.param ipd = 4u
vsupply   supply  0   {vdd}
ipd       iin     0   dc {ipd} ac 1

.control
set num_threads=1

foreach current 0 4u 8u
  alterparam ipd = $current
  let whole_index = 0
  while whole_index < 32
    alterparam code = $&whole_index
    reset
    ac dec 400 60k 280k
    let whole_power = mag(v(vout))^2
    let whole_slope = deriv(whole_power)
    let whole_null = 0
    meas ac whole_null when whole_slope=0 rise=1
    if whole_null > 0
      echo model_whole = $current $&whole_index $&whole_null
    end
    destroy all
    let whole_index = whole_index + 1
  end
end

* ---- output against vref - R_z I_pd, 0 and 8 uA ---------------------------------
.include benches/dc_error.inc
.endc
.end
