# decoder phaser_ctrl through the kit's stock OpenROAD flow, and its routed netlist as SPICE.
FLOW_RES   := $(BUILD)/flow/results/ihp-sg13g2/phaser_ctrl/base
# BUILD, PYTHON, DEC and DEC_RTL come from the top Makefile and mk/decoder.mk. The flow runs only
# when its inputs change; the stamp is written only when flow/run.sh ends well (it fails on a flow
# error or a missing final file).
FLOW_STAMP := $(BUILD)/flow/flow.done
FLOW_IN    := flow/run.sh flow/config.mk flow/phaser_ctrl.sdc flow/post_cts.tcl flow/pre_route_fill.tcl \
              flow/make_tracks.tcl flow/fastroute.tcl $(DEC_RTL)
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: decoder-flow decoder-gl decoder-rail
build: $(DEC)/phaser_ctrl_gl.sp $(DEC)/rail.done
# decoder-flow: flow/run.sh, ORFS from synthesis to the routed, filled GDS in build/flow, once;
# decoder-gl: the routed netlist on the kit's standard cells with each net's extracted capacitance;
# decoder-rail: rail_CORNER.inc, the switched rail's c_rail and r_rail at each corner for the wake-up bench
decoder-flow: $(FLOW_STAMP)
decoder-gl: $(DEC)/phaser_ctrl_gl.sp
decoder-rail: $(DEC)/rail.done

$(FLOW_STAMP): $(FLOW_IN)
	rm -f $@
	flow/run.sh
	touch $@

$(DEC)/phaser_ctrl_gl.sp: $(FLOW_STAMP) scripts/gl_to_spice.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/gl_to_spice.py $(FLOW_RES)/6_final.v $(STDCELL_SPICE) $@.tmp --spef $(FLOW_RES)/6_final.spef
	mv $@.tmp $@

# c_rail from each placed cell type on the kit's cell SPICE at each corner of the locked limits and
# the routed wiring, r_rail from OpenROAD's switching power on the corner's Liberty (flow/sta.tcl)
# and the cells' leakage at the corner; about a minute, work files in $(DEC)/rail; the stamp is
# written only when every corner's file is
$(DEC)/rail.done: $(FLOW_STAMP) scripts/decoder_rail.py flow/sta.tcl flow/phaser_ctrl.sdc signoff/correctedphaser.limits.toml
	@mkdir -p $(@D)
	rm -f $@
	$(PYTHON) scripts/decoder_rail.py $(FLOW_RES) $(DEC)
	touch $@
