// phaser_ctrl: decoder of correctedphaser. Turns a six-bit phase state, two trim codes and a
// mode into the sign/magnitude weights of the I and Q vector-modulator VGAs.
//
// Normal mode (mode 00), theta = 5.625 deg x phase, g = 0.12 dB x gain_trim,
// delta = 0.7 deg x skew_trim, A = 55:
//     wI = A * 10^(+g/40) * (cos(theta) + sin(theta) * tan(delta))
//     wQ = A * 10^(-g/40) *  sin(theta) / cos(delta)
// each rounded to the nearest integer (half away from zero), split into sign and magnitude
// (sign = 1 means negative), magnitude clamped at 63. mode 01 I-only gives (+A, 0), mode 10
// Q-only (0, +A), both untrimmed; mode 11 mute (0, 0). Trim codes are five-bit two's
// complement -15..+15; -16 reads as -15 (resolved in the generated tables).
//
// Clocks, reset and enable - exactly what happens
// ------------------------------------------------
// Flops on the free-running clk (four, nothing else):
//   rst_q1, rst_q2  reset synchroniser, D = 1: cleared at once by rst_n low, released on the
//                   second clk rising edge after rst_n rises. rst_s = rst_q2 is the internal
//                   reset of everything else.
//   gen_q1, gen_q2  two-flop synchroniser of en for the clock gate: D = en, cleared by rst_s.
//                   They change only just after clk rising edges.
// Clock gate: a latch, transparent while clk is low, holds gen_q2; gclk = clk & latch. The
//   latch input changes only just after clk rising edges, and the latch is shut while clk is
//   high, so gclk carries only whole clk high pulses: no glitch, no runt pulse. The latch has
//   no reset of its own: under reset gen_q2 is 0 and the latch takes it in the first clk-low
//   phase (gclk stays low meanwhile, since every gclk flop is held in reset anyway).
// Flops on gclk (everything else):
//   ena_q1, en_a    the en_a synchroniser, D = 1 into ena_q1, ena_q1 into en_a; both cleared
//                   at once while en is low or rst_s is low (asynchronous clear, clean rise).
//   i_sign, i_mag, q_sign, q_mag
//                   the weights, cleared by rst_s; they load from the inputs on a gclk edge
//                   only while ena_q1 = 1, that is, on the edge that sets en_a and on every
//                   later edge while en stays high.
//
// en falls (at any time, clk running or stopped):
//   - en_a and ena_q1 go to 0 at once through their asynchronous clear: no clock is needed.
//     The weights stop loading at once (ena_q1 = 0) and hold their last values.
//   - gen_q1 falls on the next clk rising edge and gen_q2 on the one after; in the clk-low
//     phase after that the gate latch closes and gclk stays low. The at most two gclk edges
//     that still pass change no flop (en_a, ena_q1 held cleared, weights not loading).
//   - From then on no flop changes while en is low; only the four free-clock flops see clk,
//     and they hold (D equal to Q). With clk stopped nothing at all moves; if clk restarts
//     with en still low, gen_q1/gen_q2 fall on its first two edges and the gate closes.
// en rises (rst_s high, gate shut), clk rising edges counted from the first that sees en high:
//   edge 1: gen_q1 = 1 (may be metastable, resolved by edge 2)
//   edge 2: gen_q2 = 1; the gate latch opens in the following clk-low phase
//   edge 3: first gclk edge: ena_q1 = 1 (its clear was released while gclk was stopped)
//   edge 4: en_a = 1 and the weights load the inputs as they stand, on this same edge.
//   en_a thus rises on a clean edge 30..40 ns after en at 100 MHz, and the weights are valid
//   from that edge on: never later than en_a.
//   If en was low so briefly that the gate never shut, the release of ena_q1's clear is
//   asynchronous to a running gclk: ena_q1 may go metastable for one cycle (en_a samples it a
//   whole cycle later), and the weights may load early or partly on that edge while en_a is
//   still 0; they load again, fully, on the edge on which en_a rises.
// Reset: rst_n low clears every flop at once (the reset synchroniser directly, every other flop
//   through rst_s, which follows rst_n low without a clock): all outputs 0. With en high when
//   rst_n rises: rst_s rises on edge 2, gen_q1 on 3, gen_q2 on 4, the gate opens, ena_q1 = 1 on
//   5, and on edge 6 en_a and the weights all leave their reset values together (one edge,
//   design review finding R5). With en low, nothing moves until en rises, as above.
`timescale 1ns / 1ps

module phaser_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [5:0] phase,
    input  logic [4:0] gain_trim,
    input  logic [4:0] skew_trim,
    input  logic [1:0] mode,
    output logic       i_sign,
    output logic [5:0] i_mag,
    output logic       q_sign,
    output logic [5:0] q_mag,
    output logic       en_a
);

`include "phaser_ctrl_tables.svh"

  localparam logic [1:0] MODE_NORMAL = 2'b00;
  localparam logic [1:0] MODE_IONLY  = 2'b01;
  localparam logic [1:0] MODE_QONLY  = 2'b10;

  // ---- reset synchroniser (free clk) ----------------------------------------------------
  // rst_n_i is rst_n itself; always_comb (see ena_rst_n below) only makes a simulation see a
  // reset that is low from time zero.
  logic rst_n_i, rst_q1, rst_q2, rst_s;
  always_comb rst_n_i = rst_n;
  always_ff @(posedge clk or negedge rst_n_i)
    if (!rst_n_i) begin
      rst_q1 <= 1'b0;
      rst_q2 <= 1'b0;
    end else begin
      rst_q1 <= 1'b1;
      rst_q2 <= rst_q1;
    end
  assign rst_s = rst_q2;

  // ---- enable synchroniser of the clock gate (free clk) ---------------------------------
  logic gen_q1, gen_q2;
  always_ff @(posedge clk or negedge rst_s)
    if (!rst_s) begin
      gen_q1 <= 1'b0;
      gen_q2 <= 1'b0;
    end else begin
      gen_q1 <= en;
      gen_q2 <= gen_q1;
    end

  // ---- latch-based clock gate: latch transparent while clk is low ------------------------
  logic gate_l, gclk;
  always_latch
    if (!clk) gate_l <= gen_q2;
  assign gclk = clk & gate_l;

  // ---- en_a synchroniser (gated clk), cleared at once by en low --------------------------
  // The clear is (rst_s & en) low. always_comb (not assign) runs once at time zero after the
  // flops' processes have started, so a simulation also sees the clear when en is low from the
  // start (with an assign the x-to-0 event can come before the flops wait for it: en_a x).
  logic ena_rst_n, ena_q1;
  always_comb ena_rst_n = rst_s & en;
  always_ff @(posedge gclk or negedge ena_rst_n)
    if (!ena_rst_n) begin
      ena_q1 <= 1'b0;
      en_a   <= 1'b0;
    end else begin
      ena_q1 <= 1'b1;
      en_a   <= ena_q1;
    end

  // ---- weights (combinational) -----------------------------------------------------------
  // Widths follow the values (see scripts/gen_decoder_tables.py for the scales).
  logic signed [14:0] c_t, s_t;          // cos, sin x 2^13
  logic signed [11:0] tan_t;             // tan(delta) x 2^13
  logic        [8:0]  secm1_t;           // (1/cos(delta) - 1) x 2^14
  logic        [12:0] gi_t, gq_t;        // A x 10^(+-g/40) x 2^7
  assign c_t     = cos_tab(phase);
  assign s_t     = sin_tab(phase);
  assign tan_t   = tan_tab(skew_trim);
  assign secm1_t = secm1_tab(skew_trim);
  assign gi_t    = gain_i_tab(gain_trim);
  assign gq_t    = gain_q_tab(gain_trim);

  // I: x = cos + sin x tan, scale 2^26, |x| < 1.19 x 2^26; truncated to scale 2^13
  // (|xi| <= 9750); times the I gain, scale 2^20 (|pi| < 7.7e7 < 2^27).
  logic signed [26:0] st_prod;
  logic signed [27:0] xi_full;
  logic signed [14:0] xi;
  logic signed [27:0] pi_full;
  assign st_prod = s_t * tan_t;
  assign xi_full = $signed({c_t, 13'd0}) + st_prod;
  assign xi      = xi_full[27:13];
  assign pi_full = xi * $signed({1'b0, gi_t});

  // Q: y = sin / cos(delta) = sin + sin x (1/cos - 1), scale 2^27; truncated to scale 2^13
  // (|yq| <= 8332); times the Q gain, scale 2^20.
  logic signed [24:0] ss_prod;
  logic signed [28:0] yq_full;
  logic signed [14:0] yq;
  logic signed [27:0] pq_full;
  assign ss_prod = s_t * $signed({1'b0, secm1_t});
  assign yq_full = $signed({s_t, 14'd0}) + ss_prod;
  assign yq      = yq_full[28:14];
  assign pq_full = yq * $signed({1'b0, gq_t});

  // sign and magnitude, rounded half away from zero, clamped at 63
  localparam int SH = F_TRIG + F_GAIN;   // 20
  function automatic logic [6:0] to_sm(input logic signed [27:0] p);
    logic [27:0] a;
    logic [7:0]  r;                       // |p| < 2^27: rounded magnitude < 2^7
    a = p[27] ? 28'(-p) : 28'(p);
    r = 8'((a + (28'd1 << (SH - 1))) >> SH);
    if (r > 8'd63) r = 8'd63;
    // a value that rounds to 0 gets sign 0 (no negative zero)
    to_sm = {p[27] && (r != 8'd0), r[5:0]};
  endfunction

  logic [6:0] smi_n, smq_n;    // {sign, magnitude}, normal mode
  assign smi_n = to_sm(pi_full);
  assign smq_n = to_sm(pq_full);

  logic [6:0] smi, smq;        // {sign, magnitude}, after the mode
  always_comb begin
    case (mode)
      MODE_NORMAL: begin
        smi = smi_n;
        smq = smq_n;
      end
      MODE_IONLY: begin
        smi = {1'b0, 6'(AMP)};
        smq = 7'd0;
      end
      MODE_QONLY: begin
        smi = 7'd0;
        smq = {1'b0, 6'(AMP)};
      end
      default: begin  // mute
        smi = 7'd0;
        smq = 7'd0;
      end
    endcase
  end

  // ---- weight registers (gated clk); load with en_a's edge and every edge after -----------
  always_ff @(posedge gclk or negedge rst_s)
    if (!rst_s) begin
      i_sign <= 1'b0;
      i_mag  <= 6'd0;
      q_sign <= 1'b0;
      q_mag  <= 6'd0;
    end else if (ena_q1) begin
      {i_sign, i_mag} <= smi;
      {q_sign, q_mag} <= smq;
    end

endmodule
