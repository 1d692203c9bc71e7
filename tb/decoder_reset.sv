// decoder_reset: reset test of the decoder phaser_ctrl in Icarus (R5).
`timescale 1ns / 1ps

`include "phaser_ctrl_power.svh"

module decoder_reset;
  logic       clk, rst_n, en;          // x until driven, as the pins before anything drives them
  logic [5:0] phase;
  logic [4:0] gain_trim, skew_trim;
  logic [1:0] mode;
  logic       i_sign, q_sign, en_a;
  logic [5:0] i_mag, q_mag;

  phaser_ctrl dut (.*);

  // clock: x until clk_on, then 100 MHz; clk_run = 0 stops it low
  bit clk_on = 1'b0, clk_run = 1'b1;
  initial begin
    wait (clk_on);
    clk = 1'b0;
    forever begin
      #5;
      if (clk_run || clk) clk = ~clk;
    end
  end

  // ---- sampling ----------------------------------------------------------------------------
  // From the rail's first rise on, a sample at which any output bit is x or z counts in
  // unknown_outputs, except while the rail is off: a dead decoder's outputs are x by nature and
  // the always-on isolation holds them off the chain. Samples: just after every clk edge, every
  // 1 ns (also while the clock is stopped), and at every change of an output.
  bit armed = 1'b0;                     // the rail is up (set at each rail-on, cleared at rail-off)
  int power_ups = 0;
  int samples = 0, unknown_outputs = 0, en_a_rises = 0, weight_loads = 0;

  function automatic bit unknown();
    // reduction XOR: $isunknown of a concatenation misbehaves in Icarus 13
    return (^{i_sign, i_mag, q_sign, q_mag, en_a}) === 1'bx;
  endfunction

  task automatic sample(input string where);
    if (!armed) return;
    samples++;
    if (unknown()) begin
      unknown_outputs++;
      if (unknown_outputs <= 20)
        $display("UNKNOWN at %0t (%s): i %b %b q %b %b en_a %b", $time, where, i_sign, i_mag,
                 q_sign, q_mag, en_a);
    end
  endtask

  always @(posedge clk) #0.001 sample("clk rise");
  always @(negedge clk) #0.001 sample("clk fall");
  initial forever #1 sample("grid");
  always @(i_sign or i_mag or q_sign or q_mag or en_a) sample("output change");

  always @(posedge en_a) en_a_rises++;
  always @(i_mag or q_mag) if (armed && (i_mag != 0 || q_mag != 0)) weight_loads++;

  // ---- stimulus helpers --------------------------------------------------------------------
  int seed = 20240611;                  // fixed seed

  function automatic int rnd(input int n);  // 0 .. n-1
    int r;
    r = $random(seed);
    return (r < 0 ? -r : r) % n;
  endfunction

  task automatic random_data(input bit with_mode);
    phase = 6'(rnd(64));
    gain_trim = 5'(rnd(32));
    skew_trim = 5'(rnd(32));
    if (with_mode) mode = 2'(rnd(4));
  endtask

  task automatic data_x();
    phase = 'x;
    gain_trim = 'x;
    skew_trim = 'x;
    mode = 'x;
  endtask

  // wait a random time within a clk period, 0.5 .. 9.5 ns in 0.5 ns steps
  task automatic jitter();
    #(0.5 * (1 + rnd(19)));
  endtask

  // ---- the rail (architecture, "Sleep and the decoder's supply") ------------------------------
  // The always-on side drives this bench's rst_n as rst_n & pgood & en: low from before the rail
  // rises until pgood. rail_off: every flop x; rail_on: the rail up with the reset still held.
  task automatic rail_off();
    armed = 1'b0;
    `PHASER_CTRL_RAIL_OFF(dut)
  endtask
  task automatic rail_on();
    `PHASER_CTRL_RAIL_ON(dut)
    power_ups++;
    #0.001 armed = 1'b1;
  endtask

  // a sleep and a wake-up: en and the reset fall together (the always-on side), the rail goes
  // off; the host changes data; en rises, the rail ramps for ramp_ns, pgood comes pg_ns later and
  // releases the reset
  task automatic sleep_wake(input int ramp_ns, input int pg_ns, input bit stop_clk);
    jitter();
    en = 1'b0;
    rst_n = 1'b0;
    #(1 + rnd(20)) rail_off();
    repeat (1 + rnd(4)) begin
      @(posedge clk);
      jitter();
      random_data(1);
    end
    if (stop_clk) begin
      @(negedge clk);
      clk_run = 1'b0;
    end
    jitter();
    en = 1'b1;
    #(ramp_ns) rail_on();
    #(pg_ns) rst_n = 1'b1;
    if (stop_clk) #(1 + rnd(15)) clk_run = 1'b1;
    repeat (8) begin
      @(posedge clk);
      jitter();
      random_data(0);
    end
  endtask

  // ---- sequence ----------------------------------------------------------------------------
  initial begin
    // 0: power-up: the rail off from time 0 (every flop x), every input x but the reset, which
    // the always-on side holds low; the rail comes up with the clock still x, then the clock runs
    rst_n = 1'b0;
    rail_off();
    #17 rail_on();

    // 1: reset with every input x but rst_n (already low), the clock started
    #2 rst_n = 1'b0;
    #1 clk_on = 1'b1;
    repeat (5) @(posedge clk);

    // 2: en low, data still x; then data driven
    jitter();
    en = 1'b0;
    repeat (3) @(posedge clk);
    jitter();
    random_data(1);
    repeat (2) @(posedge clk);

    // 3: reset released with en low; data changing, then x for a while
    jitter();
    rst_n = 1'b1;
    repeat (8) begin
      @(posedge clk);
      jitter();
      random_data(1);
    end
    data_x();
    repeat (6) @(posedge clk);
    jitter();
    mode = 2'b00;
    random_data(0);

    // 4: en rises; normal mode, new data every cycle
    jitter();
    en = 1'b1;
    repeat (30) begin
      @(posedge clk);
      jitter();
      random_data(0);
    end

    // 5: mode changes
    for (int k = 0; k < 40; k++) begin
      @(posedge clk);
      jitter();
      mode = 2'(k % 4);
      if (k % 3 == 0) random_data(0);
    end

    // 6: en toggling, short and long, at random times
    for (int k = 0; k < 40; k++) begin
      jitter();
      en = 1'b0;
      if (k % 2) #(1 + rnd(3));
      else repeat (1 + rnd(5)) @(posedge clk);
      jitter();
      en = 1'b1;
      repeat (rnd(8)) @(posedge clk);
      random_data(1);
    end

    // 7: clock stopped low, en toggled and data changed meanwhile, clock restarted
    @(negedge clk);
    clk_run = 1'b0;
    #13 en = 1'b0;
    #7 random_data(1);
    #11 en = 1'b1;
    #9 en = 1'b0;
    #20 clk_run = 1'b1;
    repeat (5) @(posedge clk);
    jitter();
    en = 1'b1;
    repeat (10) @(posedge clk);

    // 8: reset with en high between edges, released with en high; then a 2 ns glitch
    jitter();
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    jitter();
    rst_n = 1'b1;
    repeat (10) @(posedge clk);
    jitter();
    rst_n = 1'b0;
    #2 rst_n = 1'b1;
    repeat (10) @(posedge clk);

    // 9: reset applied and released with the clock stopped
    @(negedge clk);
    clk_run = 1'b0;
    #12 rst_n = 1'b0;
    #15 rst_n = 1'b1;
    #10 clk_run = 1'b1;
    repeat (10) @(posedge clk);

    // 10: random inputs at random times
    for (int k = 0; k < 2000; k++) begin
      jitter();
      case (rnd(16))
        0: en = ~en;
        1: begin rst_n = 1'b0; #(1 + rnd(30)); rst_n = 1'b1; end
        2, 3: mode = 2'(rnd(4));
        default: random_data(0);
      endcase
      @(posedge clk);
    end
    en = 1'b1;
    repeat (10) @(posedge clk);

    // 11: sleeps with the rail off and power-ups from a ramping rail, pgood at random times
    // against clk, one with the clock stopped across the ramp
    for (int k = 0; k < 24; k++) sleep_wake(5 + rnd(40), 1 + rnd(15), k == 7);
    repeat (10) @(posedge clk);

    $display("samples = %0d", samples);
    $display("power_ups = %0d", power_ups);
    $display("en_a_rises = %0d", en_a_rises);
    $display("weight_loads = %0d", weight_loads);
    // a sequence that tested nothing ends with $fatal: the bench could not run
    if (samples == 0 || en_a_rises == 0 || weight_loads == 0 || power_ups != 25)
      $fatal(1, "decoder_reset: the sequence did not exercise the decoder (samples %0d, en_a rises %0d, weight loads %0d, power-ups %0d)",
             samples, en_a_rises, weight_loads, power_ups);
    $display("unknown_outputs = %0d", unknown_outputs);  // judged: row decoder_reset, max 0
    $finish;
  end
endmodule
