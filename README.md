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
project's own rows, from `signoff run signoff/ammnotch.toml` and `signoff run
signoff/core.toml` (signoff 1.6c) as `.ci/run` ran them on a clean clone of
this commit's sources on 2026-12-26 (run A of the datasheet). The core (bias,
both input followers, zout and buffer) is drawn and every row of
ammnotch.toml runs on its capacitance-only extraction; the passive network,
R_z with C_z and the trim drivers stay schematic with estimated wire loads,
which is why the sign-off's own table says "on the schematic" for every row
that includes them. The specification puts the depth and noise rows on
schematic transistors, so `make check` runs them once more there (`make
schematic-rows`: 40.8 dB and 0.907 nA). The model's row compares the
real-number model, with parameters from the block benches of the extracted
core, with the extracted circuit; the logic rows run the trim register in
Icarus, and the flow rows come from the routed trim register. Corners are tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C), ss_hot_low (ss, 1.62 V, 85 C),
both with resistors and MIM high, and ff_hot (ff, 1.98 V, 85 C) and
ff_hot_low (ff, 1.62 V, 85 C), both with resistors and MIM low. The core's
run ends in SIGNOFF PASS. The whole IP's run ends in SIGNOFF OPEN: every
row of the specification is met, and three of the project's own rows are
missed and stand in `signoff/pending` with their figures and attempts,
which CI prints.

| row | value (worst) | limit | where | status | netlist |
|---|---|---|---|---|---|
| atten_trimmed | 37.1 dB | >= 30 dB | tt, 27 C, 8 uA | met | extracted core |
| atten_code_held | 34.0 dB | >= 20 dB | tt, -20 C | met | extracted core |
| depth_untrimmed_mismatch (30 samples) | 42.0 dB (40.8 dB) | >= 22 dB | tt, sample 23 | met | extracted core (schematic) |
| psrr (0-8 uA in 0.5 uA steps) | 35.4 dB | >= 34 dB | ss_cold, 8 uA, 1 MHz | met | extracted core |
| buffer_gain_error (1.62 V) | 0.66 % | <= 2 % | ss_hot_low | met | extracted core |
| noise (0.5 Hz-10 kHz) | 0.905 nA (0.907 nA) | <= 1 nA | ff_hot | met | extracted core (schematic) |
| supply_current | 99.7 uA | <= 120 uA | tt | met | extracted core |
| psrr_1meg (stretch) | 35.4 dB | >= 40 dB | ss_cold, 8 uA | missed, gates nothing | extracted core |
| depth_untrimmed_mismatch_30 (stretch) | 42.0 dB | >= 30 dB | tt | met | extracted core |
| main_typical | 49.1 dB | >= 30 dB | tt | met | extracted core |
| main_every_corner | 36.0 dB | >= 20 dB | ff_hot | met | extracted core |
| transres_typical | 49.8 kOhm | 47.5-52.5 kOhm | tt | met | extracted core |
| transres_every_corner | 58.1 kOhm | 40-60 kOhm | ss_hot_low | met | extracted core |
| stability_fvf_p | 55.7 deg | >= 45 deg | ff_hot_low | met | extracted core |
| stability_fvf_n | 74.6 deg | >= 45 deg | ff_hot_low | met | extracted core |
| stability_buffer | 76.5 deg | >= 45 deg | ss_cold | met | extracted core |
| model_centre (32 codes, 0, 4 and 8 uA) | 0.23 % | <= 3 % | ff_hot_low | met | model against extracted core |
| logic_reset, logic_bench | 0, 0 failures | 0 | Icarus | met | trim register and model |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, 6.19 ns, 0.196 ns | 0, >= 0 ns | slow and fast Liberty, 5 % derate | met | routed trim register |
| iin_floor (project) | 0.131 V | >= 0.1 V | ff_hot_low | met | extracted core |
| iin_floor_mismatch (project, mean less 3 sigma, 30 samples) | 0.121 V | >= 0.1 V | ff_hot | met | extracted core |
| zin_p_10k, zin_n_10k (project) | 33.0 Ohm | <= 50 Ohm | ss_hot_low (p) | met | extracted core |
| zin_127k, zin_n_127k (project) | 332 Ohm | <= 1 kOhm | ss_hot_low | met | extracted core |
| zin_dz_127k (project) | 110 Ohm | <= 100 Ohm | ss_hot_low, 8 uA | missed, pending | extracted core |
| sat_margin (project) | 38.7 mV | >= 50 mV | ss_hot_low (MCN) | missed, pending | extracted core |
| psrr_margin (project) | 35.4 dB | >= 37 dB | ss_cold, 8 uA | missed, pending | extracted core |
| dc_error (project) | 0.78 % | <= 1 % | ff_hot | met | extracted core |
| op_hold_vout, op_hold_supply (project) | 7.7e-7 mV, 1.1e-7 % | <= 4 mV, <= 1 % | tt | met | extracted core |
| trim_step_error (project) | 0.072 LSB | <= 0.3 LSB | ff_hot_low | met | extracted core |
| trim_step_error_levels (project) | 0.068 LSB | <= 0.3 LSB | ff_hot | met | schematic network |
| trim_code_margin (project, 30 samples) | 1 code | >= 1 | ss_cold | met | extracted core |
| buffer_gain_error_core (core.toml) | 0.66 % | <= 2 % | ss_hot_low | met | extracted core |
| core DRC (KLayout, Magic), LVS | 0 errors, match | 0, match | | met | layout |

The drawn core is 196.28 um by 203.26 um in the GDS that `make layout` writes
(core.area_um2 = 39,894 um2 in the core.toml run); its picture is
`doc/img/core_layout.png`. The area is reported, not bound. The datasheet is
`doc/datasheet.rst`.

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
make check        # tests: netlists, layout, generated files, unit tests and the whole sign-off
```

`.ci/run` installs what the tests import and calls `make check`. Other targets:
`make netlist`, `make layout` (writes build/layout/core.gds with Magic),
`make layout-png`, `make sim BENCH=noise CORNER=ss_cold`, `make passives`
(types out the passive cells again), `make plots` (datasheet curves from the
last whole run; needs matplotlib), `make schematic-rows` (the depth row at
tt and the noise row at every corner, on schematic transistors), `make
crossings` (the shortest bench of each block and psrr at the corner
crossings, and the psrr walk at tt and ff at 1.62 V and -20 C, outside CI;
results in doc/design_notes.rst, section 6), `make buffer-bench` (the
buffer's own block bench at tt, outside the sign-off), `make logic` and
`make flow` (the trim register's
testbenches, and the stock flow with its figures), `make model-params` (the
model's parameter files from the block benches at each corner), `make
long-record` (a 2 s record on the model, about 8 minutes; needs matplotlib)
and `make depth-split` (the datasheet's split of depth, 30 samples at tt).

## Tools

ngspice 45, xschem 3.4, Magic 8.3, Netgen 1.5 and KLayout 0.30 (the last two
through signoff's DRC and LVS), Icarus Verilog 13, OpenROAD with Yosys and the
OpenROAD flow scripts under `$FLOW_HOME` (sky130hd), the sky130A kit under
`$PDK_ROOT`, signoff, GNU make and Python 3 with numpy and pytest.

## Layout of the sources

| path | what |
|---|---|
| `xschem/` | leaf cells (bias, fvf_in, zout, buffer, trim_drv) and core, hand-drawn schematics |
| `scripts/passives.py` | types out `spice/notch_rc.spice` and `spice/rz.spice` |
| `spice/ammnotch.spice` | hand-written top level, with the input followers' well junctions |
| `layout/` | Magic scripts that draw core: one file a block (bias, fvf_in, zout, buffer), core.tcl assembles them, lib.tcl holds the shared procedures |
| `benches/` | ngspice decks, one for each bench of the sign-off configuration |
| `tools/` | measurement code of the post scripts and the command benches (saturation margin, model, logic, flow, depth split), with tests in `tests/` |
| `signoff/` | ammnotch.toml (the whole IP, kind models), core.toml (the drawn core, kind analog), the locked limits and corners, the pending list |
| `crossings/` | corner crossings for `make crossings`, outside CI |
| `model/` | real-number model (ammnotch.sv), its parameter files for tt, ss_cold and ff_hot (params/, written by `make model-params`) and its testbenches |
| `rtl/` | trim register (trim_reg.sv) and its Icarus testbenches (tb/) |
| `flow/` | the stock OpenROAD flow on trim_reg: run_flow.sh, the design's config.mk, SDC and hooks |
| `split/` | the depth split of the datasheet for `make depth-split`, outside CI |
| `doc/` | datasheet, design review result, design notes |
