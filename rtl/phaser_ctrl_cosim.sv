// phaser_ctrl_cosim: the decoder phaser_ctrl on one input and one output vector, for d_cosim.
`timescale 1ns / 1ps  // needed by ivlng

// ngspice's d_cosim running Icarus (simulation="ivlng") maps the nodes of its input list, in order,
// onto din from the most significant bit down, and dout likewise onto its output list, so the bit
// order below is the port order of phaser_ctrl_dig (spice/decoder_cosim.sp). No logic of its own.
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
