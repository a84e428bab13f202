* ----------------------------------------------------------------------------
* trim_step.inc -- centre of every code and the largest step error
* ----------------------------------------------------------------------------
* Included inside .control of a deck whose AC input follows the parameter ipd,
* whose output is v(vout) and whose trim pins follow the parameter code, with
* the photocurrents to run in the list step_currents. The centre of a code is
* the minimum of |vout|^2, found as the zero of its derivative. The trim law
* is linear in 1/f0, so each step of 1/f0 is held against the mean step from
* code 0 to code 31. step_error_lsb is printed only when the centre of every
* code at every photocurrent was found.

let step_worst = 0
let step_found = 0
let step_runs = 0
let step_period = vector(32)

foreach current $step_currents
  alterparam ipd = $current
  let step_runs = step_runs + 32

* ---- centre of every code ----------------------------------------------------
  let step_index = 0
  while step_index < 32
    alterparam code = $&step_index
    reset
    ac dec 400 60k 280k
    let step_power = mag(v(vout))^2
    let step_slope = deriv(step_power)
    let step_null = 0
    meas ac step_null when step_slope=0 rise=1
    if step_null > 0
      let step_period[step_index] = 1/step_null
      let step_found = step_found + 1
    end
    destroy all
    let step_index = step_index + 1
  end

* ---- largest step error against the mean step --------------------------------
  let step_mean = (step_period[31] - step_period[0])/31
  let step_index = 0
  while step_index < 31
    let step_error = abs((step_period[step_index + 1] - step_period[step_index])/step_mean - 1)
    if step_error > step_worst
      let step_worst = step_error
    end
    let step_index = step_index + 1
  end
  let step_centre_low = 1e-3/step_period[31]
  let step_centre_high = 1e-3/step_period[0]
  echo centre_code31_khz = $&step_centre_low
  echo centre_code0_khz = $&step_centre_high
end

if step_found = step_runs
  echo step_error_lsb = $&step_worst
else
  echo "trim_step: centre found at $&step_found of $&step_runs codes"
end
