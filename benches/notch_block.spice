ammnotch notch network block bench
* ----------------------------------------------------------------------------------------------
* notch_block.spice    notch network against trim code, ideal inputs
* ----------------------------------------------------------------------------------------------
* p and n are held by ideal 0.65 V sources here only, so the figures are the network's own.
* H = (I_p - I_n)/I_pd, with I_pd a 1 A AC source on 4 uA DC. H is read as real and imaginary
* parts, which interpolate smoothly across a deep null where the magnitude does not.

* ---- trim code --------------------------------------------------------------------------------
.param code = 12
.param bit0 = {floor(code/1)  - 2*floor(code/2)}
.param bit1 = {floor(code/2)  - 2*floor(code/4)}
.param bit2 = {floor(code/4)  - 2*floor(code/8)}
.param bit3 = {floor(code/8)  - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}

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
ipd   iin  0  dc 4u ac 1
vp    p    0  0.65
vn    n    0  0.65

* ---- R_z ---------------------------------------------------------------------------------------
vref  ref  0  0.9
vz    z    0  0.5
xrz   ref  z  0  rz

.control
set num_threads=1

* ---- every code ----------------------------------------------------------------------------------
let f0_all = vector(32)
let atten_all = vector(32)
let depth_all = vector(32)
let index = 0
while index < 32
  alterparam code = $&index
  reset
  ac dec 500 5k 500k
  let h = i(vn) - i(vp)
  let h_real = real(h)
  let h_imag = imag(h)
  let h_mag = mag(h)
  meas ac f0_hz when h_imag=0 cross=1
  meas ac pass find h_mag at=10k
  meas ac carrier_real find h_real at=127.3k
  meas ac carrier_imag find h_imag at=127.3k
  meas ac centre find h_real at=$&f0_hz
  let f0_all[index] = f0_hz
  let atten_all[index] = 20*log10(pass/sqrt(carrier_real^2 + carrier_imag^2))
  let depth_all[index] = 20*log10(pass/abs(centre))
  let index = index + 1
end

* ---- figures -------------------------------------------------------------------------------------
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
echo "f0_khz = $&f0_khz"
echo "f0_code0_khz = $&f0_code0_khz"
echo "f0_code31_khz = $&f0_code31_khz"
echo "best_code = $&best"
echo "atten_db = $&atten_db"
echo "depth_db = $&depth_db"

op
let rz_kohm = 0.4/abs(i(vz))/1000
echo "rz_kohm = $&rz_kohm"
.endc

.end
