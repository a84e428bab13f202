ammnotch notch network block bench
* ----------------------------------------------------------------------------------------------
* notch_block.spice    notch network against trim code and input level
* ----------------------------------------------------------------------------------------------
* p and n are held by ideal sources here only, so the figures are the network's own. They are
* set to each pair of 0.61 V and 0.75 V, which brackets the inputs over the corners, equal and
* apart.
* H = (I_p - I_n)/I_pd, with I_pd a 1 A AC source on 4 uA DC. H is read as real and imaginary
* parts, which interpolate smoothly across a deep null where the magnitude does not. vout
* carries I_n - I_p as a voltage for the step fragment.

* ---- trim code and input levels ----------------------------------------------------------------
.param code = 12
.param bit0 = {floor(code/1)  - 2*floor(code/2)}
.param bit1 = {floor(code/2)  - 2*floor(code/4)}
.param bit2 = {floor(code/4)  - 2*floor(code/8)}
.param bit3 = {floor(code/8)  - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param level_p = 0.66 level_n = 0.66 ipd = 4u

* ---- supply and trim pins ---------------------------------------------------------------------
vsupply  supply  0       {vdd}
rsupply  supply  vdd     1
vtrim0   t0      0       {vdd*bit0}
vtrim1   t1      0       {vdd*bit1}
vtrim2   t2      0       {vdd*bit2}
vtrim3   t3      0       {vdd*bit3}
vtrim4   t4      0       {vdd*bit4}
rtrim0   t0      trim0   1k
rtrim1   t1      trim1   1k
rtrim2   t2      trim2   1k
rtrim3   t3      trim3   1k
rtrim4   t4      trim4   1k

* ---- network under test -----------------------------------------------------------------------
xdrv  trim0 trim1 trim2 trim3 trim4 g0 g1 g2 g3 g4 vdd 0  trim_drv
xdut  iin p n g0 g1 g2 g3 g4 0                            notch_rc
ipd   iin  0  dc {ipd} ac 1
vp    p    0  {level_p}
vn    n    0  {level_n}
bout  vout 0  v = i(vn) - i(vp)

* ---- R_z ---------------------------------------------------------------------------------------
vref  ref  0  0.9
vz    z    0  0.5
xrz   ref  z  0  rz

.control
set num_threads=1
set step_currents = ( 4u )

* ---- level pairs -------------------------------------------------------------------------------
let pair_p = vector(4)
let pair_n = vector(4)
let pair_p[0] = 0.61
let pair_n[0] = 0.61
let pair_p[1] = 0.75
let pair_n[1] = 0.75
let pair_p[2] = 0.61
let pair_n[2] = 0.75
let pair_p[3] = 0.75
let pair_n[3] = 0.61

let f0_all = vector(32)
let atten_all = vector(32)
let depth_all = vector(32)
let share_on = vector(5)
let share_worst = 0
let share_spread = 0
let pair = 0
while pair < 4
  let block_level_p = pair_p[pair]
  let block_level_n = pair_n[pair]
  alterparam level_p = $&block_level_p
  alterparam level_n = $&block_level_n

* ---- every code ----------------------------------------------------------------------------------
  let index = 0
  while index < 32
    alterparam code = $&index
    reset
    ac dec 250 5k 400k
    let h = i(vn) - i(vp)
    let h_real = real(h)
    let h_imag = imag(h)
    let h_mag = mag(h)
    meas ac block_f0 when h_imag=0 cross=1
    meas ac block_pass find h_mag at=10k
    meas ac block_carrier_real find h_real at=127.3k
    meas ac block_carrier_imag find h_imag at=127.3k
    meas ac block_centre find h_real at=$&block_f0
    let f0_all[index] = block_f0
    let atten_all[index] = 20*log10(block_pass/sqrt(block_carrier_real^2 + block_carrier_imag^2))
    let depth_all[index] = 20*log10(block_pass/abs(block_centre))
    destroy all
    let index = index + 1
  end

* ---- steps of 1/f0 against the mean step ---------------------------------------------------------
.include benches/trim_step.inc

* ---- deepest code at 127.3 kHz -------------------------------------------------------------------
  let best = 0
  let index = 1
  while index < 32
    if atten_all[index] > atten_all[best]
      let best = index
    end
    let index = index + 1
  end
  let f0_khz = f0_all[12]/1000
  let f0_code0_khz = f0_all[0]/1000
  let f0_code31_khz = f0_all[31]/1000
  let atten_db = atten_all[best]
  let depth_db = depth_all[12]
  echo "level_p_v = $&block_level_p"
  echo "level_n_v = $&block_level_n"
  echo "f0_khz = $&f0_khz"
  echo "f0_code0_khz = $&f0_code0_khz"
  echo "f0_code31_khz = $&f0_code31_khz"
  echo "best_code = $&best"
  echo "atten_db = $&atten_db"
  echo "depth_db = $&depth_db"

* ---- switch share of each R1 segment, from its DC drop at code 0 and code 31 --------------------
  alterparam code = 0
  reset
  op
  let share_on[0] = v(p) - v(xdut.r1_s0)
  let share_on[1] = v(xdut.r1_s0) - v(xdut.r1_s1)
  let share_on[2] = v(xdut.r1_s1) - v(xdut.r1_s2)
  let share_on[3] = v(xdut.r1_s2) - v(xdut.r1_s3)
  let share_on[4] = v(xdut.r1_s3) - v(xdut.r1_s4)
  destroy all
  alterparam code = 31
  reset
  op
  let share_pct = vector(5)
  let share_pct[0] = 100*share_on[0]/(v(p) - v(xdut.r1_s0))
  let share_pct[1] = 100*share_on[1]/(v(xdut.r1_s0) - v(xdut.r1_s1))
  let share_pct[2] = 100*share_on[2]/(v(xdut.r1_s1) - v(xdut.r1_s2))
  let share_pct[3] = 100*share_on[3]/(v(xdut.r1_s2) - v(xdut.r1_s3))
  let share_pct[4] = 100*share_on[4]/(v(xdut.r1_s3) - v(xdut.r1_s4))
  let share_high = vecmax(share_pct)
  let share_low = vecmin(share_pct)
  if share_high > share_worst
    let share_worst = share_high
  end
  if share_high - share_low > share_spread
    let share_spread = share_high - share_low
  end
  destroy all

  let pair = pair + 1
end

* ---- figures -------------------------------------------------------------------------------------
echo "switch_share_pct = $&share_worst"
echo "switch_share_spread_pct = $&share_spread"

op
let rz_kohm = 0.4/abs(i(vz))/1000
echo "rz_kohm = $&rz_kohm"
.endc

.end
