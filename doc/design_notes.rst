=====================
ammnotch design notes
=====================

1. Use
======

Each note below is a failure met while the first circuit was built: what was
seen, its cause and the fix. Figures are from schematic simulations with the
kit's models and estimated wire loads. Notes that name a corner ran on that
corner's models only.

2. Input followers and z output
===============================

2.1 n copy 10 % low
-------------------

The n path copied 0.905 of its input current at 1 kHz while the p path copied
0.981 (tt, 4 uA, ideal network). The copy M3 sat at V_DS = 0.2 V, at the edge
of saturation, while the shunt M2 had 0.55 V from the input node. The shunt
now has its own cascode on the copy cascode line, so M2 and M3 see equal V_DS
and the two paths match within 0.3 %.

2.2 Follower current source starved at ss, -20 C
------------------------------------------------

The pa line sat at 0.1 V at ss, 1.62 V, -20 C, so its NMOS sink left
saturation and the follower current fell from 15 uA to 12 uA. The replica
(L = 4 um with 0.2 V of degeneration) needed more than the supply gave. The
source is now L = 3 um, W = 48 um with 0.12 V of degeneration, and the replica
one finger of it.

2.3 vb out of headroom at ss, -20 C
-----------------------------------

vb reached 1.49 V at ss, 1.62 V, -20 C, which left its PMOS source in triode;
the inputs then followed the supply and rejection fell to -7 dB at 1 MHz. The
body effect of the follower (source at 0.69 V) was the cause. The follower and
its replica now sit in an isolated p-well with the body on the source, the
follower is wider (W = 40 um, L = 0.5 um), and the vb source is cascoded on
the flip's line: vb is 1.33 V there.

2.4 Input noise over 1 nA at ff, 85 C
-------------------------------------

The first cut read 0.87 nA at tt without the buffer and 1.04 nA at ff_hot with
it. The flip devices gave 0.48-0.53 nA each and the fold sinks 0.27 nA each,
mostly 1/f noise. The fold sinks now carry 0.3 V of degeneration, and the flip
is W = 120 um, L = 2 um with 60 mV of degeneration, which is all the headroom
that its input node keeps at ss, 1.62 V, -20 C (0.38 V against 0.35 V). The
worst figure is 0.92 nA at ff_hot.

2.5 Buffer disturbed the inputs through shared bias lines
----------------------------------------------------------

With the buffer on the NMOS reference line and the PMOS unit line, the p input
impedance at 8 uA rose from 27 Ohm to 67 Ohm at 10 kHz and the p/n difference
to 1 kOhm at 127.3 kHz (tt). At 8 uA z sits at 0.5 V, where the buffer's two
cells hand over and its internal gates swing; the gate capacitance of its
unit devices carried that onto the lines that set the follower current and vb.
The buffer now has its own unit lines nbb and pbb.

2.6 Photodiode node near vss at ff, 85 C
----------------------------------------

iin fell to 0.089 V at ff_hot (code 28, 8 uA), against the 0.1 V floor. The
input level is one NMOS V_GS, which falls at 85 C while the trimmed R1 is
longest there. A 20 mV poly drop under the level diode lifts iin to 0.11 V;
vb gains the same 20 mV at ss, -20 C, which the cascoded vb source still
holds.

2.7 p minus n lag over the design budget
----------------------------------------

The p path lags the n path by 0.2-1.0 deg at 0 and 4 uA and by up to 2.5 deg
at 8 uA (core bench, all corners), a variation of 1.4-1.8 deg against a budget
of 0.6 deg. At 8 uA the p shunt runs at
4 uA, so its loop gain at 127.3 kHz drops, and the larger, degenerated flip
of note 2.4 has a lower pole. The attenuation rows hold (36-40 dB worst over
0, 4 and 8 uA, trimmed), so this is kept open as a design item.

2.8 Supply rejection missed (open)
----------------------------------

Rejection is 31.8 dB at tt, 24.4 dB at ss_cold and 33.8 dB at ff_hot, all at
1 MHz, against 34 dB. A superposition run at tt, 8 uA, 1 MHz (ripple fed to
one supply pin at a time) and direct probes of the copy currents found:

- the follower current source ripples by 1.4 uA/V, because the pa line tracks
  vdd only to 2 % (its NMOS sink has 0.3 V of V_DS) and the fold node a moves
  0.17 V/V through the body effect of the PMOS common-gate device;
- that ripple is common to both paths and cancels at low frequency, but the
  flip at 4 uA has its pole near 2-3 MHz, so at 1 MHz the p copy no longer
  cancels the n copy;
- the buffer alone gives -43 dB;
- the photodiode's 20 pF does not dominate at tt (removing it changed the
  figure by 0.1 dB).

Attempts so far, each simulated at tt, ss_cold and ff_hot with the psrr bench:

1. vb source cascoded and 3 pF, then 10 pF, on vb: ss_cold from -7 dB to
   24 dB; kept.
2. A cascode on the follower current source on a new line, the common-gate
   device in its own n-well, and cascodes on the ns and vcn sources: no gain
   on the worst case; not kept.
3. 10 pF on the pa and pb lines with the common-gate device in its own
   n-well: 8 uA improved from 32 dB to 36 dB at tt, but 0 uA fell from 33 dB
   to 31 dB; not kept.

The next step is to make the follower current source independent of the
supply at 1 MHz and to match the flip's delay in the n path.

3. Output buffer
================

3.1 Output current independent of cell health
---------------------------------------------

A cell that had run out of headroom kept its fixed output current and dragged
vout far from z. Each cell now has its own sense device and mirror, so it
balances alone and drops out cleanly.

3.2 Channel-length modulation in the sense path
-----------------------------------------------

The sense device's drain followed z while the output device's did not: 0.75 %
gain error and a 2.3 % bump at the hand-over at ss, 1.62 V. Cascodes on a
common line (MC1, MC2) hold the two drains equal; the error is now 0.66 % at
worst.

3.3 No drain room at z = 1.1 V, ss, 1.62 V
------------------------------------------

A plain PMOS mirror diode left the NMOS input pair 0.02-0.08 V. The mirror's
diode connection now closes through a follower (MNF), one V_GS higher.

3.4 PMOS cell at vdd coupled the supply into vout
-------------------------------------------------

With the PMOS cell out of headroom its common source sat at vdd and its gate
capacitance gave 33 dB at 1 MHz. Its bias is now steered off by a pair on z
against a reference one V_GS up (MSA, MSB), and a capacitor holds its common
source.

3.5 Steering and feedback mistakes
----------------------------------

Pushing current into the PMOS shunt's gate made the sense device conduct in
reverse, so the cell never turned off; MSB became the sink itself. A current
limit on the PMOS shunt driven by the NMOS sense current closed a positive
loop through vout (3.9 dB peaking); the steering now acts on z against the
reference, which does not depend on vout. A pull-up on ap at 1/20 of MSA left
35 dB of rejection; 1/190 gives 47-49 dB at z = 0.9 V.

3.6 Mirror loop oscillation
---------------------------

A noise-sized PMOS mirror (W = 16 um, L = 8 um) oscillated at 5-10 MHz in a
transient while the AC response looked clean. The mirror is now small with
source resistors for noise, and a 25 fF capacitor on its diode node brings
the loop to 63-69 deg.

3.7 Buffer budgets left open
----------------------------

The buffer's block bench (``make buffer-bench``, tt) gives 11.5 uV of
input-referred noise against a 10 uV budget, 680 fF of input capacitance
against about 500 fF, and 44 dB of supply rejection at z = 0.45 V against
45 dB. The noise comes from the 1/f noise of the NMOS input pair; more gate
area would cut it but add input capacitance. The whole-circuit noise row is
met (0.92 nA worst), so the pair was left at its size.

4. Passive network and trim drivers
===================================

4.1 Switch on-resistance
------------------------

With the switch source at 0.7 V the body effect lifts V_T to 0.88 V at ss,
-20 C, so a 4 um switch had 2.6 kOhm and collapsed the trim range. The
switches are 80 um wide: 110 Ohm at 0.7 V.

4.2 Gate-line coupling
----------------------

Without filter or dummies the switch gates coupled -14.7 dB of supply ripple
into z (tt, code 0); dummies alone reached -29.8 dB, because part of the
n-side injection returns to p through m, C2 and C1. The trim drivers now run
from a 2 MOhm, 10 pF filter (8 kHz) as well, which gives -48.6 dB worst in the
network's own bench.

5. Benches and tools
====================

- ``ac lin 2`` in ngspice gives one point; the benches use ``ac lin 3`` and
  read the first and last points.
- ``meas`` prints its result as a ``name = value`` line, which the sign-off
  tool reads as a figure; measures that feed a printed figure use other
  names.
- xschem exits 10 when a port's direction differs between a schematic and its
  symbol, although it writes the netlist; the Makefile treats it as an error,
  and fvf_in's input port is an iopin like its symbol pin.
- The kit's junction diode takes its area in square micrometres in these
  decks; ``area=1e15`` shorted the photodiode node, so the fixture's diode is
  ``area=1000``.
- Injecting a test current at p with the notch network attached excited the
  series resonance of the two inductive inputs with C1 and C2 and showed a
  false 10 deg lag at ss_cold. The core bench now places 0 V sources in the
  input leads and refers each copy to the current that really enters the
  core.
