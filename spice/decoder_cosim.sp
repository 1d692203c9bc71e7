* phaser_ctrl_dig: the decoder as a SPICE subcircuit, its RTL run in Icarus by d_cosim.

* ports in the architecture's order, then the supply: vdd is the decoder's own rail (vdd_dec in the
* IP), read only to tell whether the rail is up; vdd and vss carry no current (a behavioural
* stand-in: a bench models the rail's load itself), and vss must be the bench's ground
.subckt phaser_ctrl_dig clk rst_n en phase5 phase4 phase3 phase2 phase1 phase0
+ gain_trim4 gain_trim3 gain_trim2 gain_trim1 gain_trim0
+ skew_trim4 skew_trim3 skew_trim2 skew_trim1 skew_trim0 mode1 mode0
+ i_sign i_mag5 i_mag4 i_mag3 i_mag2 i_mag1 i_mag0
+ q_sign q_mag5 q_mag4 q_mag3 q_mag2 q_mag1 q_mag0 en_a vdd vss

aadc [vdd clk rst_n en phase5 phase4 phase3 phase2 phase1 phase0
+ gain_trim4 gain_trim3 gain_trim2 gain_trim1 gain_trim0
+ skew_trim4 skew_trim3 skew_trim2 skew_trim1 skew_trim0 mode1 mode0]
+ [d_rail d_clk d_rst_n d_en d_p5 d_p4 d_p3 d_p2 d_p1 d_p0
+ d_g4 d_g3 d_g2 d_g1 d_g0 d_s4 d_s3 d_s2 d_s1 d_s0 d_m1 d_m0] dec_in
* The first bridge reads the rail: up from half the supply, where the cells hold levels (the IP's
* power-good comes later, at its own threshold). One threshold at vdd/2 (in_low = in_high), so an
* input is never unknown on its way through: an
* unknown clk would give Icarus two rising events (0->x, x->1) on one edge. Bridge delays 50 ps,
* about a gate delay at this node, finite so the analog solver is not given a step (the XSPICE
* default of 1 ns each would move en_a and the weights by more than a real gate does)
.model dec_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* one input vector, one output vector: bit order in rtl/phaser_ctrl_cosim.sv
adec [d_rail d_clk d_rst_n d_en d_p5 d_p4 d_p3 d_p2 d_p1 d_p0
+ d_g4 d_g3 d_g2 d_g1 d_g0 d_s4 d_s3 d_s2 d_s1 d_s0 d_m1 d_m0]
+ [d_isg d_im5 d_im4 d_im3 d_im2 d_im1 d_im0 d_qsg d_qm5 d_qm4 d_qm3 d_qm2 d_qm1 d_qm0 d_ena]
+ dec_rtl
* Icarus running build/decoder/phaser_ctrl_cosim.vvp (made by `make build`). signoff replaces $ROOT
* by the project root; for a plain ngspice run, `make decoder-cosim-test` writes a copy with it
* replaced under build/. The 100 ps delay stands in for a flop's clock-to-output time.
.model dec_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/decoder/phaser_ctrl_cosim.vvp"] delay=100p

adac [d_isg d_im5 d_im4 d_im3 d_im2 d_im1 d_im0 d_qsg d_qm5 d_qm4 d_qm3 d_qm2 d_qm1 d_qm0 d_ena]
+ [i_sign i_mag5 i_mag4 i_mag3 i_mag2 i_mag1 i_mag0 q_sign q_mag5 q_mag4 q_mag3 q_mag2 q_mag1
+ q_mag0 en_a] dec_out
* levels from the deck's .param vdd (signoff sets it), not from the vdd pin: a dac_bridge drives
* fixed levels against ground, 0 to {vdd} referred to node 0
.model dec_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

.ends phaser_ctrl_dig
