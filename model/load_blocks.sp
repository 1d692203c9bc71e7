* load_blocks: the output path's block simulation behind the real-number model (Hout, t_wake).
.include @HEADER@
.include @NETLIST@
* The model bench writes this deck into its run folder with @HEADER@ and @NETLIST@ replaced by
* $SIGNOFF_HEADER and $SIGNOFF_NETLIST and appends the .control section.

vsup vdd 0 dc {vdd}
* wake-up: en and IBIAS rise at 1 ns; t_wake is the last time after that at which vcm, the summing
* nodes' common mode, the d2s output or the sf source leaves +-1 % of VDD about its final value
iib 0 ibias dc 50u pwl(0 0 1n 0 1.1n 50u)
ven en 0 dc {vdd} pwl(0 0 1n 0 1.1n {vdd})
* sumload, d2s and sf (schematic cells) with the bias cell, as in the chain, without the core
xload sp sn en ibn_l vdd 0 sumload
xd2s sp sn d2o en ibn_d vdd 0 d2s
xsf d2o rfout en ibn_s vdd 0 sf
xbias ibias en vcm ibn_i ibn_q ibn_l ibn_d ibn_s vdd 0 bias
* the VGAs' bias legs (ibn_i, ibn_q) are left open; the core loads vcm here only through its
* decoupling capacitors (the cap_cmim devices between vcm and vss in the extraction, copied here by
* the bench)
@VCMCAPS@

* the core's DC current into the summing nodes, no AC (the bench sets the DC value for each unit
* count N = |wI| + |wQ| from the unit current that core_blocks measured at the same corner and seed,
* and a step with en for the wake-up run, as the VGAs' tails follow ibn_i and ibn_q)
isp sp 0 dc 0
isn sn 0 dc 0

* ports: 1 sp, 2 sn (behind 1 F, AC only), 3 rfout (the 50 ohm load, as in the ac bench); Hout, S21
* per ampere into sp and into sn, follows from the 3-port Y matrix with the core's output admittance
* (from core_blocks) added by the bench
vp1 p1 0 dc 0 portnum 1 z0 50
cp1 p1 sp 1
vp2 p2 0 dc 0 portnum 2 z0 50
cp2 p2 sn 1
vp3 rfout 0 dc 0 portnum 3 z0 50
