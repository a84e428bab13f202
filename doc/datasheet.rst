==================
ammnotch datasheet
==================

1. Description
==============

ammnotch is a current-input notch filter on SKY130 for an optical heart-rate
front end. It removes the 127.3 kHz carrier of a wireless charger from the
photodiode current and drives the ADC's 2 pF sampling capacitor with a
buffered voltage, vout = vref - 50 kOhm x I_pd in the pass band. It runs from
a 1.8 V supply shared with digital logic. vout is characterised with the
2 pF as a static load. A sampling capacitor that connects from another
voltage kicks vout, and a short track time leaves the sample short of vout,
so the ADC's track time must be checked in the SoC's simulation.

The core is a current differencing buffered amplifier. Its p and n inputs are
folded flipped voltage followers, which hold both inputs near 0.70 V
(0.64-0.75 V over the corners at 0 uA) with 12-33 Ohm of input impedance at
10 kHz, so the photodiode stays reverse-biased up to 8 uA. Each follower sits
in its own p-well on its input pin, and the deep n-well around it is tied to
that p-well. A second-order current-mode network splits the photocurrent
between the inputs. The p input takes I_p through R1 in parallel with C1 and
the n input takes I_n through R2 in series with C2. The core copies both
currents into z with opposite signs, so z receives I_n - I_p, and a class-AB
buffer drives vout from z and R_z.

C_z, 10 pF of unit MIMs across R_z, puts a pole at z near 300 kHz at tt
(tau_z 0.52-0.54 us). z is where the core's supply paths add up, and the pole
filters them before the buffer. The model carries the pole as tau_z
(section 8).

With R1 = 50 kOhm, R2 = 25 kOhm, C1 = 25 pF and C2 = 50 pF the network meets
R1 C2 = R1 C1 + R2 C2 and has a null at 127.3 kHz with Q = 0.25. At the null
I_p = I_n, so the depth is set by how equally the two paths copy their
currents. A gain difference fills the null, and a phase lag of the p path
moves it up by about the lag in radians as a share of the centre. R1 and R2
are trimmed together in 2 % steps by a 5-bit code, which the SoC loads into
the trim register (section 7).

A real-number SystemVerilog model (section 8) describes the same equations
for the SoC's simulations. Its parameters come from block benches at each
corner.

2. Pins
=======

The pins of the subcircuit ``ammnotch`` are listed below in their order.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - iin
     - in
     - photodiode current, 0-8 uA sunk to vss
   * - vout
     - out
     - buffered output, characterised with a static 2 pF load, not with
       the ADC's sampling (section 1)
   * - vref
     - in
     - 0.9 V reference, carries the R_z current (at most 8 uA) and holds the
       bottom plates of C_z
   * - iref
     - in
     - 5 uA bias current into the IP
   * - trim0-trim4
     - in
     - static trim code at vdd levels, 1 puts a segment in, reset code 12
   * - vdd, vss
     - supply
     - 1.62-1.98 V

3. Operating conditions
=======================

Every row is judged at the five corners below unless it names fewer.
Resistors and MIM capacitors move with process. At 27 C, where the trim code
is chosen, ss_cold and ss_hot_low are the same circuit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and MIM
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - nominal
   * - ss_cold
     - ss
     - 1.62 V
     - -20 C
     - high
   * - ss_hot_low
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 85 C
     - low
   * - ff_hot_low
     - ff
     - 1.62 V
     - 85 C
     - low

4. Characteristics
==================

4.1 Runs
--------

The figures of this datasheet come from the runs below, all on the sources of
the commit that carries it. In runs A, B and D the transistor core is its
capacitance-only extraction (Magic, no wire resistance). In run C the core is
its schematic. In runs A, C and D the passive network, R_z with C_z and the
trim drivers are schematics with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - What it simulates
   * - A
     - ``signoff run signoff/ammnotch.toml``
     - every bench at the five corners on the extracted core, 30 mismatch
       samples where a row asks for them, the model, the logic and the flow
   * - B
     - ``signoff run signoff/core.toml``
     - DRC, LVS and the buffer gain row on the drawn core
   * - C
     - ``make schematic-rows``
     - the depth row (30 samples at tt) and the noise row (every corner) on
       schematic transistors
   * - D
     - ``make depth-split``
     - the model with one imperfection at a time, parameters from the block
       benches of the extracted core, nominal and 30 samples at tt
   * - E
     - ``make long-record``
     - the model alone, 2 s at tt, code 12

The sign-off tool prints the rows of run A as met or missed "on the
schematic", although every bench netlist of that run holds the core as
extracted by Magic and only the other cells as schematics.
``make crossings`` ran the shortest bench of each block at the crossings of
the specification's ranges, outside CI, on the extracted core. Its results
are in doc/design_notes.rst, section 6.

4.2 Specification rows
----------------------

The rows of the ammnotch specification are given below with their worst
figure. The trim code is the one that a search at 27 C and 4 uA picks at each
corner (12 at tt, 1 at ss_cold and ss_hot_low, 29 at ff_hot and ff_hot_low).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 16 14 12

   * - Row
     - Worst
     - Limit
     - Where
     - Netlist
     - Run
   * - atten_trimmed: 127.3 kHz against 10 kHz, trimmed, 27 C
     - 37.1 dB
     - at least 30 dB
     - tt, 8 uA
     - extracted core
     - A
   * - atten_code_held: the same, code held, -20 C and 85 C
     - 34.0 dB
     - at least 20 dB
     - tt, -20 C, 8 uA
     - extracted core
     - A
   * - depth_untrimmed_mismatch: depth at the own centre, 30 samples
     - 40.8 dB
     - at least 22 dB
     - tt, sample 16
     - schematic
     - C
   * - psrr: supply rejection, DC to 1 MHz, 0-8 uA
     - 35.4 dB
     - at least 34 dB
     - ss_cold, 8 uA, 1 MHz
     - extracted core
     - A
   * - buffer_gain_error: 0.5-1.1 V, 1.62 V
     - 0.66 %
     - at most 2 %
     - ss_hot_low
     - extracted core
     - A, B
   * - noise: input-referred, 0.5 Hz-10 kHz
     - 0.907 nA
     - at most 1 nA
     - ff_hot
     - schematic
     - C
   * - supply_current: 0 and 8 uA
     - 99.7 uA
     - at most 120 uA
     - tt, 0 uA
     - extracted core
     - A
   * - main_typical: carrier rejection in the time domain
     - 49.1 dB
     - at least 30 dB
     - tt
     - extracted core
     - A
   * - main_every_corner
     - 36.0 dB
     - at least 20 dB
     - ff_hot
     - extracted core
     - A
   * - transres_typical: pass-band transresistance
     - 49.8 kOhm
     - 47.5-52.5 kOhm
     - tt
     - extracted core
     - A
   * - transres_every_corner
     - 43.9-58.1 kOhm
     - 40-60 kOhm
     - ff_hot_low, ss_hot_low
     - extracted core
     - A
   * - stability_fvf_p, stability_fvf_n, stability_buffer
     - 55.7, 74.6, 76.5 deg
     - at least 45 deg
     - ff_hot_low, ff_hot_low, ss_cold
     - extracted core
     - A
   * - model_centre: model against transistors, 32 codes, 0, 4 and 8 uA
     - 0.23 %
     - at most 3 %
     - ff_hot_low, code 1, 8 uA
     - model and extracted core
     - A
   * - logic_reset, logic_bench: failed checks
     - 0, 0
     - 0
     - Icarus
     - logic
     - A
   * - flow_violations, flow_setup_slack, flow_hold_slack
     - 0, 6.19 ns, 0.196 ns
     - 0, at least 0 ns
     - slow and fast Liberty, 5 % derate
     - routed
     - A
   * - psrr_1meg (stretch, gates nothing)
     - 35.4 dB, missed
     - at least 40 dB
     - ss_cold, 8 uA
     - extracted core
     - A
   * - depth_untrimmed_mismatch_30 (stretch)
     - 40.8 dB
     - at least 30 dB
     - tt, sample 16
     - schematic
     - C

Run A also holds the depth and noise rows on the extracted core, where they
give 42.0 dB (tt, sample 23) and 0.905 nA (ff_hot, 0 uA). The psrr bench
walks the photocurrent from 0 to 8 uA in 0.5 uA steps. Supply rejection is
worst at 1 MHz at every corner and step, so rows psrr and psrr_1meg read the
same figure. It meets the specification's 34 dB by 1.4 dB at ss_cold, 8 uA,
where the buffer's PMOS cell alone drives vout, and the 40 dB stretch figure
is missed at 8 uA at every corner but ff_hot (40.4 dB).

4.3 Project rows
----------------

The project's own rows on the input stage, the operating point, the supply
rejection margin and the trim are given below, all from run A on the
extracted core. The three rows marked missed stand in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Limit
   * - Input impedance at 10 kHz, 0-8 uA, p and n (zin_p_10k, zin_n_10k)
     - 33.0 Ohm (p), 19.0 Ohm (n), ss_hot_low, 8 uA
     - at most 50 Ohm
   * - Input impedance at 127.3 kHz (zin_127k, zin_n_127k)
     - 332 Ohm (p, ss_hot_low, 8 uA), 229 Ohm (n, ff_hot_low)
     - at most 1 kOhm
   * - p/n impedance difference at 127.3 kHz (zin_dz_127k)
     - 110 Ohm (ss_hot_low, 8 uA), missed
     - at most 100 Ohm
   * - Least V_DS - V_DSAT in bias, fvf_in and zout (sat_margin)
     - 38.7 mV (ss_hot_low, MCN), missed
     - at least 50 mV
   * - Photodiode node, lowest (iin_floor)
     - 0.131 V (ff_hot_low, code 29)
     - at least 0.1 V
   * - The same at 8 uA, mean less three sigma, 30 samples
       (iin_floor_mismatch)
     - 0.121 V (ff_hot)
     - at least 0.1 V
   * - DC error of vout against vref - R_z I_pd, share of 0.4 V (dc_error)
     - 0.78 % (ff_hot)
     - at most 1 %
   * - Change of vout over 30 us from the operating point, 8 uA
       (op_hold_vout)
     - 7.7e-7 mV (tt)
     - at most 4 mV
   * - Change of the supply current over the same 30 us (op_hold_supply)
     - 1.1e-7 % (tt)
     - at most 1 %
   * - Supply rejection with 3 dB over the specification's limit
       (psrr_margin)
     - 35.4 dB (ss_cold, 8 uA), 36.7 dB (ss_hot_low, 8 uA), missed
     - at least 37 dB
   * - Trim step error, whole circuit (trim_step_error)
     - 0.072 LSB (ff_hot_low)
     - at most 0.3 LSB
   * - Trim step error, network alone (trim_step_error_levels)
     - 0.068 LSB (ff_hot)
     - at most 0.3 LSB
   * - Codes between the search's code and the end of the range, 30 samples
       (trim_code_margin)
     - 1 (ss_cold, every sample), 2 (ff_hot)
     - at least 1

The p minus n copy lag is 0.9-3.3 deg over 0-8 uA at the five corners (core
bench, run A), against a design budget of 0.6 deg. Every attenuation row is
met with it.

5. Depth
========

The untrimmed depth at the notch's own centre is limited by the causes below.
Each was taken from the model with that cause alone and the others ideal,
from the block benches of the extracted core in each of 30 mismatch samples
at tt (run D, code 12, 4 uA). The ideal network meets the notch condition
exactly, and an ideal core has no input impedance and equal p and n paths.

.. list-table::
   :header-rows: 1

   * - Cause
     - Source of its parameters
     - Worst of 30 samples
   * - Unit mismatch of R1, R2, C1 and C2, with the switches and wire loads
     - network bench, every sample
     - 59.9 dB depth
   * - p/n current-gain mismatch, ratio and lag
     - core bench, every sample
     - 42.7 dB depth
   * - Input impedance of p and n
     - core bench, every sample
     - 81.3 dB depth
   * - Pole at z, set by R_z, C_z and the core's load on z (tau_z)
     - core bench, every sample
     - no limit on depth
   * - Residual trim error, the centre of code 12 off 127.3 kHz by
       0.29-0.88 % (0.61 % nominal)
     - model centres of every code
     - 51.1 dB attenuation at 127.3 kHz

The pole at z is a factor common to both paths after they meet at z, so it
does not move the null and is kept in every variant of the split. It does
add roll-off at 127.3 kHz against 10 kHz to every attenuation figure of this
datasheet, 0.45-1.2 dB over the corners and 0.7 dB at tt (doc/design_notes.rst,
note 4.7).

The first three residues add to 41.8 dB where their phases align, and the
model with all of them at once gives 41.8 dB in its worst sample. The whole
circuit's mismatch run gives 40.8 dB on schematic transistors (run C) and
42.0 dB on the extracted core (run A), so the p/n current-gain mismatch sets
the depth. The residual trim error applies to the attenuation at 127.3 kHz,
not to the depth at the own centre. An ideal notch that misses the carrier by
the nominal 0.61 % gives 56.4 dB at 127.3 kHz (run D, nominal parameters).

6. Area
=======

The drawn core is 196.28 um by 203.26 um in its GDS, 39,894 um2 (run B,
core.area_um2). The passive network, R_z with C_z and the trim drivers are
not drawn. The trim register takes 379 um2 of cells in a 50 um by 50 um block
(run A, flow). The area is reported, not bound.

7. Trim and trim register
=========================

R1 and R2 scale by k(code) = 0.77 + 0.02 code. R1 = 38.5 kOhm + code x
1 kOhm, built as 38.5 kOhm fixed plus segments of 1, 2, 4, 8 and 16 kOhm that
are in while their bit is 1, so 50 kOhm lies half a code below the reset code
12. R2 is two copies of the R1 string in parallel. The code is chosen once at
27 C, as the code of deepest attenuation at 127.3 kHz at 4 uA. The codes that
this search picks on the extracted core (trim bench, run A) are listed below
with the attenuation that they give at 27 C.

.. list-table::
   :header-rows: 1

   * - Corner at 27 C
     - Code
     - Codes to the end of the range
     - Attenuation at 0, 4 and 8 uA
   * - tt
     - 12
     - 12
     - 69.9, 49.2, 37.1 dB
   * - ss_cold, ss_hot_low
     - 1
     - 1
     - 56.6, 53.5, 37.6 dB
   * - ff_hot
     - 29
     - 2
     - 48.9, 45.7, 40.2 dB
   * - ff_hot_low
     - 29
     - 2
     - 49.5, 45.8, 39.5 dB

The register ``trim_reg`` (rtl/trim_reg.sv) holds the code on the SoC's
digital side. Its ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - register clock, 100 MHz in the flow's constraints
   * - rst_n
     - in
     - asynchronous reset, active low, sets the code to 12
   * - load
     - in
     - load strobe, active high, sampled on the rising edge of clk
   * - data[4:0]
     - in
     - code to load
   * - trim[4:0]
     - out
     - trim code, to trim0-trim4

The register passes its reset test, which fails on any unknown or floating
output, and the self-checking testbench around the register and the model,
which loads codes and checks that the model's notch follows the trim law
within half a step (run A, bench logic). It goes through the kit's stock
OpenROAD flow on sky130hd with no routing or antenna violation. Its worst
slack with a 5 % derate is 6.19 ns for setup and 0.196 ns for hold, each
corner timed on its own (run A, bench flow).

8. Real-number model
====================

The model ``ammnotch`` (model/ammnotch.sv) has the ports below. It steps at
a fixed interval, T_STEP (20 ns unless overridden), and reads its parameters
from a text file, PARAMS or the plusarg ``+ammnotch_params``. The files for
tt, ss_cold and ff_hot are in model/params/, written by ``make model-params``
from the block benches of the extracted core, and they equal the files that
run A's model bench wrote. The values that depend on the photocurrent follow
its average over TAU_OP (5 ms unless overridden), which starts at the first
photocurrent. A shorter TAU_OP lets a 2 uA carrier move them at 127.3 kHz,
which the model's piecewise update turns into a false carrier residue.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - iin
     - real in
     - photocurrent sunk from the pin, A
   * - vdd
     - real in
     - supply, V
   * - trim[4:0]
     - logic in
     - trim code
   * - vout
     - real out
     - output, V

The model's body is the network's equations with the photodiode's 20 pF and
R_s, the p and n input impedances folded into the branches at each code's
centre, a first-order lag on the p copy set by the measured ratio and lag,
R_z, a first-order pole 1 / (1 + s tau_z) at z, the buffer's gain, and a
supply transfer fitted at DC and 1 MHz. Each is discretised by the bilinear
transform. The supply transfer is added at vout, since its bench figures
already hold the pole at z. The parameters come from block benches at the
same corner, never from the whole circuit. The network bench gives the
branch elements of every code with the switch gates driven from the code
bits. The core bench, with the network attached at code 12, gives the input
impedances, the p/n ratio and lag, the copy gain, R_z, the buffer's gain and
the supply's transfer, each at 0, 4 and 8 uA. It also injects a test current
into z and reads tau_z from the impedance at z at 320 kHz. tau_z comes out
about 5 % above R_z C_z, because the core loads z too, and the model applies
the mean of the three operating points.

The model's centre against the extracted circuit's, worst over the 32 codes
at 0, 4 and 8 uA, and tau_z at 0, 4 and 8 uA are listed below for each
corner (run A, bench model, each corner at its own temperature).

.. list-table::
   :header-rows: 1

   * - Corner
     - Centre error
     - Worst at
     - tau_z
   * - tt
     - 0.096 %
     - code 0, 8 uA
     - 0.523, 0.526, 0.542 us
   * - ss_cold
     - 0.142 %
     - code 7, 8 uA
     - 0.649, 0.658, 0.668 us
   * - ss_hot_low
     - 0.125 %
     - code 15, 4 uA
     - 0.684, 0.689, 0.706 us
   * - ff_hot
     - 0.217 %
     - code 3, 8 uA
     - 0.410, 0.411, 0.417 us
   * - ff_hot_low
     - 0.227 %
     - code 1, 8 uA
     - 0.410, 0.412, 0.417 us

A 2 s record on the model at tt, code 12, stepped at 50 ns, with 4 uA
carrying a 1 % beat at 1.2 Hz, a 2 uA carrier at 127.3 kHz and 10 mV of
1 MHz ripple on the supply, gives the figures below (run E, model). The beat
is read below 300 Hz and the carrier and ripple by lock-in over the last
1.8 s.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Beat (pulse) at vout, peak to peak
     - 2.00 mV
   * - Carrier left at vout
     - 328.7 uV, -15.7 dB against the beat
   * - Ripple left at vout
     - 69.8 uV, -29.1 dB against the beat

Code 12 is the code that the 27 C search picks at tt on the extracted core.
It leaves the model's centre 0.61 % above 127.3 kHz at 4 uA (run D,
nominal parameters), which lowers the attenuation at 127.3 kHz and
raises the carrier left at vout. The model at tt, code 12, 4 uA gives 51.8 dB
of depth at its own centre but 49.1 dB of attenuation at 127.3 kHz (run D,
nominal parameters), where the extracted circuit's AC response gives 49.2 dB
(trim bench, run A) and its time-domain bench 49.1 dB (tran bench, run A).
The model does not describe the carrier's large-signal modulation of the
copy lag.

9. Curves
=========

The trimmed response at 4 uA at 27 C, each corner at its searched code, is
shown below (``doc/img/response.png``, from the trim bench of run A,
extracted core). The legend names the corners with their process and supply.
ss_cold and ss_hot_low share one curve, because at 27 C they are the same
circuit. The notch lies at 127.3 kHz at every corner.

.. image:: img/response.png

The notch centre against the trim code at 4 uA, for the model and the
extracted circuit at tt, ss_cold and ff_hot, each at its own temperature, is
shown below (``doc/img/centre_code.png``, from the model bench of run A).

.. image:: img/centre_code.png

The long record of section 8 is shown below (``doc/img/long_record.png``,
run E, model, code 12).

.. image:: img/long_record.png

The time-domain bench at tt, with a supply ramp, an 8 uA step and then 4 uA
with a 0.5 uA, 10 kHz tone and a 2 uA carrier, is shown below
(``doc/img/tran_tt.png``, from the tran bench of run A, extracted core).

.. image:: img/tran_tt.png

The drawn core is shown below (``doc/img/core_layout.png``, ``make
layout-png``).

.. image:: img/core_layout.png

10. Blocks
==========

The blocks of the IP and their sources are listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Source
     - Function
   * - bias
     - xschem/bias.sch
     - NMOS lines from the 5 uA reference, PMOS lines from PMOS diodes at
       vdd, the follower source line from a replica loop, the filtered input
       level, cascode lines from replicas, and vcz, one RDN unit below vcn,
       for both copy cascodes
   * - fvf_in (two)
     - xschem/fvf_in.sch
     - folded flipped voltage follower with a degenerated shunt and a 1:1
       copy (W/L 96/6, common-centroid), follower in its own p-well with its
       deep n-well tied to it
   * - zout
     - xschem/zout.sch
     - copy cascodes MCP and MCN on vcz and the degenerated PMOS flip of the
       p copy into z
   * - buffer
     - xschem/buffer.sch
     - class-AB unity follower of two complementary differential FVF cells,
       the PMOS cell's follower and pair at L = 0.5 um with cascodes on
       vout, hand-over from the PMOS to the NMOS cell at z one wide nfet
       VGS up
   * - core
     - xschem/core.sch, drawn by layout/\*.tcl
     - the four blocks above, with the routing channel grouped by reference
       between vdd and vss shields, vout beside a vss shield, and a second
       capacitor on pa, DRC and LVS clean
   * - notch_rc, rz
     - spice/notch_rc.spice, spice/rz.spice (typed out by
       scripts/passives.py)
     - R_s, trimmed R1 and R2 strings with NMOS bypass switches, C1 and C2
       of unit MIMs, R_z with C_z (eight unit MIMs, 10 pF)
   * - trim_drv
     - xschem/trim_drv.sch
     - five inverters on an RC-filtered supply
   * - trim_reg
     - rtl/trim_reg.sv
     - trim register, through the stock flow by flow/run_flow.sh
   * - ammnotch (model)
     - model/ammnotch.sv
     - real-number model, parameters in model/params/

11. Verification status
=======================

Every binding row of the ammnotch specification is met, with the core
extracted (run A) and the depth and noise rows also on schematic transistors
(run C). The stretch row psrr_1meg is missed and gates nothing (section 4.2).
Run B passes DRC, LVS (130 devices and 7 ports) and the buffer gain row on
the drawn core, and ends SIGNOFF PASS. Run A ends SIGNOFF OPEN, because its
spec check passes 32 of 35 rows.

The three rows that run A misses are project rows. Each stands in
signoff/pending with its figure, as listed below (extracted core).

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - psrr_margin
     - 35.4 dB at ss_cold and 36.7 dB at ss_hot_low, 8 uA, 1 MHz, and
       under 37 dB from 7 to 8 uA at ss_cold, after the attempts of
       doc/design_notes.rst, notes 2.16 and 3.10
     - at least 37 dB
   * - sat_margin
     - 38.7 mV at ss_hot_low (MCN at 8 uA), 42.9 mV at ff_hot and 40.4 mV
       at ff_hot_low (n copy M3), every device saturated (note 2.17)
     - at least 50 mV
   * - zin_dz_127k
     - 110 Ohm at ss_hot_low, 8 uA, where the p shunt runs at 4 uA and its
       loop gain at 127.3 kHz drops
     - at most 100 Ohm

signoff/pending also lists the p minus n lag of 0.9-3.3 deg against the
0.6 deg design budget, with every attenuation row met (37.1 dB worst, tt,
8 uA), and the sign-off tool's simulation of the depth and noise rows on the
extracted core, which run C repeats on schematic transistors.

The four planted faults are caught. In run B a missing via at the drain of
the copy half M3B and a flip source labelled vdd each fail LVS. In run A the
trim drivers' outputs for bits 3 and 4 exchanged move the model's centre by
up to 18.5 % (ff_hot, row model_centre), and a wrong reset code of the trim
register fails row logic_reset with a count of 16.

Some checks were not run. Mismatch was simulated only where a row asks for
it, on the extracted core in run A and on schematic transistors in run C.
The extraction holds no wire resistance. Density and antenna rules were not
run on the core. The model's supply rejection is quoted at 1 MHz only. At
the crossings (``make crossings``, outside CI) row sat_margin is missed with
39.1 mV at ss devices with low passives (p copy M3, 0 uA), and the stretch
row psrr_1meg gives 37.1 dB at tt, 1.62 V, -20 C (8 uA). Every other row that was run there is
met. Those results are in doc/design_notes.rst, section 6.
