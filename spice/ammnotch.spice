* ----------------------------------------------------------------------------
* ammnotch.spice -- top level of the ammnotch IP
* ----------------------------------------------------------------------------
* Hand-written. The cells core, notch_rc, rz and trim_drv are netlisted
* from their own sources and supplied beside this file.

.subckt ammnotch iin vout vref iref trim0 trim1 trim2 trim3 trim4 vdd vss

* transistor core
xcore  iref inp inn z vout vdd vss           core

* notch network and trim switches
xrc    iin inp inn g0 g1 g2 g3 g4 vss        notch_rc
xdrv   trim0 trim1 trim2 trim3 trim4 g0 g1 g2 g3 g4 vdd vss  trim_drv

* follower well junctions
* Each input follower sits in an isolated p-well on its input pin, inside a
* deep n-well tied to vdd. No extraction device holds that junction, so it
* stands here, sized from the drawn well. Each junction hangs on its own
* well net joined to the input by a 0 V source: tied straight to the input,
* the kit's pw2dn diode leaves ngspice 45 with an operating point that
* loses about 10 uA at each input.
vwp    inp    wellp  0
vwn    inn    welln  0
xjp    wellp  vdd    sky130_fd_pr__model__parasitic__diode_pw2dn  area=89.93  perim=40.74
xjn    welln  vdd    sky130_fd_pr__model__parasitic__diode_pw2dn  area=89.93  perim=40.74

* transresistance
xrz    vref z vss                            rz

.ends ammnotch
