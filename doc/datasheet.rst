==================
ammnotch datasheet
==================

1. Description
==============

ammnotch is a current-input notch filter on SKY130 for an optical heart-rate
front end. It removes the 127.3 kHz carrier of a wireless charger from the
photodiode current and drives the ADC's 2 pF sampling capacitor with a
buffered voltage, vout = vref - 50 kOhm x I_pd in the pass band. The input
nodes are held near 0.69 V (0.64-0.75 V over the corners) by folded flipped
voltage followers, so the photodiode stays reverse-biased up to 8 uA.

The network is a second-order current-mode notch meeting
R1 C2 = R1 C1 + R2 C2, with R1 = 50 kOhm, R2 = 25 kOhm, C1 = 25 pF and
C2 = 50 pF at the nominal code. Its centre is 127.3 kHz with Q = 0.25. The
p and n inputs carry I_p and I_n with I_p + I_n = I_pd; z receives I_n - I_p.

All figures in this document are from `signoff run signoff/ammnotch.toml` on
the sources of the commit that carries it (2026-12-25), with the transistor
core as its capacitance-only extraction and the passive network, R_z and the
trim drivers as schematics with estimated wire loads, unless a section says
otherwise.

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
     - 0.9 V reference; carries the R_z current, at most 8 uA
   * - iref
     - in
     - 5 uA bias current into the IP
   * - trim0-trim4
     - in
     - static trim code at vdd levels, 1 = segment in; nominal code 12
   * - vdd, vss
     - supply
     - 1.62-1.98 V

3. Operating conditions
=======================

The specification's corners, which every row uses unless it names fewer, are
listed below.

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

The binding and main-function figures, worst over the corners, are given
below. The trim code is the one that a search at 27 C and 4 uA picks at each
corner (13 at tt, 2 at ss_cold, 29 at ff_hot).

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - Limit
     - Where
   * - Attenuation at 127.3 kHz against 10 kHz, trimmed, 27 C
     - 37.4 dB
     - at least 30 dB
     - ff_hot
   * - The same with the code held, -20 C and 85 C
     - 33.9 dB
     - at least 20 dB
     - ff_hot, -20 C
   * - Untrimmed depth at the notch's own centre, 30 mismatch samples
     - 41.2 dB (41.7 dB on schematic transistors)
     - at least 22 dB
     - tt
   * - Supply rejection, DC to 1 MHz
     - 34.0 dB
     - at least 34 dB
     - tt, 8 uA, 1 MHz
   * - Buffer gain error, 0.5-1.1 V, 1.62 V
     - 0.67 %
     - at most 2 %
     - ss_cold
   * - Input-referred noise, 0.5 Hz-10 kHz
     - 0.90 nA
     - at most 1 nA
     - ff_hot
   * - Supply current, 0 and 8 uA
     - 95.3 uA
     - at most 120 uA
     - tt
   * - Carrier rejection in the time domain
     - 53.7 dB (tt), 38.6 dB (every corner)
     - 30 dB, 20 dB
     - tt, ff_hot
   * - Pass-band transresistance
     - 49.9 kOhm (tt), 44.2-55.4 kOhm
     - 47.5-52.5 kOhm, 40-60 kOhm
     - tt, ff_hot
   * - Phase margin, p input, n input, buffer
     - 52.8, 66.2, 74.3 deg
     - at least 45 deg
     - ff_hot, ff_hot, tt

The input stage's own figures, from the core bench, are below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Input impedance at 10 kHz, 0-8 uA
     - p 30-39 Ohm, n 4-7 Ohm
   * - Input impedance at 127.3 kHz
     - 139-304 Ohm; p/n difference at most 125 Ohm
   * - Least V_DS - V_DSAT in bias, fvf_in and zout
     - 67 mV at ff_hot
   * - Photodiode node, lowest
     - 0.137 V at ff_hot, code 29, 8 uA; 0.125 V as the mean less three sigma
       of 30 mismatch samples

5. Curves
=========

The trimmed response at 4 uA at each process and supply corner, at 27 C, is
shown below (``doc/img/response.png``, drawn by ``scripts/plot_datasheet.py``
from the trim bench of the run above).

.. image:: img/response.png

The time-domain bench at tt, with a supply ramp, an 8 uA step and then 4 uA
with a 0.5 uA, 10 kHz tone and a 2 uA, 127.3 kHz carrier, is shown below
(``doc/img/tran_tt.png``, from the tran bench of the same run).

.. image:: img/tran_tt.png

6. Blocks
=========

The blocks of the IP, their sources and their supply currents at tt are
listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Source
     - Function
   * - bias
     - xschem/bias.sch
     - NMOS lines from the 5 uA reference; PMOS lines from PMOS diodes at vdd,
       decoupled to vdd; the follower source line pa from a replica whose
       diode loop closes through a follower, filtered toward vdd; the input
       level vb, filtered toward vss; cascode lines vcn and vcp from replicas
       of the shunt and the flip; the buffer's own unit lines; 22 uA
   * - fvf_in (two)
     - xschem/fvf_in.sch
     - folded flipped voltage follower: 15 uA source, follower in its own
       p-well in a deep n-well on vdd, PMOS common-gate fold with a 2.5 uA
       sink, degenerated shunt and 1:1 copy (W/L 96/6, common-centroid), both
       cascoded on one line
   * - zout
     - xschem/zout.sch
     - copy cascodes and the degenerated PMOS flip of the p copy into z
   * - buffer
     - xschem/buffer.sch
     - class-AB unity follower of two complementary differential FVF cells,
       16 uA
   * - core
     - xschem/core.sch, drawn by layout/*.tcl
     - the four blocks above; 196.0 um by 194.9 um (38,304 um2, core.toml
       run), DRC and LVS clean
   * - notch_rc, rz
     - spice/notch_rc.spice, spice/rz.spice (typed out by
       scripts/passives.py)
     - R_s, trimmed R1 and R2 strings with NMOS bypass switches built from
       units in proportion to their segments, each group in its own isolated
       p-well, balancing dummies, C1 and C2 of unit MIMs, R_z
   * - trim_drv
     - xschem/trim_drv.sch
     - five inverters on an RC-filtered supply

7. Trim
=======

R1 and R2 scale by k(code) = 0.76 + 0.02 code. R1 is 38 kOhm fixed plus
segments of 1, 2, 4, 8 and 16 kOhm that are in when their bit is 1; R2 is two
copies of the R1 string in parallel. The code is static and is meant to come
from the SoC's trim register, which resets to 12.

8. Verification status
======================

Every row of section 4 is met with the core extracted. The drawn core passes
DRC (KLayout and Magic) and LVS in `signoff run signoff/core.toml`, whose
planted layout and schematic faults are both caught. The real-number model,
the trim register and its flow, and the split of depth into its causes are
not built yet. Supply rejection meets its limit with no margin at tt (34.0 dB
at 8 uA and 1 MHz against 38.1 dB on the schematic), and the 40 dB stretch row
is missed. The corner crossings and their two misses of project rows are in
doc/design_notes.rst, section 6. The open items are listed in
signoff/pending.
