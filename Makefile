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
BENCH  ?= tran

MAGIC          ?= magic
MAGICRC        := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT         := $(BUILD)/layout
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: all netlist passives check-passives test check signoff sim typical plots buffer-bench layout layout-png crossings mismatch-schematic clean

all: netlist

# ---- netlists ------------------------------------------------------------------
netlist: $(XSCHEM_CELLS:%=$(NETLIST)/%.spice)

# xschem exits 1 with no netlist where HOME has no .xschem, and runs started
# together need the undo setting.
$(NETLIST)/%.spice: xschem/%.sch $(XSCHEM_DEPS)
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
	$(MAKE) --no-print-directory mismatch-schematic

# The sign-off run simulates the mismatch samples on the extracted core; the
# specification asks for schematic transistors, so the depth row is run once
# more on them here.
mismatch-schematic: netlist
	@mkdir -p $(BUILD)
	signoff sim signoff/ammnotch.toml depth --corner tt --schematic \
	  --out $(BUILD)/mismatch_schematic > $(BUILD)/mismatch_schematic.txt; \
	  status=$$?; cat $(BUILD)/mismatch_schematic.txt; test $$status -eq 0 || exit $$status
	@grep -q '^row depth_untrimmed_mismatch, met on the schematic' $(BUILD)/mismatch_schematic.txt \
	  || { echo "depth_untrimmed_mismatch not met on schematic transistors"; exit 1; }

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

# the shortest bench of each block at the corner crossings, outside CI
CROSSINGS := ss_cold_low,ss_hot_low,ff_hot_low,ff_cold_high,ss_passives_low,ff_passives_high

crossings: netlist layout
	@mkdir -p $(BUILD)
	signoff sim crossings/crossings.toml bufgain core sat trim stab \
	  --corner $(CROSSINGS) --samples 0 --out $(BUILD)/crossings > $(BUILD)/crossings.txt; \
	  status=$$?; cat $(BUILD)/crossings.txt; exit $$status

# main job: the whole circuit in the time domain at typical
typical: netlist layout
	signoff sim signoff/ammnotch.toml tran --corner tt

clean:
	rm -rf $(BUILD)
