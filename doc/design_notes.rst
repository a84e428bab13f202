=====================
ammnotch design notes
=====================

1. Use
======

Each note below is a failure met while the circuit was built, taken over the
corners and drawn: what was seen, its cause and the fix. Figures are from
schematic simulations with the kit's models and estimated wire loads, except
where a note names the extracted core. Notes that name a corner ran on that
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
its replica now sit in an isolated p-well with the body on the source, and
the follower is wider (W = 40 um, L = 0.5 um). The vb source was first
cascoded on the flip's line, but that cascode sat 30 mV into triode at
ss_cold (note 2.10); vb's source is now one long device, MP4.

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

The p path lags the n path by 0.9 deg at 0 uA, 1.2-1.3 deg at 4 uA and
2.8-2.9 deg at 8 uA at every corner (core bench, schematic, after the rework
of notes 2.9 to 2.12), a variation of about 2 deg against a budget of
0.6 deg. At 8 uA the p shunt runs at 4 uA, so its loop gain at 127.3 kHz
drops, and the wide flip has a lower pole than the n path. The effect on the
trimmed attenuation with the 27 C code is given below (trim bench,
schematic); the worst current is 8 uA at tt and ss_cold and 0 uA at ff_hot,
and every figure is above the 30 dB of the specification, so the item is kept
open with these figures rather than closed.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 uA
     - 4 uA
     - 8 uA
   * - tt
     - 49.1 dB
     - 62.1 dB
     - 38.9 dB
   * - ss_cold (-20 C)
     - 60.2 dB
     - 49.9 dB
     - 36.2 dB
   * - ff_hot (85 C)
     - 37.4 dB
     - 38.7 dB
     - 57.2 dB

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

4. The bias rework of notes 2.9 to 2.12 together: replica lines, the
   replica loop of the follower source line pa closed through a follower,
   500 kOhm low-pass filters on pa (toward vdd) and vb (toward vss), the
   flip's degeneration cut from 60 mV to 25 mV, and the well junctions of
   the input followers in the top-level netlist. Met at every corner: 35.7 dB
   at ss_cold (0 uA, 1 MHz), 38.1 dB at tt and 39.4 dB at ff_hot (psrr bench,
   schematic). At ss_cold and 8 uA the worst point moved to 10-16 kHz
   (36.0 dB), where vb follows MP4's output conductance below the filter's
   corner; MP4 is long for that reason.

The supply path split of attempt 4, at 1 MHz, with the supply terminals of
the core in five groups (each group driven alone; whole is all together;
schematic, scratch copy of the netlist), is given below in dB of vout per
volt of ripple. The groups are: the follower sources MPA with the pa line,
the fold devices MCG (their n-wells), the pb line with the PMOS sources of ns,
vb, vcn and nbb, the flip with the vcp line, and the buffer with pbb.

.. list-table::
   :header-rows: 1

   * - Group
     - ss_cold 0 uA
     - ss_cold 8 uA
     - tt 0 uA
     - tt 8 uA
     - ff_hot 0 uA
     - ff_hot 8 uA
   * - follower source and pa
     - -45.6
     - -38.4
     - -49.6
     - -43.5
     - -50.7
     - -45.9
   * - fold wells
     - -42.0
     - -46.7
     - -43.1
     - -45.2
     - -43.6
     - -45.0
   * - pb line and PMOS sources
     - -49.8
     - -53.2
     - -54.7
     - -54.7
     - -55.3
     - -51.3
   * - flip and vcp
     - -36.1
     - -44.0
     - -40.9
     - -45.8
     - -42.0
     - -48.0
   * - buffer and pbb
     - -45.8
     - -37.9
     - -42.0
     - -44.2
     - -43.0
     - -45.4
   * - whole supply
     - -35.7
     - -41.1
     - -38.1
     - -44.9
     - -39.3
     - -46.5

On the extracted core the row reads 34.0 dB at tt (8 uA, 1 MHz), 34.6 dB at
ss_cold and 34.2 dB at ff_hot (sign-off run): met, with no margin at tt,
where the extraction costs 7 dB at 8 uA. The split above was not repeated on
the extracted core.

The flip path at ss_cold and 0 uA is still the largest term: the p copy's
cascode MCP keeps only 0.12 V of V_DS under the flip's input node there, so
the copy node follows fi a little and its capacitance draws supply current
through the flip (note 2.12).

2.9 Shunt and copy at the edge of saturation
--------------------------------------------

vcn came from a diode on a resistor, so the V_DS of the shunt M2 and the copy
M3 stayed near 0.15 V at every corner while their V_DSAT went from 0.13 V at
ss_cold to 0.19 V at ff_hot: -40 mV of margin at ff_hot, which spread the
untrimmed centre under mismatch. M2 and M3 are now W = 96 um, L = 6 um
(W/L 16 instead of 4), which brings V_DSAT to 0.07-0.11 V, and vcn comes from
a replica of M2 and R2 at the same current density with 0.25 V of resistor
drop above it (RDN), so V_DS follows the replica's V_GS. The least margin of
the devices of bias, fvf_in and zout is now 57 mV at ff_hot (row
``sat_margin``, schematic). The larger W/L also lowered the noise, from
0.92 nA to 0.82 nA at ff_hot, before note 2.12 spent some of it.

2.10 Bias sources without margin
--------------------------------

The vb source MP4 sat at -9 mV of margin at ff_hot and its cascode MP4C at
-30 mV at ss_cold, because 0.29 V is all that is left above vb at ss, -20 C,
1.62 V; the flip MF1 and MF2 had 18 mV at ff_hot. The cascode is gone and
MP4 is one long device (W = 32 um, L = 4 um). vcp now comes from a replica of
the flip (MP6 with RP6) less 0.17 V of resistor drop (RDP), so the flip's V_SD
follows its own V_SG. The PMOS mirrors on pb are four times wider for a low
V_DSAT, and the NMOS mirrors on iref are L = 8 um for output resistance at
low V_DS.

2.11 Follower source line pa moved with the supply
---------------------------------------------------

pa followed vdd to only 95 % even at 1 kHz (ss_cold): its NMOS sink sat at
0.2 V of V_DS, where its current changed by 20 % per volt, and the diode
replica with its 47 kOhm of degeneration has only 16 uS, so the sink's output
conductance set pa. A longer sink made it worse. The replica's diode loop is
now closed through a follower, MNF: the sink MN2 sits at qa, one V_GS above
pa, and the follower drives pa. That brought the error to 1.2 % at DC. A
500 kOhm filter toward vdd (RFA with CPA, 100 kHz) then holds pa on vdd at
1 MHz, where the loop no longer does. The same filter toward vss on vb (RFB
with CVB, 30 kHz) removes vb's ripple at 1 MHz.

2.12 Copy cascode under the flip's input at ss, -20 C
-----------------------------------------------------

With the lines quiet, the flip path still gave -31.6 dB at ss_cold, 0 uA, and
it rose with frequency. The flip's input node fi follows vdd, and the p
copy's cascode MCP under it had only 0.11 V of V_DS, so the copy node cp
followed fi and its 60-80 fF (the wider M3) drew supply current through the
flip into z. Longer cascodes made it worse, because their higher V_GS took
more of that headroom. The flip's degeneration is now 25 mV instead of 60 mV
(RF 1.41 um by 5.92 um) and the flip is W = 200 um, which lifts fi by 40 mV
at ss_cold; the flip path fell to -36 dB. The cost is noise: 0.90 nA at
ff_hot against 0.82 nA (noise bench, schematic).

2.13 Photodiode floor under mismatch
------------------------------------

iin at 8 uA and the top codes fell to 0.111 V at ff_hot, with sigma 5 mV over
mismatch. RX now drops 60 mV instead of 20 mV, so the inputs sit about
40 mV higher (0.64-0.75 V over the corners) and iin's floor is 0.131 V at
ff_hot (trim bench, schematic); the row ``iin_floor_mismatch`` holds the mean
less three sigma of 30 samples at ff_hot to 0.1 V. This raised vb's
impedance, and with it a rejection dip of 32 dB near 15 kHz at ss_cold, 8 uA,
from MP4's output conductance; MP4 went from L = 2 um to L = 4 um, which
gives 36.0 dB there.

2.14 Well junctions of the input followers
------------------------------------------

Each input follower sits in an isolated p-well on its input pin, inside a
deep n-well on vdd. Magic extracts no device for that junction, so it is
placed in spice/ammnotch.spice as the kit's pw2dn diode, sized from the drawn
well (about 35 fF each at 1.1 V of reverse bias). Tied straight to the input
nets, the diode left ngspice 45 with an operating point that lost 8-10 uA at
each input (M1 carried 12.8 uA into n while the shunt took 2.5 uA and the
diode reported 1 pA); the searched code went to 31 and the power-up transient
settled 55 mV off at tt. With the diode on its own well net, joined to the
input by a 0 V source, the operating point balances to 1 nA and the results
match the circuit with a 35 fF capacitor in its place. The junction costs
0.25 dB of supply rejection or less (psrr bench, schematic, with and
without it). The replica MN4 in bias has its own
isolated p-well (48.8 um2), whose deep n-well is tied to its own gate and
drain vb_r; that junction of about 31 fF sits across a diode-connected device
that the 11 pF of CVB already holds, and is left out of the netlist.

2.15 Well junctions gave a second DC state
------------------------------------------

The 0 V sources of note 2.14 only reordered the matrix. At tt, code 13,
8 uA, a transient started from the operating point moved vout from
0.5006 V to 0.5092 V and the supply current from 81.9 uA to 113 uA, with
each well probe carrying about 3 uA in reverse, and 1 MHz ripple then
reached vout at 0.38 V/V. The followers' deep n-wells are now tied to their
own p-wells (the input pins) in layout/fvf_in.tcl, as the trim switches'
wells are, so the p-well to deep n-well junction carries no bias, needs no
element and injects no supply ripple. The deep n-well's capacitance to the
substrate, which Magic extracts, now sits on p and n (about 25 fF each, to
vss). The switch wells of notch_rc are written as their junction
capacitance. Bench op_hold holds the point to 1e-6 mV at tt and
ss_hot_low, and every whole-circuit bench prints vout's DC error against
vref - R_z I_pd (row ``dc_error``, 0.49 % at tt and 0.79 % at ss_hot_low
in run A, where the copy cascodes sit on vcz).

2.16 Supply rejection missed at the hot low-supply corners
---------------------------------------------------------

With the corners ss_hot_low and ff_hot_low added, the drawn core gave
31.4 dB and 32.9 dB (8 uA, 1 MHz), and at tt the row held only because the
extraction's couplings cancelled part of the core's own paths. The table
below splits the 1 MHz transfer from vdd to vout by the supply terminals of
the extracted core, grouped as in note 2.8 (the follower sources MPA with
the pa line, the fold devices' wells, the pb line and its PMOS sources, the
flip with the vcp line, the buffer with pbb) plus the wiring capacitance to
vdd. Each group was driven alone in a scratch copy of the psrr deck at the
searched code. Before is the core as first drawn, after is the core of this
commit. Figures are dB of vout per volt of ripple. The split is a scratch
measurement and is not part of the project's benches.

.. list-table::
   :header-rows: 1

   * - Group
     - ss_cold 0 / 8 uA
     - ss_hot_low 0 / 8 uA
     - tt 0 / 8 uA
     - ff_hot_low 0 / 8 uA
   * - follower source and pa, before
     - -36.7 / -27.5
     - -33.2 / -25.2
     - -37.3 / -28.0
     - -36.4 / -28.2
   * - follower source and pa, after
     - -51.8 / -43.0
     - -48.8 / -41.6
     - -50.4 / -42.5
     - -47.6 / -41.0
   * - flip and vcp, before
     - -31.2 / -36.3
     - -32.6 / -35.6
     - -34.6 / -36.9
     - -34.6 / -37.8
   * - flip and vcp, after
     - -43.7 / -48.3
     - -45.0 / -48.3
     - -44.8 / -47.5
     - -42.9 / -46.6
   * - buffer and pbb, before
     - -44.3 / -32.5
     - -40.3 / -34.0
     - -41.4 / -37.0
     - -41.6 / -37.2
   * - buffer and pbb, after
     - -46.1 / -36.8
     - -44.0 / -39.3
     - -44.5 / -42.1
     - -44.1 / -41.9
   * - whole supply, before
     - -34.8 / -33.7
     - -36.1 / -30.2
     - -37.0 / -33.0
     - -36.4 / -32.2
   * - whole supply, after
     - -41.2 / -34.4
     - -39.9 / -36.2
     - -40.7 / -38.8
     - -39.8 / -38.3

The fold wells, the pb group and the wiring stayed between -42 dB and
-58 dB in both. Ideal experiments on the extracted netlist, each a scratch
edit, showed why shields alone could not close the row: moving every
coupling of pa to vdd and of vb to vss gave 32.6 dB at ss_cold and 0 uA,
and even with every bias line ideal the core gave 32.3 dB there, because
the paths through the follower sources, the flip and the buffer are each
about -31 to -35 dB and cancel only partly. Moving the flip alone to an
ideal quiet rail gave 23 dB, since it then no longer cancelled the follower
path. The attempts, each run with the psrr bench at all five corners on
the extracted core (worst of 0 and 8 uA):

1. Channel grouped by reference with shields and a second capacitor on pa,
   MCN on its own line vcz (note 7.3): 33.5 dB at ss_cold, 31.8 dB at
   ss_cold and ss_hot_low at 8 uA; the channel alone cost about 1 dB at
   0 uA at the ss corners, where the old couplings had cancelled the flip
   path. Kept, because it removes the dependence on those couplings.
2. C_z, 10 pF of unit MIMs across R_z (note 4.7), and both copy cascodes on
   vcz: every 0 uA figure rose to 39.9 dB or more, and z's own ripple fell
   to -46.8 dB at ss_cold, 8 uA. The buffer's own path was then the whole
   of the 33.0 dB left at ss_cold, 8 uA. Kept.
3. The buffer's PMOS cell at z = 0.45 V (note 3.9): MND and MNO at L = 2 um
   and the nb unit current doubled. 34.5 dB at ss_cold, 36.4 dB at
   ss_hot_low (8 uA), 38.4 dB or more elsewhere. Kept.

Row ``psrr`` is met at every corner. The project's row ``psrr_margin``
(37 dB) is missed at ss_cold and ss_hot_low at 8 uA and stands in
signoff/pending with these attempts. Not kept: a low-threshold PMOS pair in
the buffer (32.3 dB at ss_cold, 12.6 dB at ff_hot), larger or smaller CSP,
a larger CCP or CDN, a longer or wider MP3, and a 500 kOhm filter on vcz
(each within 1 dB or worse).

2.17 Copy cascode under z without margin
----------------------------------------

At ss, 85 C, 1.62 V and 8 uA, z sits at 0.45 V because R_z is at its high
corner, and MCN kept 8 mV over V_DSAT (extracted core). Its margin is close
to z - vcn + V_T, so a wider MCN does not help (four times the width gave
6 mV more in a scratch run). Both copy cascodes MCP and MCN now sit on vcz,
a tap one unit of RDN below vcn with its own MOS capacitor CVZ, so the p and
n copies keep equal V_DS. MCN alone on vcz had moved the p/n copy gain
difference at tt from -0.08 % to +0.6 %. The same 32 mV comes off the n
copy M3 under MCN, whose margin is lowest at ff, 85 C: with the tap the
worst margin is 39 mV (MCN at ss_hot_low) and 40-43 mV (n copy M3 at ff_hot
and ff_hot_low), every device still saturated. The sum of the two margins
is fixed by z at 8 uA, R3's drop and the two V_DSAT, and the drop along RDN
moves with the resistor corner the wrong way for both (higher vcz at the
slow corner, where MCN needs it lower). An offset line from an ideal quiet
source, swept in a scratch copy, balanced the two at 37 mV (30 mV offset)
and could not reach 50 mV for both. Halving the copy and shunt
degeneration (R2, R3 and the replica RN5, schematic, scratch copy) lowered
the whole stack by 50 mV, which the tap could share out, but the fold sink
MS fell to 40 mV at ss_hot_low and the noise rose to 1.09 nA at ff_hot_low,
over the specification's 1 nA. Row ``sat_margin`` stands in signoff/pending
with 38.7 mV after these three attempts (the offset sweep, the wider MCN,
the lighter degeneration). A line whose drop does not follow the resistor
corner, or a larger z at 8 uA, is what is left to try.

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

The buffer's block bench (``make buffer-bench``, tt) gives 14.7 uV of
input-referred noise at z = 0.45 V, where the PMOS cell's short pair carries
the signal, and 11.1 uV at z = 0.9 V, against a 10 uV budget. It also gives
677 fF of input capacitance against about 500 fF, and 43.6 dB of supply
rejection at z = 0.45 V against 45 dB. More gate area would cut the 1/f
noise but add input capacitance. The whole-circuit noise row is met
(0.905 nA worst, ff_hot, 0 uA), so the pairs were left at their size.

3.8 Buffer as drawn
-------------------

The dummy beside the PMOS sense device MP1A first shared ap's diffusion, which
put its gate between ap and sp and cost 3 dB of the buffer's supply rejection
at z = 0.45 V; it now sits on its own diffusion tied to sp. The mirror node dn
is the most sensitive to wiring: about 12 fF of wire beside CDN's 25 fF costs
about 1.8 dB of the buffer's own rejection at z = 0.45 V, tt (block bench,
extracted against schematic), so CDN sits beside MNF and the vc route keeps
off dn's channel.

3.9 PMOS cell slow at z = 0.45 V
--------------------------------

At ss, 1.62 V and 8 uA z sits at 0.45 V, where only the PMOS cell works,
with 0.9 uA in its pair and sp within 0.14 V of vdd. Its supply path reached
vout at -34.7 dB (ss_cold, 1 MHz): sp rippled by 7 % and the mirror MND/MNO
(L = 4 um, 80 kOhm of degeneration) lagged the pair's current, so MP2 and
MNO no longer cancelled at vout. MND and MNO are now L = 2 um, and the nb
unit (MN9 at W = 1 um) carries twice the current, which speeds the gn
sinks and the PMOS cell's tail. The buffer's path is now -36.8 dB there.
Supply current rose from 95 uA to 100 uA (tt, idle), and noise is
0.905 nA at ff_hot (noise bench, extracted core). A faster mirror at
L = 1 um or a doubled tail gained up to 0.8 dB more in scratch runs but
broke the buffer's layout, whose wiring fixes those devices' extents.

3.10 No working buffer cell at low supply and cold
--------------------------------------------------

Walked from 0 to 8 uA in 0.5 uA steps, the psrr bench gave 27.2 dB at
ss_cold, 6 uA, 1 MHz (extracted core), and every point from 3 to 7.5 uA was
under 34 dB. The same dip showed with typical and fast devices at 1.62 V,
-20 C (27.8 dB and 29.5 dB). The bench had read 0 and 8 uA only, which lie
on either side of it. At 1.62 V and -20 C the two cells of the buffer need
more than the supply between them. In a scratch deck with z held by a clean
source (ss_cold, schematic), the NMOS cell's tail MN3 had 0.1 V of drain only
from z = 0.72 V, and the PMOS cell's shunt MP3 kept 79 mV of drain only up
to z = 0.50 V. In between the steering pair still handed the PMOS cell its
bias, MP3 was driven fully on and sp sat within 16 mV of vdd, so the ripple
on sp reached vout through MP1B, MP2 and the mirror MND/MNO. With the PMOS
cell held off in a scratch edit, the NMOS cell alone gave 38.0 dB or more
over the whole walk at ss_cold (schematic), starved as it is below
z = 0.72 V. The buffer therefore needs a PMOS cell that works up
to the z at which it hands over, and a hand-over below the z at which it
stops working.

The attempts, each run with the psrr walk on the whole circuit at ss_cold:

1. A tail for the PMOS cell from a replica of MP1A and MP3, which chokes
   where the cell would lose its headroom: 35.1 dB (7.5 uA, schematic). The
   replica's tail follows the supply inside the hand-over, and its gate on z
   coupled the replica's source into z, which cost 1.7 dB at 0 uA.
2. The hand-over moved 55-60 mV lower alone (MVR four times wider): 36.5 dB
   (5 uA, schematic), but 31.6 dB at 8 uA on the extracted netlist with the
   sizes edited, because the lower vr starves the PMOS cell's tail at
   z = 0.46 V.
3. The PMOS cell's follower and pair at L = 0.5 um, whose 60 mV lower VSG
   keeps MP3 out of triode up to the hand-over: 36.7 dB (4 uA, schematic),
   but the pair's drains sit 0.3 V apart and its DIBL gave 1.7 % of gain
   error at ss_cold (core with z held) and 1.05 % of dc_error at ss_hot_low.

Kept: the PMOS cell at L = 0.5 um with cascodes MCP1 and MCP2 (L = 0.15 um)
on vout, which hold the pair's drains one VSG above vout so that its DIBL
cancels, the hand-over of attempt 2, and the steering pair MSA/MSB at
W/L = 8/1 so that the tail keeps its drain at the lower vr. The routing
channel also gained a vss shield between vout and the vdd group, whose 15 fF
along the channel cost 1.5 dB (scratch edit of the extracted netlist). The
buffer gain error fell from 0.82 % to 0.66 % and dc_error from 0.79 % to
0.78 %. Not kept, each within 0.5 dB or worse in scratch runs: the steering
pair at L = 0.5 um, MVR at L = 0.5 um (36.1 dB at 5 uA), MND and MNO at
L = 1 um, CCP or CSP doubled, MP3 at L = 2 um, and 40 um cascodes.

On the extracted core the walk now gives 35.4 dB at ss_cold, 8 uA and
36.7 dB at ss_hot_low, 8 uA, worst at 1 MHz at every corner and current
(run A of the datasheet), and 37.1 dB and 40.2 dB at the crossings tt and
ff at 1.62 V, -20 C (section 6). Row psrr is met at every corner. Row
psrr_margin (37 dB) stays missed from 7 to 8 uA at ss_cold and at 8 uA at
ss_hot_low, where the PMOS cell alone drives vout at z = 0.46 V. The
schematic gives 39.0 dB at ss_cold, 8 uA, and the 3.6 dB that the extraction
costs there is spread over many couplings: removing those of any one net in
a scratch edit of the extracted netlist gained 0.7 dB at most.

4. Passive network and trim drivers
===================================

4.1 Switch on-resistance
------------------------

With the switch source at 0.7 V the body effect lifts V_T to 0.88 V at ss,
-20 C, so a 4 um switch had 2.6 kOhm and collapsed the trim range. The
switches were then made 80 um wide. A lone device with its source at 0.7 V
gave 110 Ohm, but p and n of the first core sat at 0.71 V at ss_cold in the
whole circuit, where the switch had 20 mV of overdrive and 128 Ohm (168 Ohm
at 1.60 V, 21 Ohm at tt). Note 4.3 replaces this switch.

4.2 Gate-line coupling
----------------------

Without filter or dummies the switch gates coupled -14.7 dB of supply ripple
into z (tt, code 0); dummies alone reached -29.8 dB, because part of the
n-side injection returns to p through m, C2 and C1. The trim drivers now run
from a 2 MOhm, 10 pF filter (8 kHz) as well, which gave -48.6 dB worst in a
block bench of the first circuit that is no longer kept. With the switches of note 4.3 the psrr bench reads
35.7 dB, 38.0 dB and 39.3 dB at ss_cold, tt and ff_hot, within 0.1 dB of the
80 um switches.

4.3 Unequal trim steps at ss, -20 C
-----------------------------------

With every switch 80 um wide, R_on was a fixed resistance rather than a share
of its segment, so a carry that swaps one long segment for several short ones
changed R1 by more than one step, worst at the 15 to 16 carry. Bench
``trim_step`` read 0.32 LSB of step error at ss_cold, against 0.02 LSB at tt.
The cause was the 20 mV of overdrive of note 4.1.

Each switch is now built from unit NMOS of 12 um in parallel, one unit across
the 16 kOhm segment and 16 across the 1 kOhm one. Each group sits in an
isolated p-well tied to the segment's end toward x (or m), with its deep
n-well on the same net, so the well adds no supply path into the string. With
the body on the source, V_T at ss, -20 C is 0.78 V instead of 0.89 V, which
leaves 0.11 V of overdrive with p and n at 0.74 V, where the core with replica
bias lines holds them at ss_cold. The table gives the results (schematic,
``signoff sim`` of benches ``notch_block`` and ``trim_step``).

.. list-table::
   :header-rows: 1

   * - Corner
     - R_on share of each R1 segment
     - Spread of the share over the bits
     - Step error, network alone
     - Step error, whole circuit
   * - tt
     - 0.98 %
     - 0.002 %
     - 0.058 LSB
     - 0.066 LSB
   * - ss_cold
     - 2.28 %
     - 0.039 %
     - 0.042 LSB
     - 0.065 LSB
   * - ff_hot
     - 0.88 %
     - 0.002 %
     - 0.063 LSB
     - 0.067 LSB

The share is the worst over p and n at 0.61 V and 0.75 V. At ss_cold with the
supply at 1.60 V the whole circuit gives 0.082 LSB, and the network a share of
2.7 % and 0.072 LSB.

4.4 Switch capacitance in the step
----------------------------------

Once the shares were equal, a step error of a few hundredths of an LSB was
left at carries, and it grew with the unit width: 0.04, 0.06 and 0.15 LSB for
units of 3, 12 and 48 um (network alone, ss_cold, p and n at 0.71 V). The
capacitance of a switch group and its deep n-well sits at a node whose place
along the string moves as bits switch. Narrower units reduce that term but
raise the share and its dependence on the drop that the photocurrent puts
along R1 (6 um units gave 0.13 LSB at 8 uA in the whole circuit with the
first core). The 12 um unit balances the two.

4.5 Trim range nearly used up
-----------------------------

With the first core, the 27 C search at 4 uA picked code 1 at ss_cold, code 0
in one mismatch sample, and 26-28 at ff_hot. The slow corner needed k of
about 0.79 and the fast one about 1.31, so k = 0.76 + 0.02 code sat about one
code low. A law of k = 0.74 + 0.02 code would have centred that core at 2.1
and 28.7.

The core with replica bias lines moves the centre up by 0.6 code at ss_cold,
1.0 at tt and 1.5 at ff_hot, which centres the original law. With it the
search centres at code 1.68 at ss_cold, 12.85 at tt and 29.19 at ff_hot,
which leaves 1.68 codes at the low end and 1.81 at the high end, so the law
and the nominal code 12 are kept. Over 30 mismatch samples the centre moves
by about 0.1 code and the search picks code 2 at ss_cold and 29 at ff_hot in
every sample (row ``trim_code_margin``). Moving p and n from 0.58 V to 0.74 V
shifts the centre by 0.2 code, while each degree of added p-path lag moves it
up by about 0.9 code at every corner, which the high end must absorb.

4.6 Network bench at one input level
------------------------------------

Bench ``notch_block`` held p and n at 0.65 V, where the 80 um switch gave
60 Ohm, while the inputs of the first core sat at 0.61 V at ff_hot and 0.71 V
at ss_cold, and those of the core with replica bias lines sit at 0.64 V and
0.74 V. The bench now holds p and n at 0.61 V and 0.75 V, equal and 0.14 V
apart, and prints the worst step error and the switch share of each R1
segment.

4.7 C_z across R_z
------------------

z is where the core's supply paths add up (note 2.16), and R_z alone left
them unfiltered up to the buffer. Eight unit MIMs of the network (10 pF)
now sit across R_z, top plates on z and bottom plates on vref, which the
reference drives, so the bottom plates' 95 fF of parasitic load no node of
the signal path. The pole at z is near 300 kHz at tt (tau_z 0.53 us, model
core bench of run A) and at 230-384 kHz over the five corners (tau_z
0.42-0.69 us). It costs under 0.1 % of the pass band at 10 kHz, adds
0.45-1.2 dB of roll-off at 127.3 kHz to the attenuation figures (0.7 dB at
tt), and the model carries it (note 8.7).

4.8 Trim law half a code lower
------------------------------

With ss devices and low passives the 27 C search picked code 30 of 31 on
the extracted core, and one degree more of p lag moves the centre about 0.9
code up. R1's fixed part is now 38.5 kOhm (a quarter unit added in R1 and
in both R2 strings), so R1 = 38.5 kOhm + code x 1 kOhm. The search now
picks code 1 at ss_cold and ss_hot_low, 12 at tt and 29 at ff_hot and
ff_hot_low (code margin 1 and 2, row ``trim_code_margin``).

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
- Magic's device generator names each generated cell by a short hash of its
  parameters, and two different devices can get the same name (a pfet of
  W = 4 um, nf = 1 and one of W = 8 um, nf = 2); the second then draws over
  the first. layout/bias.tcl writes a colliding device's length with one more
  digit to get a new name. Running Magic's full DRC before ``gds write`` in
  one session drops the rpm layer from res_high_po cells, which then extract
  as generic poly, so the layout scripts write the GDS first.
- ``make crossings`` runs the shortest bench of each block (bufgain, core,
  sat, trim, stab) and psrr at the crossings of crossings/crossings.toml,
  and the psrr walk alone at tt and ff at 1.62 V, -20 C, outside CI. Its
  results are in section 6.
- At the searched code and 8 uA, tt, the operating point gave vout
  0.5006 V and 81.9 uA of supply current, in balance with vref - R_z I_pd
  to 0.23 % of full scale, but a transient started from it with 2 ns steps
  moved to 0.5092 V and 110.9 uA within 10 us and stayed there (bench
  op_hold, extracted core). Writing the switch wells' ps2dn diodes as their
  capacitance at 0.7 V (76.5 fF for the largest well) left this unchanged.
  The followers' pw2dn junctions were the cause: with their deep n-wells
  tied to the p-wells (note 2.15) the transient holds the point to
  1e-6 mV and 1e-6 % at tt and ss_hot_low.

6. Corner crossings
===================

``make crossings`` ran the shortest bench of each block and the psrr bench at
the crossings that the specification's ranges allow and the five corners do
not hold, and the psrr bench alone at typical and fast devices at 1.62 V and
-20 C, where the output buffer hands over between its cells. Every run was
on the extracted core with the passive network, R_z and the trim drivers
from their schematics (sources of this commit, outside CI). The hot,
low-supply crossings are now corners of the sign-off. The 27 C rows move the
temperature inside each crossing. The trim column gives the code that the
27 C search picked and the worst attenuation at 27 C and with the code held
at -20 C and 85 C. The supply rejection column is the worst of the walk from
0 to 8 uA. Rows missed are in bold and stand in signoff/pending, and a dash
marks a bench that was not run there.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Buffer gain error
     - Z_in p at 10 kHz
     - Z_in p - n at 127.3 kHz
     - Phase margin p, n, buffer
     - Saturation margin
     - Trim code, attenuation
     - Supply rejection
   * - ff, -20 C, 1.98 V
     - 0.72 %
     - 16 Ohm
     - 47 Ohm
     - 58, 75, 78 deg
     - 58 mV
     - 29; 40.2 dB, 36.0 dB
     - 41.1 dB
   * - ss, passives low, 27 C
     - 0.65 %
     - 21 Ohm
     - 57 Ohm
     - 56, 74, 78 deg
     - **39 mV** (p copy M3, 0 uA)
     - 29; 37.3 dB, 34.7 dB
     - 39.3 dB
   * - ff, passives high, 27 C
     - 0.62 %
     - 22 Ohm
     - 81 Ohm
     - 59, 77, 76 deg
     - 57 mV
     - 1; 37.5 dB, 34.3 dB
     - 38.3 dB
   * - tt, -20 C, 1.62 V
     - -
     - -
     - -
     - -
     - -
     - 12 (psrr bench)
     - 37.1 dB (8 uA)
   * - ff, -20 C, 1.62 V
     - -
     - -
     - -
     - -
     - -
     - 29 (psrr bench)
     - 40.2 dB (8 uA)

With ss devices and low passives the search picks code 29, two codes from
the end, where it picked 30 before the trim law moved (note 4.8). The p
copy's M3 under MCP, on vcz, has the least margin there at 0 uA (note 2.17).
Before the buffer's rework (note 3.10) the two low-supply cold crossings
gave 27.8 dB and 29.5 dB of supply rejection, at 6 uA and 6.5 uA.

6.1 Input impedance of the extracted core below 30 kHz
-------------------------------------------------------

On the extracted core the p input reads 30-39 Ohm at 10 kHz and the n input
4-7 Ohm (core bench), where the schematic gives 13 Ohm for both; at 127.3 kHz
the two agree with the schematic within 15 Ohm. The cause is the routing
channel of core.tcl, where the z track runs beside the vb track: 8.6 fF
between them. Below the 30 kHz corner of vb's filter, vb is a 500 kOhm node,
so z's swing moves both followers' gates, with one sign when the p copy moves
z and the other when the n copy does. Holding z with 1 uF in a scratch copy of
the core bench gives 14 Ohm at both inputs. Reordering the channel so that z
runs beside quiet low-impedance tracks gave 13-16 Ohm at both inputs and
35.8 dB (tt) and 35.9 dB (ff_hot) of supply rejection, but 33.9 dB at ss_cold
and 0 uA, under the row's 34 dB; a second order gave the same, and 15 mV less
on vcn did not help. The committed order is kept, with every row met, and the
coupling stands in signoff/pending.

The regrouped channel of note 7.3 removed this coupling: 0.1 fF from z to
vb, and 14-21 Ohm (p) and 14 Ohm (n) at 10 kHz at tt, 19-33 Ohm and 19 Ohm
at ss_hot_low (core bench, extracted core).

7. Layout
=========

7.1 Flip buses off the cascode fingers
--------------------------------------

In zout the wiring buses of the flip were placed for MF1 and MF2, whose
fingers are 20 um, and missed the 10 um fingers of the cascodes under them;
LVS found MFC2 unconnected. The buses now stay within the cascodes' fingers.

7.2 Latch-up taps
-----------------

Magic's rules asked for taps closer to the large mirror rows: fvf_in gained
substrate tap strips under the M2 and M3 row and under MC2 and MS, and zout an
n-well tap strip between its flip rows.

7.3 Bias lines coupled in the routing channel
---------------------------------------------

The first channel of core.tcl ordered its tracks by the row that they serve,
which put z beside vb and pa between vb and ns. On the extracted core vb had
8.65 fF to z, and pa had 13.2 fF to ns and 10.9 fF to vb. Both lines sit
behind 500 kOhm, so below their filters' corners they follow a neighbour's
swing (note 6.1). The tracks are now grouped by reference. vb, ns, vcn, vcz,
nbb and iref run above the vss track, with vb between two vss shields, and
pa, vcp and pbb run below the vdd track, with pa between two vdd shields.
z runs beside vout and a vss shield. Each shield is a 0.3 um metal4 track the
length of the channel, tied to its supply at both ends by a metal3 line that
core.tcl moves in from the end until it clears every pin line. The east
ties stand up to 2.75 um in from the end, west of the buffer's side lanes.
vb now has 0.1 fF to z and 3.1 fF to pa, and pa has 3.8 fF to ns and 85 fF
to vdd, the supply that it must follow. At 10 kHz the p input reads
14-21 Ohm and the n input 14 Ohm (core bench, tt, extracted core), where they
read 30-37 Ohm and 4 Ohm before. The eight added tracks make the core
196.0 um by 202.1 um.


8. Model and trim logic
=======================

8.1 Copy lag moves the centre with photocurrent
-----------------------------------------------

At tt the extracted circuit centres code 12 at 128.7 kHz at 0 uA and at
134.0 kHz at 8 uA (bench model, whole circuit). The p copy lags the n copy by
0.9 deg at 0 uA and 3.0 deg at 8 uA (core bench), and a lag moves the null up
by about its size in radians. The model with the lag set to zero centres
code 12 at 126.8 kHz and 127.0 kHz, so a model that took the path gains as
real numbers would miss by up to 5.2 %, against the specification's 3 %. The model
takes the ratio and the lag at each operating point from the core bench and
lands within 0.26 % at tt over every code at 0, 4 and 8 uA.

8.2 Network bench driven from the code
--------------------------------------

The notch_block bench drives the switch gates through trim_drv. A model bench
built the same way would move the model's centres and the transistors'
together under a slip in the drivers, and could not see it. The model's
network bench drives the gates from the code bits directly, so the model
holds the design's intent and a driver slip shows as a centre error (fault
trim_drv_bits_swapped: 18.0-19.1 % in the sign-off run).

8.3 Model filter order and speed
--------------------------------

The network and the copy lag first ran as two filters, at 34 us of CPU a
model step in Icarus. They now run as one fourth-order transfer of the same
equations, at 7.5 us a step. Padding a lower-order transfer to fourth order
left a cancelled pole at z = -1 whose state never decayed, so vanishing top
terms are dropped instead. A 2 s record at the 50 ns step still takes about
eight minutes, which is why it is a make target.

8.4 Icarus Verilog traps
------------------------

Icarus 13 can't set a real module parameter at run time, so the model's step
is fixed when a testbench is compiled (``-Ptb_centre.STEP=...``) and a
``+step`` that differs stops the run. A task output written to an array
element with an automatic index is dropped or crashes the simulator, a
``case`` on strings misbehaves, ``.len()`` on a string array element is
wrong, and ``design`` is a reserved word. The model's file reader avoids all
of them. The Icarus 12 in /usr/bin does not compile the model, and the tests
check for version 13.

8.5 Supply path of the model
----------------------------

The supply reaches vout at 1 MHz with 13 mV/V at 0 uA, 1.8 mV/V at 4 uA and
20 mV/V at 8 uA (core bench, tt). At 4 uA two paths of opposite phase
cancel. The model takes the complex transfer at DC and 1 MHz at each
operating point and interpolates it linearly in photocurrent. Between DC and
1 MHz it follows a fitted second-order section, not the circuit, so the
model's supply rejection is quoted at 1 MHz only.

8.6 Carrier residue from the operating-point update
---------------------------------------------------

The first 2 s record gave 314 uV of carrier at vout, where the model's own
linear response at that code gives 9.2 uV. With TAU_OP at 100 us the 2 uA
carrier rippled the operating-point current by 25 nA, past the 20 nA step at
which the model recomputes its coefficients, so they switched twice in every
carrier period and mixed the carrier into vout. TAU_OP is now 5 ms by
default, which leaves 0.5 nA of ripple, and the operating point starts at the
first photocurrent so that the long TAU_OP needs no settling. The benches
that drive no carrier (the centre search and the logic bench) keep 100 us to
settle faster. A test now holds the record's carrier reading to the linear
response within 3 %.

8.7 Pole at z missing from the model
------------------------------------

With C_z across R_z, a model that took R_z alone overstated vout by
0.4-1.0 dB at 127.3 kHz and by 8-12 dB at 1 MHz. The model core bench now
injects a test current into z and reads its time constant from the
impedance at 320 kHz (tau_z 0.526 us at 0 uA and 0.543 us at 8 uA, tt),
which is about 5 % above R_z C_z because the core loads z too. The model
applies one first-order pole with the mean of the three operating points
after the z current. Its supply term stays at vout, because the bench
measures it there with C_z in place. The model still leads the circuit by
about 12 deg at 300 kHz and 45 deg at 1 MHz, where the buffer and the n copy
add phase that the model holds as real gains.
