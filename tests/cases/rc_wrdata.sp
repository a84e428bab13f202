RC load for the wrdata reader test
* -----------------------------------------------------------------------------
* rc_wrdata.sp    RC load written in wrdata format
* -----------------------------------------------------------------------------

* current path
vref  ref   0     dc 0.9
r1    ref   vout  50k
c1    ref   vout  25p
rs    vout  iin   10k

* photocurrent: idle, 8 uA step, then 4 uA with 10 kHz and 127.3 kHz tones
ipd   iin   0     pwl(0 0 30u 0 30.1u 8u 70u 8u 70.1u 4u) ac 1
isig  iin   0     sin(0 0.5u 10k 70u)
iint  iin   0     sin(0 2u 127.3k 70u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 300u 0 20n
wrdata tran.dat v(vout) v(iin)
ac dec 20 1k 10meg
let h = -v(vout)/50k
wrdata stab_rc.dat h
.endc
.end
