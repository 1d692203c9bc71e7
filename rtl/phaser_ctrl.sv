// phaser_ctrl: decoder of correctedphaser: phase state, trims and mode to the VGA weights.
`timescale 1ns / 1ps

module phaser_ctrl (
    input  logic       clk,
    input  logic       rst_n,          // from the always-on side: rst_n & pgood & en (X4)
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

  // The decoder sits on its own rail, switched off with en (architecture, "Sleep and the decoder's
  // supply"): it leaves every power-up through reset, so no flop here keeps anything across a
  // sleep, and no clock gate is needed (no cell is powered in sleep).

  // ---- reset synchroniser ---------------------------------------------------------------------
  // rst_n low clears every output and control flop at once (these directly, the others through
  // rst_s, which follows rst_n low without a clock). rst_s is released on the second clk rising
  // edge after rst_n rises; the input stage loads on every edge, ena_q1 rises on edge 3 and en_a
  // and the weights leave their reset values together on edge 4 (R5). rst_n_i is rst_n itself;
  // always_comb only makes a simulation see a reset that is low from time zero.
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

  // ---- en_a, cleared at once by en low ----------------------------------------------------------
  // The clear is (rst_s & en) low (always_comb: a simulation also sees the clear when en is low
  // from the start). en_a rises on the second edge after the clear's release.
  logic ena_rst_n, ena_q1;
  always_comb ena_rst_n = rst_s & en;
  always_ff @(posedge clk or negedge ena_rst_n)
    if (!ena_rst_n) begin
      ena_q1 <= 1'b0;
      en_a   <= 1'b0;
    end else begin
      ena_q1 <= 1'b1;
      en_a   <= ena_q1;
    end

  // ---- trim coefficients, combinational from the held codes (X3) --------------------------------
  // The host writes the codes once; forming them here from the pins on every power-up keeps the
  // part trimmed after any number of sleeps. d = delta:
  //   d1 = A (10^(+g/40) - 1)                 the I gain's correction, on |cos|
  //   k2 = A 10^(+g/40) |tan(d)| = tt + tt h   the skew term, on |sin|, sign of d
  //   dq = A (10^(-g/40) / cos(d) - 1) = dq0 + sg + dq0 sig   the Q gain's correction, on |sin|
  // Scales in scripts/gen_decoder_tables.py, which checks every width over every trim pair.
  logic signed [W_D-1:0]  d1_c, dq0_c;
  logic        [W_TT-1:0] tt_c;
  logic signed [W_H-1:0]  h_c;
  logic        [W_SG-1:0] sg_c;
  logic        [W_SIG-1:0] sig_c;
  assign d1_c  = d1_tab(gain_trim);
  assign h_c   = h_tab(gain_trim);
  assign dq0_c = dq0_tab(gain_trim);
  assign tt_c  = tt_tab(skew_trim);
  assign sg_c  = sg_tab(skew_trim);
  assign sig_c = sig_tab(skew_trim);

  // tt h: |tt h| <= 1.13 at 2^F_D; dq0 sig: |dq0| cut to 2^(F_D-F_SC), <= 0.10 at 2^F_D; each
  // rounded half up ((x + half) >>> n)
  logic signed [W_TT+W_H:0] tth;
  logic signed [W_D+W_SIG-F_SC:0] dqs;
  logic signed [W_D-F_SC:0] dq0_cut;
  assign tth     = $signed({1'b0, tt_c}) * h_c;
  assign dq0_cut = (W_D-F_SC+1)'((dq0_c + (1 <<< (F_SC - 1))) >>> F_SC);
  assign dqs     = dq0_cut * $signed({1'b0, sig_c});

  logic        [W_K2-1:0] k2_c;
  logic signed [W_DQ-1:0] dq_c;
  assign k2_c = W_K2'($signed({1'b0, tt_c}) + ((tth + (1 <<< (F_H - 1))) >>> F_H));
  assign dq_c = W_DQ'(dq0_c + $signed({1'b0, sg_c}) + ((dqs + (1 <<< (F_S - F_SC - 1))) >>> (F_S - F_SC)));

  // ---- input stage: phase, mode and the coefficients, registered on every edge ------------------
  // No reset: loaded on every clk edge, during reset too, so they hold the pins' values before
  // the weights first load from them (the outputs are reset; these never reach a pin unloaded).
  // Latency: inputs in place before edge n are taken here on edge n and reach the outputs on edge
  // n+1, all of one state on that one edge.
  logic [5:0]             phase_q;
  logic [1:0]             mode_q;
  logic signed [W_D-1:0]  d1_q;
  logic        [W_K2-1:0] k2_q;
  logic                   k2neg_q;       // delta < 0
  logic signed [W_DQ-1:0] dq_q;
  always_ff @(posedge clk) begin
    phase_q <= phase;
    mode_q  <= mode;
    d1_q    <= d1_c;
    k2_q    <= k2_c;
    k2neg_q <= skew_trim[4];
    dq_q    <= dq_c;
  end

  // ---- weight stage: the quarter wave, three narrow products, two adds, the rounding ------------
  // theta in quadrant quad at index i: |cos| = quarter(j), |sin| = quarter(16 - j), j = i in the
  // even quadrants and 16 - i in the odd ones; cos < 0 in quadrants 1 and 2, sin < 0 in 2 and 3.
  logic [1:0] quad;
  logic [4:0] j, k;
  assign quad = phase_q[5:4];
  assign j = quad[0] ? 5'd16 - {1'b0, phase_q[3:0]} : {1'b0, phase_q[3:0]};
  assign k = 5'd16 - j;

  logic [W_C-1:0] cj, ck;                // c, s at 2^F_C
  logic [W_T-1:0] tj, tk;                // A c, A s at 2^F_T
  assign cj = c_tab(j);
  assign ck = c_tab(k);
  assign tj = t_tab(j);
  assign tk = t_tab(k);

  // products at 2^(F_D+F_C), rounded to 2^F_T
  localparam int SP = F_D + F_C - F_T;
  logic signed [W_D+W_C:0] p1_f, p3_f;
  logic        [W_K2+W_C-1:0] p2_f;
  logic signed [W_P-1:0] p1, p3;
  logic        [W_P-1:0] p2;
  assign p1_f = d1_q * $signed({1'b0, cj});
  assign p2_f = k2_q * ck;
  assign p3_f = dq_q * $signed({1'b0, ck});
  assign p1 = W_P'((p1_f + (1 <<< (SP - 1))) >>> SP);
  assign p2 = W_P'((p2_f + (1 << (SP - 1))) >> SP);
  assign p3 = W_P'((p3_f + (1 <<< (SP - 1))) >>> SP);

  // |kI1 cos| = A c + d1 c and |kI2 sin| = k2 s, each >= 0; wI is their signed sum. |wQ| = A s +
  // dq s. Magnitudes before rounding <= 63 x 2^F_T < 2^14, at 2^F_T.
  logic        sa, ss, sb;
  logic [W_T:0] a, b, qm, im;
  logic        isg;
  assign sa = (quad == 2'd1) || (quad == 2'd2);
  assign ss = quad[1];
  assign sb = ss ^ k2neg_q;
  assign a  = (W_T+1)'($signed({2'b0, tj}) + p1);
  assign b  = (W_T+1)'(p2);
  assign qm = (W_T+1)'($signed({2'b0, tk}) + p3);
  always_comb begin
    if (sa == sb) begin
      im  = a + b;
      isg = sa;
    end else if (a >= b) begin
      im  = a - b;
      isg = sa;
    end else begin
      im  = b - a;
      isg = sb;
    end
  end

  // rounded half away from zero (the magnitude half up), clamped at 63; a weight that rounds to 0
  // gets sign 0 (no negative zero)
  function automatic logic [6:0] to_sm(input logic s, input logic [W_T:0] m);
    logic [W_T:0] r;
    r = (m + (1 << (F_T - 1))) >> F_T;
    if (r > 63) r = 63;
    to_sm = {s && (r != 0), r[5:0]};
  endfunction

  logic [6:0] smi_n, smq_n, smi, smq;    // {sign, magnitude}
  assign smi_n = to_sm(isg, im);
  assign smq_n = to_sm(ss, qm);
  always_comb
    case (mode_q)
      MODE_NORMAL: begin smi = smi_n;          smq = smq_n;         end
      MODE_IONLY:  begin smi = 7'(AMP);        smq = 7'd0;          end
      MODE_QONLY:  begin smi = 7'd0;           smq = 7'(AMP);       end
      default:     begin smi = 7'd0;           smq = 7'd0;          end
    endcase

  // ---- weight registers; load with en_a's edge and every edge after ----------------------------
  // They load while ena_q1 = 1, so they are valid from en_a's rising edge on, with the inputs as
  // they stood one edge before. When en falls they stop loading at once and hold their values.
  always_ff @(posedge clk or negedge rst_s)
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
