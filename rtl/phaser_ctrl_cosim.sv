// phaser_ctrl_cosim: the decoder phaser_ctrl with its ports packed into one input vector and
// one output vector, for ngspice's d_cosim running Icarus (simulation="ivlng"); see
// spice/decoder_cosim.sp (subcircuit phaser_ctrl_dig). d_cosim maps the nodes of its input
// list, in order, onto din from the most significant bit down, and dout likewise onto its
// output list, so the bit order below is the port order of phaser_ctrl_dig.
//   din[20] clk          din[17:12] phase[5:0]       din[6:2] skew_trim[4:0]
//   din[19] rst_n        din[11:7]  gain_trim[4:0]   din[1:0] mode[1:0]
//   din[18] en
//   dout[14] i_sign      dout[13:8] i_mag[5:0]
//   dout[7]  q_sign      dout[6:1]  q_mag[5:0]       dout[0] en_a
// No logic of its own. The timescale is needed by ivlng.
`timescale 1ns / 1ps

module phaser_ctrl_cosim (
    input  wire [20:0] din,
    output wire [14:0] dout
);
  phaser_ctrl u_dec (
      .clk      (din[20]),
      .rst_n    (din[19]),
      .en       (din[18]),
      .phase    (din[17:12]),
      .gain_trim(din[11:7]),
      .skew_trim(din[6:2]),
      .mode     (din[1:0]),
      .i_sign   (dout[14]),
      .i_mag    (dout[13:8]),
      .q_sign   (dout[7]),
      .q_mag    (dout[6:1]),
      .en_a     (dout[0])
  );
endmodule
