// tb_phaser_ctrl: self-checking Icarus bench of the decoder phaser_ctrl.
`timescale 1ns / 1ps

module tb_phaser_ctrl;
  localparam real PI = 3.14159265358979323846;
  localparam int AMP = 55;

  logic       clk = 1'b0, rst_n, en = 1'b0;   // rst_n driven 0 at 0.5 ns
  logic [5:0] phase = '0;
  logic [4:0] gain_trim = '0, skew_trim = '0;
  logic [1:0] mode = 2'b00;
  logic       i_sign, q_sign, en_a;
  logic [5:0] i_mag, q_mag;

  phaser_ctrl dut (.*);

  // 100 MHz clock that the bench can stop (it stops low)
  bit clk_run = 1'b1;
  initial forever begin
    #5;
    if (clk_run || clk) clk = ~clk;
  end

  int weights_failures = 0, reset_failures = 0, enable_failures = 0, latency_failures = 0;
  int off_by_one = 0, checked = 0;

  function automatic int trim_value(input logic [4:0] code);
    int v;
    v = (code >= 16) ? int'(code) - 32 : int'(code);
    return (v == -16) ? -15 : v;
  endfunction

  function automatic int round_clamp(input real w);
    int r;
    r = (w >= 0.0) ? int'($floor(w + 0.5)) : -int'($floor(-w + 0.5));
    if (r > 63) r = 63;
    if (r < -63) r = -63;
    return r;
  endfunction

  // x or z in any bit ($isunknown of a concatenation returns 1 in Icarus 13 for known values,
  // so the reduction XOR is used instead)
  function automatic bit unknown(input logic [14:0] v);
    return (^v) === 1'bx;
  endfunction

  function automatic int dut_w(input logic s, input logic [5:0] m);
    return s ? -int'(m) : int'(m);
  endfunction

  // expected (wI, wQ) for the inputs as they stand, by real-valued arithmetic here ($cos, $sin,
  // $tan), not from the decoder's tables; a weight is wrong when it differs by more than 1 LSB
  task automatic expected(output int ei, output int eq);
    real th, g, d, wi, wq;
    case (mode)
      2'b00: begin
        th = 5.625 * phase * PI / 180.0;
        g  = 0.12 * trim_value(gain_trim);
        d  = 0.7 * trim_value(skew_trim) * PI / 180.0;
        wi = AMP * $pow(10.0, g / 40.0) * ($cos(th) + $sin(th) * $tan(d));
        wq = AMP * $pow(10.0, -g / 40.0) * $sin(th) / $cos(d);
        ei = round_clamp(wi);
        eq = round_clamp(wq);
      end
      2'b01: begin ei = AMP; eq = 0; end
      2'b10: begin ei = 0; eq = AMP; end
      default: begin ei = 0; eq = 0; end
    endcase
  endtask

  // apply a state after a falling edge; the input stage takes it on the next rising edge and
  // the weights on the one after (the latency that rtl/phaser_ctrl.sv states): the outputs must
  // hold through the first edge and show the new state after the second
  task automatic check_state(input logic [1:0] m, input logic [5:0] p,
                             input logic [4:0] gt, input logic [4:0] st);
    int ei, eq, di, dq;
    logic [14:0] prev;
    @(negedge clk);
    prev = {i_sign, i_mag, q_sign, q_mag, en_a};
    mode = m; phase = p; gain_trim = gt; skew_trim = st;
    @(posedge clk);
    #1;
    if ({i_sign, i_mag, q_sign, q_mag, en_a} !== prev) begin
      latency_failures++;
      if (latency_failures <= 20)
        $display("FAIL latency mode=%b phase=%0d gt=%0d st=%0d: outputs moved on the first edge",
                 m, p, trim_value(gt), trim_value(st));
    end
    @(posedge clk);
    #1;
    expected(ei, eq);
    di = dut_w(i_sign, i_mag);
    dq = dut_w(q_sign, q_mag);
    checked++;
    if (unknown({i_sign, i_mag, q_sign, q_mag, en_a}) || en_a !== 1'b1 ||
        (di - ei) > 1 || (ei - di) > 1 || (dq - eq) > 1 || (eq - dq) > 1 ||
        (i_sign && i_mag == 0) || (q_sign && q_mag == 0)) begin
      weights_failures++;
      if (weights_failures <= 20)
        $display("FAIL weights mode=%b phase=%0d gt=%0d st=%0d: dut (%0d, %0d) expected (%0d, %0d) en_a=%b",
                 m, p, trim_value(gt), trim_value(st), di, dq, ei, eq, en_a);
    end else if (di != ei || dq != eq) off_by_one++;
  endtask

  // outputs must never be x/z once reset has been applied
  bit watch_x = 1'b0;
  always @(i_sign or i_mag or q_sign or q_mag or en_a or clk)
    if (watch_x && unknown({i_sign, i_mag, q_sign, q_mag, en_a})) begin
      reset_failures++;
      $display("FAIL reset: unknown output at %0t", $time);
    end

  // record the times at which outputs change
  bit watch_edges = 1'b0;
  realtime t_first = -1.0;
  int out_changes = 0, edge_failures = 0;
  always @(i_sign or i_mag or q_sign or q_mag or en_a)
    if (watch_edges) begin
      out_changes++;
      if (t_first < 0.0) t_first = $realtime;
      else if ($realtime != t_first) edge_failures++;
    end

  int clk_edges = 0;
  always @(posedge clk) clk_edges++;

  task automatic expect_outputs(input string what, input logic s_i, input int m_i,
                                input logic s_q, input int m_q, input logic e);
    if ({i_sign, i_mag, q_sign, q_mag, en_a} !== {s_i, 6'(m_i), s_q, 6'(m_q), e}) begin
      enable_failures++;
      $display("FAIL %s at %0t: outputs (%b %0d, %b %0d, en_a %b), expected (%b %0d, %b %0d, en_a %b)",
               what, $time, i_sign, i_mag, q_sign, q_mag, en_a, s_i, m_i, s_q, m_q, e);
    end
  endtask

  int k, n0;
  logic [14:0] held;

  initial begin
    // ---- reset: outputs 0, never unknown ------------------------------------------------
    #0.5 rst_n = 1'b0;
    #0.5;
    watch_x = 1'b1;
    if ({i_sign, i_mag, q_sign, q_mag, en_a} !== 15'd0) begin
      reset_failures++;
      $display("FAIL reset: outputs %b during reset", {i_sign, i_mag, q_sign, q_mag, en_a});
    end
    phase = 6'd8;
    en = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    if ({i_sign, i_mag, q_sign, q_mag, en_a} !== 15'd0) begin
      reset_failures++;
      $display("FAIL reset: outputs %b during reset, clk running", {i_sign, i_mag, q_sign, q_mag, en_a});
    end
    // release reset mid-cycle with en high: all outputs leave reset on one edge, the fourth
    @(negedge clk);
    #2 rst_n = 1'b1;
    watch_edges = 1'b1;
    n0 = clk_edges;
    @(posedge en_a);
    if (clk_edges - n0 != 4) begin
      reset_failures++;
      $display("FAIL reset: en_a rose on clk edge %0d after reset release, not 4", clk_edges - n0);
    end
    repeat (3) @(posedge clk);
    watch_edges = 1'b0;
    if (edge_failures != 0 || out_changes == 0) begin
      reset_failures++;
      $display("FAIL reset: outputs left reset on more than one edge (%0d changes)", out_changes);
    end
    expect_outputs("phase 8 after reset", 1'b0, 39, 1'b0, 39, 1'b1);

    // ---- weights: every phase at every trim pair, normal mode ----------------------------
    // codes 0..31, so -16 and +-15 are in
    for (int gt = 0; gt < 32; gt++)
      for (int st = 0; st < 32; st++)
        for (int p = 0; p < 64; p++)
          check_state(2'b00, 6'(p), 5'(gt), 5'(st));
    // I-only, Q-only, mute: untrimmed, whatever the phase and trims
    for (int m = 1; m < 4; m++)
      for (int p = 0; p < 64; p += 7)
        for (int t = 0; t < 32; t += 5)
          check_state(2'(m), 6'(p), 5'(t), 5'(31 - t));

    // ---- en falls with the clock stopped: en_a clears without a clock edge ----------------
    check_state(2'b00, 6'd8, 5'd0, 5'd0);
    @(negedge clk);
    clk_run = 1'b0;
    #20;
    en = 1'b0;
    #0.5;
    expect_outputs("en low, clk stopped", 1'b0, 39, 1'b0, 39, 1'b0);
    // inputs change while en is low and clk is stopped: nothing moves
    phase = 6'd40;
    #20;
    expect_outputs("en low, clk stopped, phase changed", 1'b0, 39, 1'b0, 39, 1'b0);
    // clock restarts with en still low: no output moves
    clk_run = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    held = {i_sign, i_mag, q_sign, q_mag, en_a};
    watch_edges = 1'b1;
    t_first = -1.0;
    out_changes = 0;
    for (k = 0; k < 20; k++) begin
      @(negedge clk);
      phase = 6'(k * 5);
      mode = 2'(k);
      gain_trim = 5'(k);
    end
    #1;
    watch_edges = 1'b0;
    if (out_changes != 0 || {i_sign, i_mag, q_sign, q_mag, en_a} !== held) begin
      enable_failures++;
      $display("FAIL enable: outputs changed %0d times while en was low", out_changes);
    end

    // ---- en rises: en_a on the second clk edge, weights right on that edge ---------------
    @(negedge clk);
    mode = 2'b00; phase = 6'd24; gain_trim = 5'd0; skew_trim = 5'd0;
    #2 en = 1'b1;
    n0 = clk_edges;
    watch_edges = 1'b1;
    t_first = -1.0;
    out_changes = 0;
    edge_failures = 0;
    @(posedge en_a);
    #0.001;
    if (clk_edges - n0 != 2) begin
      enable_failures++;
      $display("FAIL wake: en_a rose on clk edge %0d after en rose, not 2", clk_edges - n0);
    end
    // phase 24 = 135 deg: wI = -39, wQ = +39
    expect_outputs("wake at phase 24", 1'b1, 39, 1'b0, 39, 1'b1);
    repeat (2) @(posedge clk);
    watch_edges = 1'b0;
    if (edge_failures != 0) begin
      enable_failures++;
      $display("FAIL wake: outputs changed on more than one edge");
    end

    // ---- en falls with the clock running: en_a clears at once ----------------------------
    // en low for 2 ns between two clk edges: en_a comes back through ena_q1, on the second clk
    // edge, never earlier
    @(posedge clk);
    #3 en = 1'b0;
    #0.1;
    expect_outputs("en low, clk running", 1'b1, 39, 1'b0, 39, 1'b0);
    #2 en = 1'b1;
    n0 = clk_edges;
    @(posedge en_a);
    #0.001;
    if (clk_edges - n0 != 2) begin
      enable_failures++;
      $display("FAIL wake: en_a back on edge %0d after a short en low pulse, not 2", clk_edges - n0);
    end
    expect_outputs("after short en pulse", 1'b1, 39, 1'b0, 39, 1'b1);

    // ---- rst_n with the clock stopped clears every output at once -------------------------
    @(negedge clk);
    clk_run = 1'b0;
    #20 rst_n = 1'b0;
    #0.5;
    if ({i_sign, i_mag, q_sign, q_mag, en_a} !== 15'd0) begin
      reset_failures++;
      $display("FAIL reset: rst_n with clk stopped left %b", {i_sign, i_mag, q_sign, q_mag, en_a});
    end
    clk_run = 1'b1;
    repeat (3) @(posedge clk);

    $display("decoder_weights_checked = %0d", checked);
    $display("decoder_weights_off_by_one = %0d", off_by_one);
    $display("decoder_latency_failures = %0d", latency_failures);
    weights_failures += latency_failures;      // latency failures count as weight failures too
    $display("decoder_weights_failures = %0d", weights_failures);
    $display("decoder_reset_failures = %0d", reset_failures);
    $display("decoder_enable_failures = %0d", enable_failures);
    if (weights_failures + reset_failures + enable_failures != 0)
      $fatal(1, "tb_phaser_ctrl: %0d failures", weights_failures + reset_failures + enable_failures);
    $finish;
  end
endmodule
