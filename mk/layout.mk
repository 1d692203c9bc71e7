# drawn core: layout and the schematic that LVS compares it with.
MAGIC    ?= magic
# BUILD, PYTHON, PDK_ROOT and SHELL (bash) come from the top Makefile
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT   := $(BUILD)/layout/core.gds
CORE_SCH := $(BUILD)/core/core.spice

.PHONY: layout
build: layout
# build/layout/core.gds (layout/core.tcl in Magic, then EXTBlock added by scripts/gds_extblock.py)
# and build/core/core.spice
layout: $(LAYOUT) $(CORE_SCH)

# Magic draws every cell from the kit's generators into a fresh folder; a Tcl error leaves no GDS.
$(LAYOUT): layout/core.tcl scripts/gds_extblock.py
	rm -rf $(BUILD)/layout
	@mkdir -p $(BUILD)/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > $(BUILD)/layout/magic.log 2>&1 || { tail -20 $(BUILD)/layout/magic.log; exit 1; }
	@test -s $@ || { grep -i error $(BUILD)/layout/magic.log; echo "Magic wrote no $@"; exit 1; }
	$(PYTHON) scripts/gds_extblock.py $@

# The schematic of the drawn core: the leaf netlists from xschem (their .subckt lines restored) and
# the hand-written levels above them, in one file.
$(CORE_SCH): $(BUILD)/xschem/ppf.spice $(BUILD)/xschem/vga_unit.spice $(BUILD)/xschem/vga_ctrl.spice spice/vga.sp spice/core.sp
	@mkdir -p $(@D)
	{ echo "* core: schematic of the drawn core, made by 'make layout' from xschem/ppf.sch, vga_unit.sch,"; \
	  echo "* vga_ctrl.sch (netlisted by xschem), spice/vga.sp and spice/core.sp"; \
	  for f in $(filter %.spice,$^); do sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $$f; done; \
	  sed -e '/^\.include/d' spice/vga.sp; sed -e '/^\.include/d' spice/core.sp; } > $@
	@grep -c '^\.subckt' $@ | grep -qx 5 || { echo "$@: expected 5 subcircuits"; exit 1; }
