* ----------------------------------------------------------------------------
* fixture.spice -- ammnotch on its bench loads
* ----------------------------------------------------------------------------
* Each bench places the IP, drives the node supply and sinks the photodiode
* current out of iin; the loads and pins around the IP are here. Trim pins
* follow the parameter code.

.param code = 12
.param bit0 = {floor(code/1)  - 2*floor(code/2)}
.param bit1 = {floor(code/2)  - 2*floor(code/4)}
.param bit2 = {floor(code/4)  - 2*floor(code/8)}
.param bit3 = {floor(code/8)  - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}

* supply through its 1 ohm
rsupply   supply  vdd     1

* photodiode: 20 pF and its junction
cpd       iin     0       20p
xdpd      0       iin     sky130_fd_pr__diode_pw2nd_05v5  area=1000  perim=126

* reference through 100 ohm, bias current with its 100 Mohm
vref      refsrc  0       0.9
rref      refsrc  vref    100
iiref     supply  iref    5u
riref     iref    0       100meg

* trim pins at vdd levels through 1 kohm
etrim0    t0      0       supply  0  {bit0}
etrim1    t1      0       supply  0  {bit1}
etrim2    t2      0       supply  0  {bit2}
etrim3    t3      0       supply  0  {bit3}
etrim4    t4      0       supply  0  {bit4}
rtrim0    t0      trim0   1k
rtrim1    t1      trim1   1k
rtrim2    t2      trim2   1k
rtrim3    t3      trim3   1k
rtrim4    t4      trim4   1k

* ADC sampling capacitor
cload     vout    0       2p

