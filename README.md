# ammnotch

ammnotch is a current-input notch filter for the optical heart-rate front end of
a wearable SoC on SKY130. It takes the photodiode current, removes the
127.3 kHz carrier that a wireless charger couples into it, and hands the ADC a
buffered voltage that falls by 50 kOhm times the photocurrent below a 0.9 V
reference. It runs from a 1.8 V supply shared with digital logic.

The core is a current differencing buffered amplifier whose p and n inputs
are folded flipped voltage followers. A second-order RC network splits the
photocurrent between the two inputs so that the difference of the two copied
currents has a null at 127.3 kHz; a 5-bit trim on pins sets the null.

```
          R_s 5k      R1 (trimmed, switches at p)
 iin ──/\/\/──┬── x ──/\/\/\──┬── p ─[fvf_in p]─ copy ─[zout flip]─┐ +(I_B - I_p)
  │           │   ── C1 ──────┘                                   ├─ z ─[buffer]─ vout
  │           └─ C2 ── m ── R2 = two R1 strings ── n ─[fvf_in n]──┘ -(I_B - I_n)
 photodiode (0-8 uA, 20 pF)                                R_z 50k, vref ─┘
 iref 5 uA ─[bias]─ lines for every block;  trim[4:0] ─[trim_drv]─ switch gates
```

## Results

The table gives every row of the specification's locked limits and the
project's own rows, from `signoff run signoff/ammnotch.toml` (signoff 1.6c)
on the sources of this commit, run on 2026-12-25. Every figure comes from
schematic transistors with estimated wire loads; nothing is extracted yet and
no model exists yet. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-20 C, resistors and MIM high) and ff_hot (ff, 1.98 V, 85 C, resistors and
MIM low). The verdict of that run is SIGNOFF OPEN: every failure is on
`signoff/pending`.

| row | value (worst) | limit | where | status | netlist |
|---|---|---|---|---|---|
| atten_trimmed | 35.7 dB | >= 30 dB | ss_cold, 27 C | met | schematic |
| atten_code_held | 31.8 dB | >= 20 dB | ss_cold, -20 C | met | schematic |
| depth_untrimmed_mismatch (30 samples) | 42.0 dB | >= 22 dB | tt, sample 10 | met | schematic |
| psrr | 24.4 dB | >= 34 dB | ss_cold | pending | schematic |
| buffer_gain_error (1.62 V) | 0.66 % | <= 2 % | ss_cold | met | schematic |
| noise (0.5 Hz-10 kHz) | 0.92 nA | <= 1 nA | ff_hot | met | schematic |
| supply_current | 88.4 uA | <= 120 uA | tt | met | schematic |
| psrr_1meg (stretch) | 24.4 dB | >= 40 dB | ss_cold | missed, gates nothing | schematic |
| depth_untrimmed_mismatch_30 (stretch) | 42.0 dB | >= 30 dB | tt | met | schematic |
| main_typical | 62.2 dB | >= 30 dB | tt | met | schematic |
| main_every_corner | 33.6 dB | >= 20 dB | ff_hot | met | schematic |
| transres_typical | 49.8 kOhm | 47.5-52.5 kOhm | tt | met | schematic |
| transres_every_corner | 44.1 kOhm | 40-60 kOhm | ff_hot | met | schematic |
| stability_fvf_p | 55.9 deg | >= 45 deg | tt | met | schematic |
| stability_fvf_n | 67.5 deg | >= 45 deg | ff_hot | met | schematic |
| stability_buffer | 75.5 deg | >= 45 deg | tt | met | schematic |
| model_centre | not built | <= 3 % | | pending | model |
| logic_reset, logic_bench | not built | 0 | | pending | logic |
| flow_violations, flow_setup_slack, flow_hold_slack | not built | 0, >= 0 ns | | pending | flow |
| iin_floor (project) | 0.109 V | >= 0.1 V | ff_hot | met | schematic |
| zin_p_10k, zin_n_10k (project) | 42.3 Ohm | <= 50 Ohm | ff_hot | met | schematic |
| zin_127k, zin_n_127k (project) | 484 Ohm | <= 1 kOhm | ff_hot | met | schematic |
| zin_dz_127k (project) | 141 Ohm | <= 200 Ohm | ff_hot | met | schematic |
| flip_headroom (project) | 0.384 V | >= 0.35 V | ss_cold | met | schematic |

The specification asks for rows 1, 2, 4 and 5 on extracted transistors; the
core is not drawn yet, so these are schematic figures and stay listed in
`signoff/pending`. The datasheet is `doc/datasheet.rst`.

## Sign-off

The project needs the `signoff` command (signoff 1.6c) on the PATH. It is the
project's sign-off: it runs the benches at every corner, the mismatch run and
the planted faults, and holds each figure to the specification. Only a last
line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`.

## Commands

Two commands do all on a fresh machine, from the checkout:

```
make typical      # main job: the whole circuit in the time domain at typical
make check        # tests: netlists, generated files, unit tests and the whole sign-off
```

`.ci/run` installs what the tests import and calls `make check`. Other targets:
`make netlist`, `make sim BENCH=noise CORNER=ss_cold`, `make passives` (types
out the passive cells again), `make plots` (datasheet curves from the last
whole run; needs matplotlib) and `make buffer-bench` (the buffer's own block
bench at tt, outside the sign-off).

## Tools

ngspice 45, xschem 3.4, the sky130A kit under `$PDK_ROOT`, signoff, GNU make
and Python 3 with numpy and pytest.

## Layout of the sources

| path | what |
|---|---|
| `xschem/` | leaf cells (bias, fvf_in, zout, buffer, trim_drv) and core, hand-drawn schematics |
| `scripts/passives.py` | types out `spice/notch_rc.spice` and `spice/rz.spice` |
| `spice/ammnotch.spice` | hand-written top level |
| `benches/` | ngspice decks, one for each bench of the sign-off configuration |
| `tools/` | measurement code of the post scripts, with tests in `tests/` |
| `signoff/` | configuration, the locked limits and corners, the pending list |
| `doc/` | datasheet, design review result, design notes |
