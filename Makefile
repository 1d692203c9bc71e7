# correctedphaser: build, main job and tests.
#   make            netlists of the leaf cells and the decoder's tables and state list
#   make sweep      the main job: the 64-state AC table at typical with its rms errors
#   make test       what CI runs: build, then `signoff run` on each configuration in signoff/
SHELL   := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON  ?= python3
BUILD   := build

CELLS   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all build netlists sweep test clean
all: build
build: netlists

# Every leaf cell (xschem/*.sch and .sym) is kept by hand; the levels above (spice/vga.sp,
# spice/core.sp, spice/phaser.sp) are hand-written SPICE.
netlists: $(NETLISTS)

# xschem netlists a leaf cell in batch; it needs $HOME/.xschem, and 'undo_type memory' lets
# several run at once.
$(BUILD)/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

-include mk/*.mk

# The main job: the 64-state AC table at typical, with its rms errors (the `ac` bench at typ). It
# builds only what that bench uses: the leaf netlists, the core's layout and the schematic it is
# matched with (signoff extracts it), and the decoder's state table; not the decoder's OpenROAD
# flow, which only the decoder_flow bench reads (make test builds it).
SWEEP_DIR := $(BUILD)/signoff/correctedphaser.sim.ac/spec/ac/typ
SWEEP_BUILD := $(NETLISTS) $(LAYOUT) $(CORE_SCH) $(DEC)/states.inc
sweep:
	@echo "== make sweep: leaf netlists (xschem), the core's layout (Magic) and the decoder's state table (Icarus)"
	@$(MAKE) --no-print-directory decoder-tables $(SWEEP_BUILD)
	@echo "== make sweep: the ac bench at typ on the extracted core (signoff sim: extraction, LVS match, 65 states)"
	signoff sim signoff/correctedphaser.toml ac --corner typ --samples 0 -j 1
	@mkdir -p $(BUILD)/sweep
	cp $(SWEEP_DIR)/ac_table.txt $(BUILD)/sweep/ac_table_typ.txt
	@echo "== make sweep: the 64-state table at 3.0 GHz ($(BUILD)/sweep/ac_table_typ.txt)"
	@cat $(BUILD)/sweep/ac_table_typ.txt

# What CI runs: everything built from source, then `signoff run`, whole, on each configuration in
# signoff/ (not the included limits files); then the pending list. The verdict is signoff's last line.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: build decoder-test decoder-cosim-test trim-cases
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done
	@echo "== signoff/pending (figures not met yet, and parts not built yet)"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
