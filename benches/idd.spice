ammnotch supply current bench
* ----------------------------------------------------------------------------
* idd.spice -- supply current at 0 and 8 uA photocurrent
* ----------------------------------------------------------------------------
* Idle current is read from a transient after a supply ramp, never from an
* operating point, so a stuck or metastable start shows up here.

.include benches/fixture.spice
.include spice/ammnotch.spice

xdut  iin vout vref iref trim0 trim1 trim2 trim3 trim4 vdd 0  ammnotch

* supply ramp and photocurrent step
.param ipd = 0
vsupply   supply  0   dc {vdd} pwl(0 0 10u {vdd})
ipd       iin     0   dc {ipd} pwl(0 0 100u 0 101u 8u)

.control
set num_threads=1
tran 50n 200u
let ivdd = 1e6*(v(supply) - v(vdd))/1

* ---- idle and full scale -------------------------------------------------------
meas tran idd_idle avg ivdd from=80u to=100u
meas tran idd_full avg ivdd from=180u to=200u
meas tran iin_low min v(iin) from=20u to=200u
echo idd_ua = $&idd_idle
echo idd_ua = $&idd_full
echo iin_min_v = $&iin_low
destroy all

* ---- output against vref - R_z I_pd, 0 and 8 uA ---------------------------------
.include benches/dc_error.inc
.endc
.end
