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

* The input followers' isolated p-wells have their deep n-wells tied to
* them in the layout, so that junction carries no bias and needs no element.

* transresistance
xrz    vref z vss                            rz

.ends ammnotch
