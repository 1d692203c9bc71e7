// decoder_gl: the routed decoder's gate-level netlist against its RTL, on one stimulus (W6).
`timescale 1ns / 1ps

module decoder_gl;
  localparam real T_CLK = 10.0;           // 100 MHz, the SDC's clock
  localparam real T_CMP = 9.0;            // outputs compared 9 ns after each rising edge
  localparam int  TRIM_HOLD = 4;          // a trim code is held at least 4 periods after a change
  localparam int  N_RANDOM = 6000;        // periods of the random sequence
  localparam int  N_SHOW = 20;            // mismatches printed in full

  logic       clk = 1'b0, rst_n = 1'b0, en = 1'b0;
  logic [5:0] phase = '0;
  logic [4:0] gain_trim = '0, skew_trim = '0;
  logic [1:0] mode = 2'b00;
  logic       r_i_sign, r_q_sign, r_en_a, g_i_sign, g_q_sign, g_en_a;
  logic [5:0] r_i_mag, r_q_mag, g_i_mag, g_q_mag;

  phaser_ctrl rtl (.clk, .rst_n, .en, .phase, .gain_trim, .skew_trim, .mode, .i_sign(r_i_sign),
                   .i_mag(r_i_mag), .q_sign(r_q_sign), .q_mag(r_q_mag), .en_a(r_en_a));
  phaser_ctrl_gl gl (.clk, .rst_n, .en, .phase, .gain_trim, .skew_trim, .mode, .i_sign(g_i_sign),
                     .i_mag(g_i_mag), .q_sign(g_q_sign), .q_mag(g_q_mag), .en_a(g_en_a));

  // the routed netlist (renamed phaser_ctrl_gl by tb/run_decoder_gl.sh) with OpenROAD's SDF: the
  // kit's cell models have zero delays, and flops on different levels of a buffered clock tree
  // would then race
  string sdf;
  initial begin
    if (!$value$plusargs("sdf=%s", sdf)) $fatal(1, "decoder_gl: no +sdf=FILE given");
    $sdf_annotate(sdf, gl);
  end

  always #(T_CLK / 2) clk = ~clk;         // first rising edge at 5 ns

  // ---- comparison --------------------------------------------------------------------------
  // Once per period, T_CMP after the rising edge, every output: the trim codes are registered
  // beside the phase and reach the weights on the same two edges (no multicycle path), so the
  // weights are compared in every period too, trim changes included (cmp_w stays 1; the trims
  // are still held TRIM_HOLD periods, as a host writes them). An x or z on a routed output is a
  // mismatch whatever the RTL shows.
  int  edge_n = 0, trim_edge = -100;      // rising edges so far; the edge after which trims moved
  realtime t_edge = 0.0;                  // the last rising edge
  bit  armed = 1'b0, cmp_w;
  int  cycles = 0, weight_cycles = 0, mismatches = 0, en_a_rises = 0, weight_loads = 0;
  always @(posedge clk) begin
    edge_n++;
    t_edge = $realtime;
    cmp_w = 1'b1;
    #(T_CMP);
    if (armed) compare();
  end

  task automatic compare();
    logic [13:0] rw, gw;
    bit bad;
    string note;
    rw = {r_i_sign, r_i_mag, r_q_sign, r_q_mag};
    gw = {g_i_sign, g_i_mag, g_q_sign, g_q_mag};
    bad = (g_en_a !== r_en_a) || ((^g_en_a) === 1'bx);
    if (cmp_w) bad = bad || (gw !== rw) || ((^gw) === 1'bx);
    cycles++;
    if (cmp_w) weight_cycles++;
    if (bad) begin
      mismatches++;
      if (cmp_w) note = "";
      else note = ", weights not compared";
      if (mismatches <= N_SHOW)
        $display("MISMATCH at %0t (edge %0d%s): rtl en_a %b w %b %b %b %b / gl en_a %b w %b %b %b %b",
                 $time, edge_n, note, r_en_a, r_i_sign, r_i_mag,
                 r_q_sign, r_q_mag, g_en_a, g_i_sign, g_i_mag, g_q_sign, g_q_mag);
    end
  endtask

  always @(posedge r_en_a) en_a_rises++;
  always @(r_i_mag or r_q_mag) if (armed && (r_i_mag != 0 || r_q_mag != 0)) weight_loads++;

  // ---- stimulus ----------------------------------------------------------------------------
  // phase, trims and mode change 0.5 to 2.0 ns after a rising edge (the SDC's input delays). en
  // and rst_n, asynchronous, change 3.0 to 6.0 ns after it, away from the clock tree's edges at
  // the flops (0.4 to 0.8 ns late in the routed block): the release of ena_q1's clear by en is
  // asynchronous to a running gclk (a one-period en low leaves the gate open), and a release
  // within the tree's delay would fall on different edges in the two views.
  int seed = 20251223;                    // fixed seed
  function automatic int rnd(input int n);  // 0 .. n-1
    int r;
    r = $random(seed);
    return (r < 0 ? -r : r) % n;
  endfunction

  // n rising edges on, then into the input window after the last
  task automatic tick(input int n = 1);
    repeat (n) @(posedge clk);
    #(0.5 + 0.1 * rnd(16));
  endtask

  // en and rst_n: into the asynchronous window of this period, if not there yet
  task automatic async_window();
    if ($realtime - t_edge < 3.0) #(t_edge + 3.0 + 0.1 * rnd(31) - $realtime);
  endtask
  task automatic set_en(input logic v);
    async_window();
    en = v;
  endtask
  task automatic set_rst_n(input logic v);
    async_window();
    rst_n = v;
  endtask

  // trims: waits until the last change has been held TRIM_HOLD periods, then sets both
  task automatic trims(input logic [4:0] g, input logic [4:0] s);
    if (g === gain_trim && s === skew_trim) return;
    while (edge_n - trim_edge < TRIM_HOLD) tick();
    gain_trim = g;
    skew_trim = s;
    trim_edge = edge_n;
  endtask

  // two's complement trim extremes and the codes beside zero (-16 reads as -15)
  logic [4:0] tx[6] = '{5'h10, 5'h11, 5'h1f, 5'h00, 5'h01, 5'h0f};

  int low_n, rst_n_low, n_en_low;
  initial begin
    // 1: reset from time zero with en low and every input known; released with en low
    #0.001 armed = 1'b1;
    tick(4);
    set_rst_n(1'b1);
    tick(6);
    // 2: wake, and every phase in normal mode, untrimmed, one a period
    set_en(1'b1);
    tick(8);
    for (int p = 0; p < 64; p++) begin
      phase = 6'(p);
      tick();
    end
    // 3: each mode over a spread of phases, phase and mode changing together too
    for (int m = 0; m < 4; m++) begin
      mode = 2'(m);
      for (int k = 0; k < 16; k++) begin
        phase = 6'(k * 13 + m);
        tick();
      end
    end
    for (int k = 0; k < 32; k++) begin
      mode = 2'(rnd(4));
      phase = 6'(rnd(64));
      tick();
    end
    mode = 2'b00;
    // 4: every pair of trim extremes, each held 8 periods under changing phases, then the modes
    foreach (tx[a]) foreach (tx[b]) begin
      trims(tx[a], tx[b]);
      for (int k = 0; k < 8; k++) begin
        phase = 6'(k * 8 + a + b);
        tick();
      end
    end
    for (int m = 1; m < 4; m++) begin
      trims(tx[m], tx[5 - m]);
      mode = 2'(m);
      tick(6);
    end
    mode = 2'b00;
    trims(5'h00, 5'h00);
    tick(4);
    // 5: en low for 1 to 12 periods, then high for 1 to 12 periods; phase, mode and trims
    // changed while en is low
    for (int lo = 1; lo <= 12; lo++) begin
      set_en(1'b0);
      tick();
      phase = 6'(rnd(64));
      if (lo % 3 == 0) trims(5'(rnd(32)), 5'(rnd(32)));
      if (lo % 4 == 0) mode = 2'(rnd(4));
      if (lo > 1) tick(lo - 1);
      set_en(1'b1);
      for (int k = 0; k < 13 - lo; k++) begin
        tick();
        phase = 6'(rnd(64));
      end
    end
    mode = 2'b00;
    tick(8);
    // 6: reset while awake, while asleep, and released with en high or low
    set_rst_n(1'b0);
    tick(2);
    set_rst_n(1'b1);
    tick(10);
    set_en(1'b0);
    tick(3);
    set_rst_n(1'b0);
    tick(1);
    set_rst_n(1'b1);
    tick(3);
    set_en(1'b1);
    tick(10);
    set_rst_n(1'b0);
    set_en(1'b0);
    tick(3);
    set_en(1'b1);
    tick(2);
    set_rst_n(1'b1);
    tick(12);

    // 7: random: each period the phase (p 0.6), the mode (0.08), a trim (0.2, once held), en
    // (0.03, low for 1 to 12 periods) and reset (0.005, low for 1 to 3 periods) may change
    low_n = 0;
    rst_n_low = 0;
    n_en_low = 0;
    for (int k = 0; k < N_RANDOM; k++) begin
      if (rnd(10) < 6) phase = 6'(rnd(64));
      if (rnd(100) < 8) mode = 2'(rnd(4));
      if (rnd(10) < 2 && edge_n - trim_edge >= TRIM_HOLD + rnd(8))
        case (rnd(3))
          0: trims(5'(rnd(32)), skew_trim);
          1: trims(gain_trim, 5'(rnd(32)));
          default: trims(5'(rnd(32)), 5'(rnd(32)));
        endcase
      if (low_n > 0) begin
        low_n--;
        if (low_n == 0) set_en(1'b1);
      end else if (rnd(100) < 3) begin
        set_en(1'b0);
        low_n = 1 + rnd(12);
        n_en_low++;
      end
      if (rst_n_low > 0) begin
        rst_n_low--;
        if (rst_n_low == 0) set_rst_n(1'b1);
      end else if (rnd(1000) < 5) begin
        set_rst_n(1'b0);
        rst_n_low = 1 + rnd(3);
      end
      tick();
    end
    set_en(1'b1);
    set_rst_n(1'b1);
    tick(10);

    $display("cycles_compared = %0d", cycles);
    $display("weight_cycles_compared = %0d", weight_cycles);
    $display("en_a_rises = %0d", en_a_rises);
    $display("weight_loads = %0d", weight_loads);
    $display("en_low_runs = %0d", n_en_low);
    // a sequence that compared nothing, or never woke the decoder, could not run
    if (cycles == 0 || weight_cycles == 0 || en_a_rises == 0 || weight_loads == 0)
      $fatal(1, "decoder_gl: nothing compared (cycles %0d, weight cycles %0d, en_a rises %0d, weight loads %0d)",
             cycles, weight_cycles, en_a_rises, weight_loads);
    $display("mismatches = %0d", mismatches);  // judged: row decoder_gate_level, max 0
    $finish;
  end
endmodule
