* correctedphaser: the IP's top (decsw + decclk + deciso + the chain phaser), hand-written.
.include phaser.sp
* The decoder (its cells on vdd_dec, its clock from clk_dec, its reset from rst_dec, its outputs
* on the *_d pins) sits outside, with the benches. Only decsw, decclk and deciso touch its pins:
* vdd_dec from the header, clk_dec and rst_dec from always-on gates, every *_d pin into one
* (architecture, "Sleep and the decoder's supply").
.subckt correctedphaser rfin rfout ibias en rst_n clk rst_dec clk_dec vdd_dec ena_d isg_d im5_d
+ im4_d im3_d im2_d im1_d im0_d qsg_d qm5_d qm4_d qm3_d qm2_d qm1_d qm0_d vdd vss
* the decoder's rail, switched by en, and its power-good
xsw en vdd_dec pgood vdd vss decsw
* the decoder's clock, stopped at 0 in sleep: the free-running clk then reaches one gate's input
xclk clk en clk_dec vdd vss decclk
* the isolation opens on en, pgood and the decoder's first en_a after its reset (design review X4)
xiso en pgood rst_n ena_d isg_d im5_d im4_d im3_d im2_d im1_d im0_d qsg_d qm5_d qm4_d qm3_d
+ qm2_d qm1_d qm0_d rst_dec ena isg im5 im4 im3 im2 im1 im0 qsg qm5 qm4 qm3 qm2 qm1 qm0 vdd vss
+ deciso
* the chain's bias starts on the always-on en; its weights arrive later through the isolation
xchain rfin rfout ibias en isg im5 im4 im3 im2 im1 im0 qsg qm5 qm4 qm3 qm2 qm1 qm0 vdd vss
+ phaser
.ends correctedphaser
