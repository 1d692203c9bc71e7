// phaser_ctrl_cosim: the decoder phaser_ctrl on one input and one output vector, for d_cosim.
`timescale 1ns / 1ps  // needed by ivlng
`include "phaser_ctrl_power.svh"

// ngspice's d_cosim running Icarus (simulation="ivlng") maps the nodes of its input list, in order,
// onto din from the most significant bit down, and dout likewise onto its output list, so the bit
// order below is the port order of phaser_ctrl_dig (spice/decoder_cosim.sp). din[21] says that the
// decoder's rail is up: while it is 0 every flop is x (tb/phaser_ctrl_power.svh), so the outputs
// reach the bridges unknown and the bridges put them at mid-rail, as a dead rail leaves them.
// Simulation only, no logic of its own.
module phaser_ctrl_cosim (
    input  wire [21:0] din,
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

  // the rail: off until din[21] first reads 1, then off and on with it. d_cosim hands an output to
  // its bridge only when it changes, and the outputs start x, so the bridges would read 0 until a
  // first change: dout is held at 0 for the first picosecond, and the dead rail's x then reaches
  // them as a change.
  initial begin
    `PHASER_CTRL_RAIL_OFF(u_dec)
    force dout = '0;
    #0.001 release dout;
  end
  always @(din[21])
    if (din[21] === 1'b1) `PHASER_CTRL_RAIL_ON(u_dec)
    else `PHASER_CTRL_RAIL_OFF(u_dec)
endmodule
