=============================
ammnotch design review result
=============================

1. Scope
========

The plan was reviewed before any circuit existed, by reading, against the
ammnotch specification. Each fault was worked through a concrete failing case.
A second reading of the corrected plan added four cases (R2-1 to R2-4), and a
review of the first circuit, as netlists and operating points at every corner
with a mismatch run and a supply path split, added eight (R3-1 to R3-8). A
review of the drawn core, on its extraction at the corners and crossings,
added five (R4-1 to R4-5), and the supply rejection bench walked over the
photocurrent added one more to that table (R4-6). A reader who had only the
specification and the plan reviewed the one change that they brought to the
plan, the capacitor C_z across R_z (R5-1 to R5-3). The tables below give
each case, its severity, what was done, and the test or run that covers it.
Figures quoted elsewhere name their run.

2. Results
==========

The first table lists the faults of the first review.

.. list-table::
   :header-rows: 1
   :widths: 7 28 8 32 25

   * - Item
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - DR-1
     - At 8 uA and a high trim code the photodiode node fell below vss and
       its junction conducted.
     - high
     - Inputs held near 0.65 V by the follower line; the fixture carries a
       kit junction diode at iin.
     - Row ``iin_floor`` (tran.iin_min_v at least 0.1 V, every corner);
       idd and core benches print iin.
   * - DR-2
     - PMOS gate lines referenced to vss moved the current sources with the
       supply, and the photodiode capacitance fed that into z.
     - high
     - PMOS lines come from PMOS diodes at vdd, decoupled to vdd. The
       follower gate line vb has its source cascoded on the flip's line and
       3 pF to vss, since its ripple reaches the inputs.
     - Row ``psrr`` (bench psrr, 0 and 8 uA, searched code). The row is
       still missed (24.4 dB at ss_cold) through another path, the follower
       current sources; it is pending (design notes, note 2.8).
   * - DR-3
     - 50 Ohm at 127.3 kHz and a stable p loop could not both hold.
     - high
     - Budget of 50 Ohm up to 10 kHz, 1 kOhm and a p/n difference of
       200 Ohm at 127.3 kHz; R_s of 5 kOhm between iin and the network.
     - Rows ``zin_p_10k``, ``zin_n_10k``, ``zin_127k``, ``zin_n_127k``,
       ``zin_dz_127k`` (bench core); ``stability_fvf_p`` and
       ``stability_fvf_n`` (bench stab).
   * - DR-4
     - The p path lagged the n path more as photocurrent rose and moved the
       null.
     - high
     - Degenerated shunt and copy, p minus n lag budget of 0.6 deg, code
       searched at 4 uA, attenuation taken as the worst of 0, 4 and 8 uA.
       The first cut still varies by more than the budget (design notes).
     - Bench core prints pn_lag_deg at 0, 4 and 8 uA; row
       ``atten_trimmed`` takes the worst current.
   * - DR-5
     - The trim range of the first law stopped short of the fast passive
       corner.
     - high
     - k(code) = 0.76 + 0.02 code, nominal code 12.
     - Bench trim prints the code chosen; tests/test_passives.py checks the
       law at every code.
   * - DR-6
     - The buffer had a dead band between its two cells at ss, 1.62 V,
       -20 C.
     - high
     - Buffer range 0.45-1.1 V at that corner (section 3 of the datasheet).
     - Row ``buffer_gain_error``; bench bufgain prints err_full_pct over
       0.45-1.1 V and each cell's window (0.50-1.10 V and 0.45-0.66 V at
       ss_cold).
   * - DR-7
     - Switch gates coupled supply ripple into R2 twice as strongly as
       into R1.
     - medium
     - Balancing dummy gates on the p side and an RC-filtered supply for
       the trim drivers.
     - Row ``psrr`` at the searched code.
   * - DR-8
     - The flip's input node was too low for the p copy's cascode at ss,
       -20 C, 1.62 V.
     - medium
     - One cascode line for both copies and for the shunt; a wide flip.
     - Row ``flip_headroom`` (core.flip_node_v at least 0.35 V).
   * - DR-9
     - A model with real path gains misses the 3 % centre.
     - medium
     - The model takes the complex p/n ratio (ratio and lag at 127.3 kHz,
       at 0, 4 and 8 uA) from the core bench, as a first-order lag on the p
       copy. With the lag set to zero it would miss code 12 by 5.2 % at tt,
       8 uA (design notes, note 8.1).
     - Row ``model_centre`` (bench model, every corner, 32 codes at 0, 4 and
       8 uA): 0.37 % worst, at ff_hot. Fault ``trim_drv_bits_swapped``
       moves the transistors' centres away from the model's: 18.0-19.1 %
       over the corners in the sign-off's fault run.
   * - DR-10
     - Separate ngspice sessions per trim code would cost about 26 min.
     - medium
     - Each search runs inside one session (benches/trim_search.inc).
     - .ci/run prints its wall time: 1944 s on 8 cores for the whole of CI,
       at five corners, with the model bench, the logic, the flow, the four
       faults and the schematic rows.

The second table lists the cases of the second reading.

.. list-table::
   :header-rows: 1
   :widths: 7 28 8 32 25

   * - Item
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R2-1
     - 0.3 V of degeneration left the copies and their cascodes no headroom
       at the flip input or at z at ss, 1.62 V, -20 C.
     - high
     - 0.1 V of degeneration; wide shunt and copy for a low saturation
       voltage; the noise is recovered with L = 12 um.
     - Row ``flip_headroom``; bench core at ss_cold.
   * - R2-2
     - The follower had no drain-source voltage at ff, 85 C, 8 uA, because
       its drain was the shunt's gate.
     - high
     - Folded follower: the follower's drain goes through a PMOS common-gate
       device with its gate at vss to a separate shunt gate node with its
       own NMOS sink.
     - Bench core at ff_hot; row ``stability_fvf_p``.
   * - R2-3
     - A degenerated shunt could not give tens of ohms with a plain
       follower.
     - high
     - The folded node is the high-impedance node, so the loop gain no
       longer rests on one device's intrinsic gain.
     - Rows ``zin_p_10k`` and ``zin_n_10k`` at every corner.
   * - R2-4
     - The buffer's margin was measured at two input levels only, not at
       the hand-over between its cells.
     - medium
     - The stab bench sweeps z from 0.45 V to 1.1 V in 25 mV steps and
       takes the worst margin.
     - Row ``stability_buffer``.

The third table lists the cases of the review of the first circuit.

.. list-table::
   :header-rows: 1
   :widths: 7 28 8 32 25

   * - Item
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R3-1
     - vcn did not track V_DSAT of the shunt and copy: M2 and M3 at -40 mV
       of margin at ff_hot, 0 uA.
     - high
     - M2 and M3 at W/L 16; vcn from a replica of M2 and R2 plus 0.25 V
       (design notes, note 2.9).
     - Row ``sat_margin`` (bench sat, every corner, 0 and 8 uA); ``make
       crossings``.
   * - R3-2
     - vcp left the vb source, its cascode and the flip without margin; vb
       carried 3.3 % of the supply ripple at ss_cold.
     - high
     - vcp from a replica of the flip less 0.17 V; MP4 one long device
       without the cascode; vb filtered at 30 kHz (notes 2.10, 2.11).
     - Rows ``sat_margin`` and ``psrr``.
   * - R3-3
     - Trim switches near cut-off at ss, -20 C: the 15 to 16 step was about
       1.38 steps.
     - medium
     - Switches built from units in proportion to their segments, each group
       in an isolated p-well on its segment's end (notes 4.3, 4.4).
     - Rows ``trim_step_error`` (bench trim_step, whole circuit, every
       corner) and ``trim_step_error_levels`` (bench notch_block).
   * - R3-4
     - iin fell to 0.0976 V in one of 16 mismatch samples at ff_hot.
     - medium
     - Input level raised by 40 mV (RX, note 2.13).
     - Row ``iin_floor_mismatch`` (mean less three sigma, 30 samples,
       ff_hot); row ``iin_floor``.
   * - R3-5
     - The 27 C search picked code 1 at ss_cold and code 0 in one mismatch
       sample.
     - medium
     - Trim law centred between the extreme corners (section 4 of the design
       notes).
     - Row ``trim_code_margin`` (30 samples at ss_cold and ff_hot); bench trim
       prints the code.
   * - R3-6
     - flip_headroom passed while the devices under the flip's input kept
       40-47 mV.
     - medium
     - flip_headroom replaced by a row on every device of bias, fvf_in and
       zout that must be saturated, on the netlist that is simulated.
     - Row ``sat_margin`` (tools/sat_margin.py, tests/test_sat_margin.py).
   * - R3-7
     - Supply ripple reached vout through four paths of similar size:
       24.4 dB at ss_cold, 8 uA.
     - high
     - Attempt 4 of note 2.8: replica lines, the pa replica loop closed
       through a follower, pa and vb filtered, lighter flip degeneration.
       No block added.
     - Row ``psrr`` (every corner, 0 and 8 uA); the path split of note 2.8.
   * - R3-8
     - The followers' p-well to deep n-well junction was in no netlist.
     - high
     - pw2dn diodes sized from the drawn wells in spice/ammnotch.spice, deep
       n-well on vdd (note 2.14); the replica's well junction is left out
       with its reason.
     - Row ``psrr`` and every whole-circuit bench, which include the diodes.

The fourth table lists the cases of the review of the drawn core. Figures
after the fix are from run A of the datasheet (extracted core, five corners)
unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 7 28 8 32 25

   * - Item
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R4-1
     - Supply rejection 31.4 dB at ss, 85 C, 1.62 V and 32.9 dB at ff, 85 C,
       1.62 V (extracted core, 8 uA, 1 MHz), inside the specified range.
     - high
     - Corners ss_hot_low and ff_hot_low added. C_z across R_z filters the
       core's paths into z, and the buffer's PMOS-cell mirror is faster
       (notes 2.16, 3.9). The row is met at every corner, the 37 dB design
       margin is not met at ss_cold and ss_hot_low (8 uA).
     - Rows ``psrr`` (every corner) and ``psrr_margin`` (pending, with its
       three attempts in note 2.16); ``make crossings`` runs psrr.
   * - R4-2
     - psrr at tt met only because the extraction's couplings cancelled
       part of the flip path: 42.6 dB without them, 32.7 dB at ss_cold with
       pa and vb ideally shielded.
     - high
     - Channel grouped by reference with vdd shields around pa and vss
       shields around vb, a second capacitor on pa (note 7.3); the 0 uA
       flip path removed at z by C_z, and both copy cascodes moved down to
       vcz, which gives MCP more V_DS under fi. Every 0 uA figure is now
       39.9 dB or more.
     - Row ``psrr``; the supply path split of note 2.16, before and after.
   * - R4-3
     - The 500 kOhm vb track beside z set the p/n input impedance
       difference: p 30 Ohm, n 3.8 Ohm at 10 kHz, tt.
     - medium
     - vb between vss shields, z between vout and a vss shield: 0.10 fF from
       z to vb instead of 8.65 fF (note 7.3).
     - Rows ``zin_p_10k``, ``zin_n_10k`` and ``zin_dz_127k`` (held to
       100 Ohm, pending at ss_hot_low, 8 uA).
   * - R4-4
     - The follower well diodes gave a false DC state in transient at tt:
       vout 8.6 mV off, supply current up by 38 %, 1 MHz ripple at
       0.38 V/V.
     - medium
     - Each follower's deep n-well tied to its own p-well in the layout, so
       no junction element is needed; notch_rc's switch wells written as
       their capacitance (note 2.15).
     - Rows ``dc_error``, ``op_hold_vout`` and ``op_hold_supply`` (bench
       op_hold, every corner); every whole-circuit bench prints
       ``vout_dc_error_pct``.
   * - R4-5
     - MCN under z kept 8 mV over V_DSAT at ss, 85 C, 1.62 V; the trim
       search sat at code 30 of 31 with ss devices and low passives.
     - medium
     - Both copy cascodes on their own line vcz, one RDN unit below vcn;
       trim law centred half a code lower. The saturation margin is
       balanced between MCN at ss_hot_low and the n copy at ff_hot_low but
       stays under 50 mV (note 2.17).
     - Row ``sat_margin`` (pending, three attempts in note 2.17); row
       ``trim_code_margin``; ``make crossings``.
   * - R4-6
     - Supply rejection 27.2 dB at ss_cold, 6 uA: no buffer cell works
       between z = 0.50 V and 0.72 V.
     - high
     - PMOS cell at L = 0.5 um with cascodes on vout, hand-over lowered
       (note 3.10).
     - Row ``psrr`` over 0-8 uA, ``make crossings``.

The fifth table lists the review of the capacitor C_z across R_z, made from
the specification and the changed plan only, by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 7 28 8 32 25

   * - Item
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R5-1
     - A model without the pole at z overstates vout by 0.4-1.0 dB at
       127.3 kHz and by 8-12 dB at 1 MHz.
     - medium
     - The model applies a first-order pole with tau_z, which the model's
       core bench measures at each corner.
     - tests/test_model.py (a known answer at the pole); row
       ``model_centre``.
   * - R5-2
     - The attenuation and depth figures now include 0.4-1.0 dB of the
       pole's roll-off at 127.3 kHz.
     - low
     - The datasheet's depth split names the pole as a term of its own.
     - Datasheet, section 5.
   * - R5-3
     - The pole helps only near 1 MHz, so it moves the psrr row only if the
       worst frequency lies there.
     - low
     - The worst frequency is 1 MHz at every corner and current (psrr and
       psrr_1meg read the same figure).
     - Rows ``psrr`` and ``psrr_1meg``.
