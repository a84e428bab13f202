==================
ammnotch datasheet
==================

1. Description
==============

ammnotch is a current-input notch filter on SKY130 for an optical heart-rate
front end. It removes the 127.3 kHz carrier of a wireless charger from the
photodiode current and drives the ADC's 2 pF sampling capacitor with a
buffered voltage, vout = vref - 50 kOhm x I_pd in the pass band. It runs from
a 1.8 V supply shared with digital logic.

The core is a current differencing buffered amplifier. Its p and n inputs are
folded flipped voltage followers, which hold both inputs near 0.69 V
(0.64-0.75 V over the corners) with tens of ohms of input impedance, so the
photodiode stays reverse-biased up to 8 uA. A second-order current-mode
network splits the photocurrent between the inputs. The p input takes I_p
through R1 in parallel with C1 and the n input takes I_n through R2 in series
with C2. The core copies both currents into z with opposite signs, so z
receives I_n - I_p, and a class-AB buffer drives vout from z and R_z.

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
     - buffered output, 2 pF load
   * - vref
     - in
     - 0.9 V reference, carries the R_z current (at most 8 uA)
   * - iref
     - in
     - 5 uA bias current into the IP
   * - trim0-trim4
     - in
     - static trim code at vdd levels, 1 puts a segment in, nominal code 12
   * - vdd, vss
     - supply
     - 1.62-1.98 V

3. Operating conditions
=======================

Every row is judged at the corners below unless it names fewer. Resistors and
MIM capacitors move with process.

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
   * - ff_hot
     - ff
     - 1.98 V
     - 85 C
     - low

4. Characteristics
==================

4.1 Runs
--------

The figures of this datasheet come from the runs below, all on the sources of
the commit that carries it. In runs A, C and D the transistor core is its
capacitance-only extraction, and the passive network, R_z and the trim
drivers are schematics with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - What it simulates
   * - A
     - ``signoff run signoff/ammnotch.toml``
     - every bench at the three corners, 30 mismatch samples where a row
       asks for them, the model, the logic and the flow
   * - B
     - ``signoff run signoff/core.toml``
     - DRC, LVS and the buffer gain row on the drawn core
   * - C
     - ``make schematic-rows``
     - the depth row (30 samples at tt) and the noise row (every corner) on
       schematic transistors
   * - D
     - ``make depth-split``
     - the model with one imperfection at a time, 30 samples at tt
   * - E
     - ``make long-record``
     - the model alone, 2 s at tt

4.2 Specification rows
----------------------

The rows of the specification are given below with their worst figure. The
trim code is the one that a search at 27 C and 4 uA picks at each corner
(13 at tt, 2 at ss_cold, 29 at ff_hot).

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
     - 37.4 dB
     - at least 30 dB
     - ff_hot
     - extracted
     - A
   * - atten_code_held: the same, code held, -20 C and 85 C
     - 33.9 dB
     - at least 20 dB
     - ff_hot, -20 C
     - extracted
     - A
   * - depth_untrimmed_mismatch: depth at the own centre, 30 samples
     - 41.7 dB
     - at least 22 dB
     - tt
     - schematic
     - C
   * - psrr: supply rejection, DC to 1 MHz
     - 34.0 dB
     - at least 34 dB
     - tt, 8 uA, 1 MHz
     - extracted
     - A
   * - buffer_gain_error: 0.5-1.1 V, 1.62 V
     - 0.67 %
     - at most 2 %
     - ss_cold
     - extracted
     - A, B
   * - noise: input-referred, 0.5 Hz-10 kHz
     - 0.90 nA
     - at most 1 nA
     - ff_hot
     - extracted
     - A
   * - supply_current: 0 and 8 uA
     - 95.3 uA
     - at most 120 uA
     - tt
     - extracted
     - A
   * - main_typical: carrier rejection in the time domain
     - 53.7 dB
     - at least 30 dB
     - tt
     - extracted
     - A
   * - main_every_corner
     - 38.6 dB
     - at least 20 dB
     - ff_hot
     - extracted
     - A
   * - transres_typical: pass-band transresistance
     - 49.9 kOhm
     - 47.5-52.5 kOhm
     - tt
     - extracted
     - A
   * - transres_every_corner
     - 44.2-55.4 kOhm
     - 40-60 kOhm
     - ff_hot, ss_cold
     - extracted
     - A
   * - stability_fvf_p, stability_fvf_n, stability_buffer
     - 52.8, 66.2, 74.3 deg
     - at least 45 deg
     - ff_hot, ff_hot, tt
     - extracted
     - A
   * - model_centre: model against transistors, 32 codes, 0, 4 and 8 uA
     - 0.37 %
     - at most 3 %
     - ff_hot, code 1, 8 uA
     - model and extracted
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
     - 34.0 dB
     - at least 40 dB
     - tt, 8 uA
     - extracted
     - A
   * - depth_untrimmed_mismatch_30 (stretch)
     - 41.7 dB
     - at least 30 dB
     - tt
     - schematic
     - C

Run A also holds the depth row on the extracted core, where it gives
41.2 dB. The supply rejection meets its limit with no margin at tt, and the
40 dB stretch figure is missed.

4.3 Input stage and trim
------------------------

The project's own rows on the input stage and the trim are given below, all
from run A on the extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - Limit
   * - Input impedance at 10 kHz, 0-8 uA, p and n
     - 39.0 Ohm (p, ff_hot)
     - at most 50 Ohm
   * - Input impedance at 127.3 kHz
     - 304 Ohm
     - at most 1 kOhm
   * - p/n impedance difference at 127.3 kHz
     - 125 Ohm
     - at most 200 Ohm
   * - Least V_DS - V_DSAT in bias, fvf_in and zout
     - 67 mV (ff_hot)
     - at least 50 mV
   * - Photodiode node, lowest
     - 0.137 V (ff_hot, code 29, 8 uA)
     - at least 0.1 V
   * - The same, mean less three sigma, 30 samples
     - 0.125 V (ff_hot)
     - at least 0.1 V
   * - Trim step error, whole circuit
     - 0.068 LSB (ff_hot)
     - at most 0.3 LSB
   * - Trim step error, network alone
     - 0.063 LSB (ff_hot)
     - at most 0.3 LSB
   * - Codes between the search's code and the end of the range, 30 samples
     - 2
     - at least 1

5. Depth
========

The untrimmed depth at the notch's own centre is limited by four causes. Each
was taken from the model with that cause alone and the others ideal, from the
block benches of each of 30 mismatch samples at tt (run D, code 12, 4 uA).
The ideal network meets the notch condition exactly, and an ideal core has
no input impedance and equal p and n paths.

.. list-table::
   :header-rows: 1

   * - Cause
     - Source of its parameters
     - Worst depth
   * - Unit mismatch of R1, R2, C1 and C2, with the switches and wire loads
     - network bench, every sample
     - 60.2 dB
   * - p/n current-gain mismatch, ratio and lag
     - core bench, every sample
     - 40.2 dB
   * - Input impedance of p and n
     - core bench, every sample
     - 65.1 dB
   * - Residual trim error: the search's centre misses 127.3 kHz by up to
       0.16 %
     - model centres of every code
     - 62.8 dB at 127.3 kHz

The first three residues add to 39.3 dB where their phases align, and the
model with all of them at once gives 40.4 dB in its worst sample. The
whole circuit's mismatch run gives 41.7 dB on schematic transistors (run C)
and 41.2 dB on the extracted core (run A), so the p/n current-gain mismatch
sets the depth. The residual trim error applies to the attenuation at
127.3 kHz, not to the depth at the own centre.

6. Area
=======

The drawn core is 196.0 um by 194.9 um (38,304 um2, run B). The passive
network, R_z and the trim drivers are not drawn. The trim register takes
379 um2 of cells in a 50 um by 50 um block (run A, flow). The area is
reported, not bound.

7. Trim and trim register
=========================

R1 and R2 scale by k(code) = 0.77 + 0.02 code. R1 is 38.5 kOhm fixed plus
segments of 1, 2, 4, 8 and 16 kOhm that are in while their bit is 1, so
50 kOhm lies half a code below the nominal code 12. R2 is two copies of the
R1 string in parallel. The code is chosen once at 27 C, as
the code of deepest attenuation at 127.3 kHz at 4 uA.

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
slack with a 5 % derate is 6.19 ns for setup and 0.196 ns for hold,
each corner timed on its own.

8. Real-number model
====================

The model ``ammnotch`` (model/ammnotch.sv) has the ports below. It steps at
a fixed interval, T_STEP (20 ns unless overridden), and reads its parameters
from a text file, PARAMS or the plusarg ``+ammnotch_params``. The files for
the three corners are in model/params/, written by ``make model-params`` from
the block benches of the extracted core. The values that depend on the
photocurrent follow its average over TAU_OP (5 ms unless overridden), which
starts at the first photocurrent. A shorter TAU_OP lets a 2 uA carrier move
them at 127.3 kHz, which the model's piecewise update turns into a false
carrier residue.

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
R_z with the pole that C_z sets at z, the buffer's gain, and a supply
transfer fitted at DC and 1 MHz. Each is discretised by the bilinear
transform. The supply transfer is added at vout, since its bench figures
already hold the pole at z. The parameters come from block
benches at the same corner, never from the whole circuit. The network bench
gives the branch elements of every code with the switch gates driven from
the code bits. The core bench, with the network attached at code 12, gives
the input impedances, the p/n ratio and lag, the copy gain, R_z, the time
constant of z (from the impedance at z at 320 kHz), the buffer's gain and
the supply's transfer, each at 0, 4 and 8 uA.

The model's centre lies within 0.37 % of the extracted circuit's at
every code at 0, 4 and 8 uA (run A, bench model). Per corner the worst
errors are 0.26 % at tt, 0.24 % at ss_cold and 0.37 % at ff_hot.

A 2 s record on the model at tt, code 13, stepped at 50 ns, with 4 uA
carrying a 1 % beat at 1.2 Hz, a 2 uA carrier at 127.3 kHz and 10 mV of
1 MHz ripple on the supply, gives the figures below (run E, model). The beat
is read below 300 Hz and the carrier and ripple by lock-in over the last
1.8 s.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Beat at vout, peak to peak
     - 2.00 mV
   * - Carrier left at vout
     - 10.4 uV, -45.7 dB against the beat
   * - Ripple left at vout
     - 18.2 uV, -40.8 dB against the beat

The carrier figure is the model's and is optimistic. The model's null at
tt, code 13, 4 uA leaves 80.1 dB of attenuation at 127.3 kHz (bench
depth_split, nominal parameters, ``make depth-split``), where the extracted
circuit's AC response gives 62.7 dB (trim bench, run A) and its time-domain
bench 53.7 dB (tran bench, run A). The model holds the centre to its limit,
but its null is deeper than the circuit's, and it does not model the
carrier's large-signal modulation of the copy lag.

9. Curves
=========

The trimmed response at 4 uA at each corner, at 27 C, is shown below
(``doc/img/response.png``, from the trim bench of run A).

.. image:: img/response.png

The notch centre against the trim code at 4 uA, for the model and the
extracted circuit at each corner, is shown below (``doc/img/centre_code.png``,
from the model bench of run A).

.. image:: img/centre_code.png

The long record of section 8 is shown below (``doc/img/long_record.png``,
run E).

.. image:: img/long_record.png

The time-domain bench at tt, with a supply ramp, an 8 uA step and then 4 uA
with a 0.5 uA, 10 kHz tone and a 2 uA carrier, is shown below
(``doc/img/tran_tt.png``, from the tran bench of run A).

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
       level, cascode lines from replicas, 22 uA
   * - fvf_in (two)
     - xschem/fvf_in.sch
     - folded flipped voltage follower with a degenerated shunt and a 1:1
       copy (W/L 96/6, common-centroid), follower in its own p-well
   * - zout
     - xschem/zout.sch
     - copy cascodes and the degenerated PMOS flip of the p copy into z
   * - buffer
     - xschem/buffer.sch
     - class-AB unity follower of two complementary differential FVF cells,
       16 uA
   * - core
     - xschem/core.sch, drawn by layout/\*.tcl
     - the four blocks above, DRC and LVS clean
   * - notch_rc, rz
     - spice/notch_rc.spice, spice/rz.spice (typed out by
       scripts/passives.py)
     - R_s, trimmed R1 and R2 strings with NMOS bypass switches, C1 and C2
       of unit MIMs, R_z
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

Every binding row of the specification is met, with the core extracted and
the depth row on schematic transistors. Supply rejection meets its limit with
no margin at tt, and the 40 dB stretch row is missed. The four planted
faults are caught in runs A and B: a missing via and a wrong source label in
the core, the trim drivers' outputs for bits 3 and 4 exchanged (row
model_centre), and a wrong reset code of the trim register (row logic_reset).
The p minus n lag varies by about 2 deg over 0-8 uA against a design budget
of 0.6 deg, with every attenuation row met. The corner crossings and their
misses of project rows are in doc/design_notes.rst, section 6. The open items
are listed in signoff/pending.
