trim search case: a series LC trap whose centre moves with code
* The trap sits exactly on 127.3 kHz at code {best}, and moves by 2 % of
* its capacitance a code, so the search must return that code.
.param code = 0 ipd = 4u best = 17
.param ctrap = {1n*(1 + 0.02*(code - best))}
.param ltrap = {1/((2*3.14159265358979*127.3e3)^2*1n)}
ipd   0      vout   dc {ipd} ac 1
rload vout   0      1k
ltr   vout   mid    {ltrap}
ctr   mid    trap   {ctrap}
rtr   trap   0      5
.control
set num_threads=1
.include TRIM_SEARCH
.endc
.end
