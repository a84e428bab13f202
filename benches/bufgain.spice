ammnotch buffer gain bench
* ----------------------------------------------------------------------------
* bufgain.spice -- core with z forced over 0.45-1.1 V, 2 pF on vout
* ----------------------------------------------------------------------------

vsupply   supply  0   {vdd}
rsupply   supply  vdd 1
iiref     supply  iref 5u
riref     iref    0   100meg
xcore     iref p n z vout vdd 0  core
vz        z       0   0.9
cload     vout    0   2p

.control
set num_threads=1
dc vz 0.45 1.1 2m
let buf_gain = deriv(v(vout))
let buf_err = 100*abs(buf_gain - 1)
meas dc buf_err_row max buf_err from=0.5 to=1.1
meas dc buf_err_full max buf_err from=0.45 to=1.1
let buf_offset = 1e3*(v(vout) - v(z))
meas dc buf_offset_mid find buf_offset at=0.9
echo err_pct = $&buf_err_row
echo err_full_pct = $&buf_err_full
echo offset_mv = $&buf_offset_mid
.endc
.end
