ammnotch trim step bench
* ----------------------------------------------------------------------------
* trim_step.spice -- code-to-code step of the notch centre, every code
* ----------------------------------------------------------------------------
* Runs at the corner's own temperature, at 0, 4 and 8 uA.

.include benches/fixture.spice
.include spice/ammnotch.spice

xdut  iin vout vref iref trim0 trim1 trim2 trim3 trim4 vdd 0  ammnotch

.param ipd = 4u
vsupply   supply  0   {vdd}
ipd       iin     0   dc {ipd} ac 1

.control
set num_threads=1
set step_currents = ( 0 4u 8u )
.include benches/trim_step.inc

* ---- output against vref - R_z I_pd, 0 and 8 uA ---------------------------------
.include benches/dc_error.inc
.endc
.end
