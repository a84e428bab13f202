ammnotch buffer gain on the drawn core
* ----------------------------------------------------------------------------
* core_bufgain.spice -- drawn core with z forced over 0.45-1.1 V, 2 pF on vout
* ----------------------------------------------------------------------------

vsupply   supply  0     {vdd}
rsupply   supply  vdd   1
iiref     supply  iref  5u
riref     iref    0     100meg
xcore     iref p n z vout vdd 0  core
vz        z       0     0.9
cload     vout    0     2p

.control
set num_threads=1
dc vz 0.45 1.1 2m

* ---- incremental gain ----------------------------------------------------------
let buf_gain = deriv(v(vout))
let buf_err = 100*abs(buf_gain - 1)
meas dc buf_err_row max buf_err from=0.5 to=1.1
echo err_pct = $&buf_err_row
.endc
.end
