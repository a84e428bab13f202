* ----------------------------------------------------------------------------
* ammnotch.spice -- top level of the ammnotch IP
* ----------------------------------------------------------------------------
* Hand-written. The cells core, notch_rc, rz and trim_drv are netlisted
* from their own sources and supplied beside this file.

.subckt ammnotch iin vout vref iref trim0 trim1 trim2 trim3 trim4 vdd vss

* transistor core
xcore  iref p n z vout vdd vss               core

* notch network and trim switches
xrc    iin p n g0 g1 g2 g3 g4 vss            notch_rc
xdrv   trim0 trim1 trim2 trim3 trim4 g0 g1 g2 g3 g4 vdd vss  trim_drv

* transresistance
xrz    vref z vss                            rz

.ends ammnotch
