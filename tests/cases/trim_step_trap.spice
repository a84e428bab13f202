trim step case: a series LC trap whose period follows the code
* The trap's period 1/f0 rises by one step a code from 1/170 kHz at code 0
* to 1/95 kHz at code 31, and by (1 + first) steps from code first_code - 1
* to first_code and (1 + second) steps into second_code.
.param code = 0 ipd = 4u
.param first = 0.5 first_code = 16 second = 0 second_code = 24 shift = 1
.param step = {(1/95e3 - 1/170e3)/31}
.param past_first = {floor((code - first_code + 32)/32)}
.param past_second = {floor((code - second_code + 32)/32)}
.param period = {shift*(1/170e3 + step*(code + first*past_first + second*past_second))}
.param ltrap = 1m
.param ctrap = {period^2/(4*3.14159265358979^2*ltrap)}
ipd   0      vout   dc {ipd} ac 1
rload vout   0      1k
ltr   vout   mid    {ltrap}
ctr   mid    trap   {ctrap}
rtr   trap   0      5
.control
set num_threads=1
set step_currents = ( 0 4u 8u )
.include TRIM_STEP
.endc
.end
