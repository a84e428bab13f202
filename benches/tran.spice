ammnotch time-domain bench
* ----------------------------------------------------------------------------
* tran.spice -- power-up, 8 uA step, then the carrier against a 10 kHz tone
* ----------------------------------------------------------------------------
* Schedule: supply ramp 0-20 us; 0 uA until 200 us; 8 uA until 400 us; 4 uA
* after, with 0.5 uA at 10 kHz and 2 uA at 127.3 kHz from 450 us. The post
* script reads tran.dat.

.include benches/fixture.spice
.include spice/ammnotch.spice

xdut  iin vout vref iref trim0 trim1 trim2 trim3 trim4 vdd 0  ammnotch

.param ipd = 4u
vsupply   supply  0   dc {vdd} pwl(0 0 20u {vdd})
ipd       iin     0   dc {ipd} ac 1 pwl(0 0 200u 0 201u 8u 400u 8u 401u 4u)
isig      iin     0   dc 0 sin(0 0.5u 10k 450u)
iint      iin     0   dc 0 sin(0 2u 127.3k 450u)

.control
set num_threads=1
.include benches/trim_search.inc

* ---- time domain ---------------------------------------------------------------------
tran 20n 1150u 0 50n
set wr_singlescale
set wr_vecnames
wrdata tran.dat v(vout) v(iin)
meas tran vout_idle avg v(vout) from=190u to=198u
echo vout_idle_v = $&vout_idle
destroy all

* ---- output against vref - R_z I_pd, 0 and 8 uA ---------------------------------
.include benches/dc_error.inc
.endc
.end
