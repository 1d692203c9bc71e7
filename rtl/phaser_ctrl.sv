// phaser_ctrl: decoder of correctedphaser: phase state, trims and mode to the VGA weights.
`timescale 1ns / 1ps

module phaser_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [5:0] phase,          // theta = 5.625 deg x phase
    input  logic [4:0] gain_trim,      // g = 0.12 dB x code; -15..+15, -16 reads as -15
    input  logic [4:0] skew_trim,      // delta = 0.7 deg x code; -15..+15, -16 reads as -15
    input  logic [1:0] mode,
    output logic       i_sign,         // sign 1 means negative
    output logic [5:0] i_mag,
    output logic       q_sign,
    output logic [5:0] q_mag,
    output logic       en_a
);

`include "phaser_ctrl_tables.svh"

  // Normal mode (00), A = 55:
  //     wI = A * 10^(+g/40) * (cos(theta) + sin(theta) * tan(delta))
  //     wQ = A * 10^(-g/40) *  sin(theta) / cos(delta)
  // each rounded half away from zero, split into sign and magnitude, the magnitude clamped at 63.
  // I-only (01) gives (+A, 0), Q-only (10) (0, +A), both untrimmed; mute (11) gives (0, 0).
  // Trim codes are five-bit two's complement; -16 is resolved in the generated tables.
  localparam logic [1:0] MODE_NORMAL = 2'b00;
  localparam logic [1:0] MODE_IONLY  = 2'b01;
  localparam logic [1:0] MODE_QONLY  = 2'b10;

  // ---- reset synchroniser (free clk) ----------------------------------------------------
  // Only four flops run on the free clk: these two and gen_q1, gen_q2; everything else is on gclk.
  // rst_n low clears every flop at once (these directly, the others through rst_s, which follows
  // rst_n low without a clock): all outputs 0. rst_s is released on the second clk rising edge after
  // rst_n rises; with en high then, gen_q1 rises on edge 3, gen_q2 on 4, ena_q1 and the input stage
  // load on 5, and en_a and the weights leave their reset values together on edge 6 (R5).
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
  // Changes only just after clk rising edges. en rises: gen_q1 on the first edge that sees it (may
  // be metastable, resolved by the second), gen_q2 on the second. en falls: gen_q1 falls on the next
  // edge and gen_q2 on the one after; if clk is stopped, on its first two edges when it restarts.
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
  // gen_q2 changes only just after clk rising edges and the latch is shut while clk is high, so
  // gclk carries only whole clk high pulses: no glitch, no runt pulse. No reset of its own: under
  // reset gen_q2 is 0 and the latch takes it in the first clk-low phase. After en falls, the at most
  // two gclk edges that still pass change no output; from then on no flop changes while en is low.
  logic gate_l, gclk;
  always_latch
    if (!clk) gate_l <= gen_q2;
  assign gclk = clk & gate_l;

  // ---- en_a synchroniser (gated clk), cleared at once by en low --------------------------
  // The clear is (rst_s & en) low. always_comb (not assign) runs once at time zero after the
  // flops' processes have started, so a simulation also sees the clear when en is low from the
  // start (with an assign the x-to-0 event can come before the flops wait for it: en_a x).
  // en rises: ena_q1 = 1 on the first gclk edge (the third clk edge), en_a and the weights on the
  // fourth, 30..40 ns after en at 100 MHz. If en was low so briefly that the gate never shut, the
  // clear's release is asynchronous to a running gclk: ena_q1 may go metastable for one cycle (en_a
  // samples it a cycle later), and the weights may load early or partly on that edge while en_a is
  // still 0; they load again, fully, on the edge on which en_a rises.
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

  // ---- input stage (gated clk): the phase's table outputs and the trim coefficients -------
  // Registered so that the weight registers see ONE multiplier depth between two registers
  // (the inputs' 2 ns budget, the tables and the trim products end here). Loads on every gclk
  // edge, whatever ena_q1: from the first gclk edge of a wake-up (edge 3) on, one edge before
  // the weights first load from it. Cleared by rst_s. Latency: inputs in place before gclk edge n
  // are taken here on edge n and reach the outputs on edge n+1, all of one state on that one edge.
  // The mode is folded in here, so that the weight stage has no mode multiplexer (d = delta):
  //   mode        cos_q       sin_q       ki1_q          ki2_q                kq_q
  //   00 normal   cos(theta)  sin(theta)  A 10^(+g/40)   A 10^(+g/40) tan(d)  A 10^(-g/40) / cos(d)
  //   01 I-only   1           0           A              0                    A
  //   10 Q-only   0           1           A              0                    A
  //   11 mute     0           0           A              0                    A
  // so that wI = ki1 cos + ki2 sin and wQ = kq sin give (+A, 0), (0, +A) and (0, 0) exactly in
  // modes 01, 10 and 11. Widths follow the values (scales in scripts/gen_decoder_tables.py):
  logic signed [14:0] c_t, s_t;          // cos, sin x 2^13 (table)
  logic        [13:0] gi_t, gq_t;        // A x 10^(+-g/40) x 2^8 (table), <= 15617
  logic signed [10:0] tan_t;             // tan(delta) x 2^12 (table), |tan_t| <= 759
  logic        [12:0] sec_t;             // 1 / cos(delta) x 2^12 (table), <= 4166
  assign c_t   = cos_tab(phase);
  assign s_t   = sin_tab(phase);
  assign gi_t  = gain_i_tab(gain_trim);
  assign gq_t  = gain_q_tab(gain_trim);
  assign tan_t = tan_tab(skew_trim);
  assign sec_t = sec_tab(skew_trim);

  localparam logic signed [14:0] ONE_TRIG = 15'sd1 <<< F_TRIG;   // 1.0 at the cos/sin scale
  localparam logic        [13:0] A_GAIN   = 14'(AMP << F_GAIN);  // A at the gain scale
  localparam logic        [12:0] ONE_SEC  = 13'd1 << F_SEC;      // 1.0 at the 1/cos scale

  logic signed [14:0] c_m, s_m;
  logic        [13:0] gi_m, gq_m;
  logic signed [10:0] tan_m;
  logic        [12:0] sec_m;
  always_comb begin
    c_m   = (mode == MODE_NORMAL) ? c_t : (mode == MODE_IONLY) ? ONE_TRIG : 15'sd0;
    s_m   = (mode == MODE_NORMAL) ? s_t : (mode == MODE_QONLY) ? ONE_TRIG : 15'sd0;
    gi_m  = (mode == MODE_NORMAL) ? gi_t : A_GAIN;
    tan_m = (mode == MODE_NORMAL) ? tan_t : 11'sd0;
    gq_m  = (mode == MODE_NORMAL) ? gq_t : A_GAIN;
    sec_m = (mode == MODE_NORMAL) ? sec_t : ONE_SEC;
  end

  // The trim products, truncated to the gain scale 2^8 (floor; at most 2^-8 low, which moves a
  // weight by less than 0.004 LSB): |A 10^(g/40) tan(d)| <= 11.3 (|ki2| <= 2894, 13-bit signed),
  // A 10^(-g/40) / cos(d) <= 62.1 (kq <= 15883, 14-bit unsigned).
  logic signed [25:0] ki2_full;          // scale 2^20
  logic        [26:0] kq_full;           // scale 2^20
  assign ki2_full = $signed({1'b0, gi_m}) * tan_m;
  assign kq_full  = gq_m * sec_m;

  logic signed [14:0] cos_q, sin_q;
  logic        [13:0] ki1_q, kq_q;
  logic signed [12:0] ki2_q;
  always_ff @(posedge gclk or negedge rst_s)
    if (!rst_s) begin
      cos_q <= '0;
      sin_q <= '0;
      ki1_q <= '0;
      ki2_q <= '0;
      kq_q  <= '0;
    end else begin
      cos_q <= c_m;
      sin_q <= s_m;
      ki1_q <= gi_m;
      ki2_q <= 13'(ki2_full >>> F_TAN);
      kq_q  <= 14'(kq_full >> F_SEC);
    end

  // ---- weight stage: two multipliers in parallel, an adder, the rounding -----------------
  // Scale 2^21 (gain 2^8 x cos/sin 2^13). |pi|, |pq| <= 62.1 x 2^21 < 2^27: 28-bit signed
  // (scripts/gen_decoder_tables.py checks the bound over every state and trim pair).
  logic signed [27:0] pi_full, pq_full;
  assign pi_full = 28'($signed({1'b0, ki1_q}) * cos_q) + 28'(ki2_q * sin_q);
  assign pq_full = 28'($signed({1'b0, kq_q}) * sin_q);

  // sign and magnitude, rounded half away from zero, clamped at 63. |p| is taken as p XOR its
  // sign plus the sign (one's complement plus one), and that "+ sign" rides on the rounding
  // constant's add: r = (p ^ s + 2^(SH-1) + s) >> SH, one carry chain.
  localparam int SH = F_TRIG + F_GAIN;   // 21
  function automatic logic [6:0] to_sm(input logic signed [27:0] p);
    logic [26:0] a1;                      // |p| - sign: p, or ~p for p < 0
    logic [27:0] a;
    logic [6:0]  r;                       // |p| < 2^27: rounded magnitude <= 64
    a1 = p[27] ? ~p[26:0] : p[26:0];
    a  = {1'b0, a1} + (28'd1 << (SH - 1)) + 28'(p[27]);
    r  = a[27:SH];
    if (r > 7'd63) r = 7'd63;
    // a value that rounds to 0 gets sign 0 (no negative zero)
    to_sm = {p[27] && (r != 7'd0), r[5:0]};
  endfunction

  logic [6:0] smi, smq;        // {sign, magnitude}
  assign smi = to_sm(pi_full);
  assign smq = to_sm(pq_full);

  // ---- weight registers (gated clk); load with en_a's edge and every edge after -----------
  // They load while ena_q1 = 1, so they are valid from en_a's rising edge on, never later, with the
  // inputs as they stood one edge before: those set before en rises or up to two clk periods (less
  // the setup time) after it. When en falls they stop loading at once and hold their last values.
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
