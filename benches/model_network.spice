ammnotch network bench for the model
* ----------------------------------------------------------------------------
* model_network.spice -- branch admittances of notch_rc at every code
* ----------------------------------------------------------------------------
* The switch gates are driven from the code bits directly, without trim_drv,
* so the figures are the network's own and follow the code as the design
* intends it (bit high puts its segment in). p and n are held at the core's
* input levels, which set the switches' on-resistance. Each code is read at
* the centre that the trim law gives it, 127.3 kHz/(0.77 + 0.02 code).

* ---- trim code and input levels ---------------------------------------------
.param code = 12
.param bit0 = {floor(code/1)  - 2*floor(code/2)}
.param bit1 = {floor(code/2)  - 2*floor(code/4)}
.param bit2 = {floor(code/4)  - 2*floor(code/8)}
.param bit3 = {floor(code/8)  - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param level_p = 0.70 level_n = 0.70

* ---- gates and ports ----------------------------------------------------------
vgate0   g0    0   {vdd*(1 - bit0)}
vgate1   g1    0   {vdd*(1 - bit1)}
vgate2   g2    0   {vdd*(1 - bit2)}
vgate3   g3    0   {vdd*(1 - bit3)}
vgate4   g4    0   {vdd*(1 - bit4)}
xdut     iin p n g0 g1 g2 g3 g4 0   notch_rc
ipd      iin   0   dc 4u ac 1
vp       p     0   {level_p}
vn       n     0   {level_n}

.control
set num_threads=1

* ---- R_s at low frequency -------------------------------------------------------
ac lin 1 10 10
let network_rs = real(v(xdut.x) - v(iin))
echo model_rs_ohm = $&network_rs
destroy all

* ---- every code ---------------------------------------------------------------
let index = 0
while index < 32
  alterparam code = $&index
  reset
  let network_f = 127.3k/(0.77 + 0.02*index)
  ac lin 1 $&network_f $&network_f
  let network_yp = i(vp)/v(xdut.x)
  let network_zs = v(xdut.x)/i(vn)
  let network_w = 2*pi*frequency
  let network_g1 = real(network_yp)
  let network_c1 = imag(network_yp)/network_w
  let network_r2 = real(network_zs)
  let network_c2 = -1/(network_w*imag(network_zs))
  echo model_code = $&index $&network_g1 $&network_c1 $&network_r2 $&network_c2
  destroy all
  let index = index + 1
end
.endc
.end
