# decoder phaser_ctrl: tables, state list for the analog benches, cosim model, Icarus tests.
IVERILOG ?= iverilog
VVP      ?= vvp
NGSPICE  ?= ngspice
# BUILD, PYTHON and SHELL (bash) come from the top Makefile, which includes this file
DEC      := $(BUILD)/decoder
DEC_RTL  := rtl/phaser_ctrl.sv rtl/phaser_ctrl_tables.svh tb/phaser_ctrl_power.svh

DECODER_BUILD := decoder-tables $(DEC)/states.txt $(DEC)/states.ctl $(DEC)/states.inc \
                 $(DEC)/phaser_ctrl_cosim.vvp

.PHONY: decoder-tables decoder-states decoder-cosim decoder-test decoder-cosim-test
build: $(DECODER_BUILD)

# regenerate rtl/phaser_ctrl_tables.svh into build/ and fail if it differs from the committed file
decoder-tables: scripts/gen_decoder_tables.py rtl/phaser_ctrl_tables.svh
	@mkdir -p $(DEC)
	$(PYTHON) scripts/gen_decoder_tables.py $(DEC)/phaser_ctrl_tables.svh
	@cmp -s $(DEC)/phaser_ctrl_tables.svh rtl/phaser_ctrl_tables.svh || { \
	  echo "rtl/phaser_ctrl_tables.svh differs from what scripts/gen_decoder_tables.py writes:"; \
	  diff -u rtl/phaser_ctrl_tables.svh $(DEC)/phaser_ctrl_tables.svh | head -40; exit 1; }
	@echo "rtl/phaser_ctrl_tables.svh matches its generator"

# states.txt and states.ctl (and states.inc, the same text under the name the benches include);
# decoder-cosim: phaser_ctrl_cosim.vvp for d_cosim (ivlng)
decoder-states: $(DEC)/states.txt $(DEC)/states.ctl $(DEC)/states.inc
decoder-cosim: $(DEC)/phaser_ctrl_cosim.vvp

$(DEC)/dump_states.vvp: $(DEC_RTL) tb/dump_states.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -I rtl -I tb -s dump_states -o $@ rtl/phaser_ctrl.sv tb/dump_states.sv

# written under a temporary name and kept only when the run ends well ($fatal exits non-zero)
$(DEC)/states.txt: $(DEC)/dump_states.vvp
	rm -f $@ $@.tmp
	$(VVP) -n $< +out=$@.tmp
	@test -s $@.tmp || { echo "dump_states wrote no table"; exit 1; }
	mv $@.tmp $@

$(DEC)/states.ctl: $(DEC)/states.txt scripts/states_to_ngspice.py
	$(PYTHON) scripts/states_to_ngspice.py $< $@

# the benches (benches/*.sp) include states.inc: the same text
$(DEC)/states.inc: $(DEC)/states.ctl
	cp $< $@

$(DEC)/phaser_ctrl_cosim.vvp: $(DEC_RTL) rtl/phaser_ctrl_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -I rtl -I tb -s phaser_ctrl_cosim -o $@ rtl/phaser_ctrl.sv rtl/phaser_ctrl_cosim.sv

$(DEC)/tb_phaser_ctrl.vvp: $(DEC_RTL) tb/tb_phaser_ctrl.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -I rtl -I tb -s tb_phaser_ctrl -o $@ rtl/phaser_ctrl.sv tb/tb_phaser_ctrl.sv

# the self-checking weight/reset/enable bench in Icarus; fails on a compile error, a non-zero exit
# ($fatal) or a failures line that is missing or not 0
decoder-test: $(DEC)/tb_phaser_ctrl.vvp
	set -o pipefail; $(VVP) -n $< | tee $(DEC)/tb_phaser_ctrl.log
	@for f in decoder_weights_failures decoder_reset_failures decoder_enable_failures; do \
	  grep -qx "$$f = 0" $(DEC)/tb_phaser_ctrl.log || { echo "decoder-test: $$f not 0 or missing"; exit 1; }; \
	done

# plain ngspice: a copy of spice/decoder_cosim.sp with $ROOT replaced by this folder
$(DEC)/decoder_cosim.sp: spice/decoder_cosim.sp
	@mkdir -p $(@D)
	sed 's|\$$ROOT/|$(CURDIR)/|' $< > $@

# tests/cases/decoder_cosim.sp in plain ngspice (d_cosim and Icarus)
decoder-cosim-test: $(DEC)/phaser_ctrl_cosim.vvp $(DEC)/decoder_cosim.sp
	set -o pipefail; cd tests/cases && $(NGSPICE) -b decoder_cosim.sp 2>&1 | tee $(CURDIR)/$(DEC)/decoder_cosim.log
	@grep -qx "decoder_cosim_failures = 0" $(DEC)/decoder_cosim.log || { echo "decoder-cosim-test failed"; exit 1; }
