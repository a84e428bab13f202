# -----------------------------------------------------------------------------
# Makefile -- ammnotch netlists, tests and sign-off
# -----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
export PDK_ROOT PDK

PYTHON   ?= python3
XSCHEM   ?= xschem
BUILD    := build
NETLIST  := $(BUILD)/netlist

XSCHEM_CELLS := core trim_drv
XSCHEM_DEPS  := $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc

CORNER ?= tt

comma := ,
space := $(empty) $(empty)
BENCH  ?= tran

MAGIC          ?= magic
MAGICRC        := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT         := $(BUILD)/layout
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: all kit netlist passives check-passives test check signoff sim typical plots buffer-bench layout layout-png crossings schematic-rows mismatch-schematic logic flow model-params check-model-params long-record depth-split clean

# a recipe that fails leaves no half-written target behind
.DELETE_ON_ERROR:

all: netlist

# ---- netlists ------------------------------------------------------------------
netlist: $(XSCHEM_CELLS:%=$(NETLIST)/%.spice)

# Check the kit before xschem runs: xschem/xschemrc sources the kit's own, and
# without it xschem can still write a netlist with every kit symbol missing.
KIT_XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

kit:
	@test -d $(PDK_ROOT)/$(PDK) || { echo "no kit $(PDK) under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@test -f $(KIT_XSCHEMRC) || { echo "no xschemrc in the kit: $(KIT_XSCHEMRC)"; exit 1; }

# xschem exits 1 with no netlist where HOME has no .xschem, and runs started
# together need the undo setting.
$(NETLIST)/%.spice: xschem/%.sch $(XSCHEM_DEPS) | kit
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile xschem/xschemrc -o $(NETLIST) $< > $(BUILD)/xschem_$*.log 2>&1
	@test -s $@ || { cat $(BUILD)/xschem_$*.log; echo "no netlist for $*"; exit 1; }

# ---- passive cells (generated, committed) --------------------------------------
passives:
	$(PYTHON) scripts/passives.py

check-passives:
	@mkdir -p $(BUILD)/passives
	$(PYTHON) scripts/passives.py --out $(BUILD)/passives
	cmp $(BUILD)/passives/notch_rc.spice spice/notch_rc.spice
	cmp $(BUILD)/passives/rz.spice spice/rz.spice

# ---- layout --------------------------------------------------------------------
# Magic runs the assembly script in the output folder, which holds no .mag
# file that could stand in for a generated device.
layout: $(LAYOUT)/core.gds

$(LAYOUT)/core.gds: $(wildcard layout/*.tcl)
	@mkdir -p $(LAYOUT)
	rm -f $@
	cd $(LAYOUT) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl < /dev/null > magic.log 2>&1
	@test -s $@ || { tail -n 20 $(LAYOUT)/magic.log; echo "no layout for core"; exit 1; }

layout-png: $(LAYOUT)/core.gds
	$(KLAYOUT_PYTHON) scripts/layout_png.py $< doc/img/core_layout.png

# ---- tests ---------------------------------------------------------------------
test: netlist
	$(PYTHON) -m pytest -q tests

# the whole of CI: netlists, layout, generated files, unit tests, sign-off
check: netlist layout check-passives
	$(PYTHON) -m pytest -q tests
	signoff run signoff/core.toml
	signoff run signoff/ammnotch.toml
	$(MAKE) --no-print-directory check-model-params
	$(MAKE) --no-print-directory schematic-rows

# The sign-off run simulates every row on the extracted core once core has a
# layout key. The specification asks for the depth row (mismatch at tt) and
# the noise row (every corner) on schematic transistors, so both run once
# more on them here.
ALL_CORNERS := tt,ss_cold,ss_hot_low,ff_hot,ff_hot_low

schematic-rows: netlist
	@mkdir -p $(BUILD)
	signoff sim signoff/ammnotch.toml depth --corner tt --schematic \
	  --out $(BUILD)/schematic_depth > $(BUILD)/schematic_depth.txt; \
	  status=$$?; cat $(BUILD)/schematic_depth.txt; test $$status -eq 0 || exit $$status
	@grep -q '^row depth_untrimmed_mismatch, met on the schematic' $(BUILD)/schematic_depth.txt \
	  || { echo "depth_untrimmed_mismatch not met on schematic transistors"; exit 1; }
	signoff sim signoff/ammnotch.toml noise --corner $(ALL_CORNERS) --schematic \
	  --out $(BUILD)/schematic_noise > $(BUILD)/schematic_noise.txt; \
	  status=$$?; cat $(BUILD)/schematic_noise.txt; test $$status -eq 0 || exit $$status
	@grep -q '^row noise, met on the schematic' $(BUILD)/schematic_noise.txt \
	  || { echo "noise not met on schematic transistors"; exit 1; }

# former name, when it ran the depth row alone
mismatch-schematic: schematic-rows

# ---- model -----------------------------------------------------------------------
# Parameter files of the model at each corner, from its block benches on the
# extracted core (committed; the logic bench and the long record read them).
MODEL_CORNERS := tt ss_cold ff_hot

model-params: netlist layout
	@mkdir -p $(BUILD)
	signoff sim signoff/ammnotch.toml model --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) \
	  --out $(BUILD)/model_params > $(BUILD)/model_params.txt; \
	  status=$$?; cat $(BUILD)/model_params.txt; test $$status -eq 0 || exit $$status
	for corner in $(MODEL_CORNERS); do \
	  { echo "# generated by make model-params (signoff sim, model bench, core extracted)"; \
	    cat $(BUILD)/model_params/spec/model/$$corner/ammnotch_$$corner.txt; } > model/params/$$corner.txt \
	  || exit 1; done

# A 2 s record on the model at tt, at the code that the tt search picks:
# 4 uA with a 1 % beat at 1.2 Hz, a 2 uA carrier at 127.3 kHz and 10 mV of
# 1 MHz ripple on the supply.
RECORD_CODE ?= 12

long-record:
	@mkdir -p $(BUILD)/record
	iverilog -g2012 -I model -o $(BUILD)/record/tb_record.vvp -s tb_record \
	  model/ammnotch.sv model/tb_record.sv
	vvp -n $(BUILD)/record/tb_record.vvp +ammnotch_params=model/params/tt.txt \
	  +code=$(RECORD_CODE) +trace=$(BUILD)/record/trace.txt > $(BUILD)/record/record.txt
	@grep -E '^[a-z_]+ = ' $(BUILD)/record/record.txt
	$(PYTHON) scripts/plot_record.py $(BUILD)/record/trace.txt doc/img/long_record.png $(RECORD_CODE)

# Depth split of the datasheet: the model with one imperfection at a time,
# from the block benches at tt, nominal and in each of 30 mismatch samples
depth-split: netlist layout
	@mkdir -p $(BUILD)
	signoff sim split/split.toml depth_split --corner tt --samples 0 \
	  --out $(BUILD)/depth_split_nominal > $(BUILD)/depth_split_nominal.txt; \
	  status=$$?; cat $(BUILD)/depth_split_nominal.txt; test $$status -eq 0 || exit $$status
	signoff sim split/split.toml depth_split --corner tt --samples 30 \
	  --out $(BUILD)/depth_split > $(BUILD)/depth_split.txt; \
	  status=$$?; cat $(BUILD)/depth_split.txt; exit $$status

# The committed parameter files equal the ones that the sign-off run's model
# bench has just written.
check-model-params:
	@for corner in $(MODEL_CORNERS); do \
	  tail -n +2 model/params/$$corner.txt \
	    | cmp - $(BUILD)/signoff/ammnotch/spec/model/$$corner/ammnotch_$$corner.txt \
	    || { echo "model/params/$$corner.txt differs from the sign-off run; make model-params"; exit 1; }; \
	done; echo "model/params: equal to the sign-off run at $(MODEL_CORNERS)"

# ---- trim register -------------------------------------------------------------
# Icarus testbenches, and the stock OpenROAD flow with its figures
logic:
	$(PYTHON) tools/logic_bench.py

flow:
	$(PYTHON) tools/flow_figures.py

# ---- sign-off ------------------------------------------------------------------
signoff: netlist layout
	signoff run signoff/core.toml
	signoff run signoff/ammnotch.toml

sim: netlist layout
	signoff sim signoff/ammnotch.toml $(BENCH) --corner $(CORNER)

# datasheet curves from the last whole sign-off run
plots:
	$(PYTHON) scripts/plot_datasheet.py --run $(BUILD)/signoff/ammnotch --out doc/img

# the buffer's own block bench at tt, outside the sign-off (buffer is not a listed cell)
buffer-bench: netlist
	@mkdir -p $(BUILD)/buffer_bench
	{ head -n 1 benches/buffer_block.spice; \
	  echo ".lib $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice tt"; \
	  echo ".param vdd=1.8"; \
	  echo ".include ../netlist/core.spice"; \
	  tail -n +2 benches/buffer_block.spice; } > $(BUILD)/buffer_bench/run.spice
	cd $(BUILD)/buffer_bench && ngspice -b run.spice > run.log 2>&1
	@grep -E '^[a-z_]+ = ' $(BUILD)/buffer_bench/run.log

# the shortest bench of each block at the corner crossings, outside CI, and
# supply rejection over the photocurrent walk at the low-supply cold crossings
CROSSINGS      := ff_cold_high,ss_passives_low,ff_passives_high
CROSSINGS_PSRR := tt_cold_low,ff_cold_low

# Both runs go ahead and the target fails if either does, a missed row too.
crossings: netlist layout
	@mkdir -p $(BUILD)
	signoff sim crossings/crossings.toml bufgain core sat trim stab psrr \
	  --corner $(CROSSINGS) --samples 0 --out $(BUILD)/crossings > $(BUILD)/crossings.txt; \
	  status=$$?; cat $(BUILD)/crossings.txt; \
	signoff sim crossings/crossings.toml psrr \
	  --corner $(CROSSINGS_PSRR) --samples 0 --out $(BUILD)/crossings_psrr > $(BUILD)/crossings_psrr.txt; \
	  status_psrr=$$?; cat $(BUILD)/crossings_psrr.txt; \
	  test $$status -eq 0 && test $$status_psrr -eq 0

# main job: the whole circuit in the time domain at typical
typical: netlist layout
	signoff sim signoff/ammnotch.toml tran --corner tt

clean:
	rm -rf $(BUILD)
