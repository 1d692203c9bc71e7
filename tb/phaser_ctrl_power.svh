// phaser_ctrl_power.svh: the decoder's rail off and on in simulation, every flop of phaser_ctrl unknown.
// Used by tb/decoder_tb.sv, tb/decoder_reset.sv and rtl/phaser_ctrl_cosim.sv; never synthesised.

// Rail off: each flop (this list is kept with rtl/phaser_ctrl.sv) and the two reset nets at x: a
// dead rail's cells hold no level.
`define PHASER_CTRL_RAIL_OFF(I) \
  begin \
    force I.rst_n_i = 1'bx; force I.ena_rst_n = 1'bx; \
    force I.rst_q1 = 1'bx; force I.rst_q2 = 1'bx; force I.ena_q1 = 1'bx; force I.en_a = 1'bx; \
    force I.phase_q = 'x; force I.mode_q = 'x; force I.d1_q = 'x; force I.k2_q = 'x; \
    force I.k2neg_q = 1'bx; force I.dq_q = 'x; \
    force I.i_sign = 1'bx; force I.i_mag = 'x; force I.q_sign = 1'bx; force I.q_mag = 'x; \
  end

// Rail on: the flops are let go still x, and each reset net takes its own level at once; x to 0 is
// a falling edge, so a reset held low while the rail comes up clears the flops, as the cells'
// level-sensitive clear does, and a reset that is high leaves them x.
`define PHASER_CTRL_RAIL_ON(I) \
  begin \
    release I.rst_q1; release I.rst_q2; release I.ena_q1; release I.en_a; \
    release I.phase_q; release I.mode_q; release I.d1_q; release I.k2_q; \
    release I.k2neg_q; release I.dq_q; \
    release I.i_sign; release I.i_mag; release I.q_sign; release I.q_mag; \
    force I.rst_n_i = I.rst_n; \
    release I.rst_n_i; \
    force I.ena_rst_n = I.rst_s & I.en; \
    release I.ena_rst_n; \
  end
