ammnotch untrimmed depth bench
* ----------------------------------------------------------------------------
* depth.spice -- depth at the notch's own centre, nominal code
* ----------------------------------------------------------------------------

.include benches/fixture.spice
.include spice/ammnotch.spice

xdut  iin vout vref iref trim0 trim1 trim2 trim3 trim4 vdd 0  ammnotch

.param code = 12 ipd = 4u
vsupply   supply  0   {vdd}
ipd       iin     0   dc {ipd} ac 1

.control
set num_threads=1

* ---- photodiode node ------------------------------------------------------------
op
let iin_low = v(iin)
echo iin_min_v = $&iin_low

* ---- pass band --------------------------------------------------------------------
ac lin 1 10k 10k
let depth_pass = mag(v(vout))
set depth_pass_value = "$&depth_pass"

* ---- coarse, then fine around the minimum --------------------------------------
ac dec 200 60k 260k
let depth_mag = mag(v(vout))
meas ac depth_coarse min depth_mag
let depth_coarse_edge = 1.0001*depth_coarse
meas ac depth_fc when depth_mag=depth_coarse_edge fall=1
let depth_lo = 0.98*depth_fc
let depth_hi = 1.02*depth_fc
ac lin 401 $&depth_lo $&depth_hi
let depth_fine = mag(v(vout))
meas ac depth_min min depth_fine
let depth_fine_edge = 1.0001*depth_min
meas ac depth_f0 when depth_fine=depth_fine_edge fall=1
let depth_db = 20*log10($depth_pass_value/depth_min)
let f0_khz = depth_f0/1e3
echo depth_db = $&depth_db
echo f0_khz = $&f0_khz
destroy all

* ---- output against vref - R_z I_pd, 0 and 8 uA ---------------------------------
.include benches/dc_error.inc
.endc
.end
