// model_tb: the production trim and the 64-state sweep on the real-number model.
`timescale 1ns / 1ps

module model_tb;
  localparam int NF = 5;
  localparam int FI_TRIM = 2;                 // 3.0 GHz
  localparam real PI = 3.14159265358979323846;

  logic       clk = 1'b0, rst_n = 1'b0, en = 1'b0;
  logic [5:0] phase = '0;
  logic [4:0] gain_trim = '0, skew_trim = '0;
  logic [1:0] mode = 2'b00;
  logic       i_sign, q_sign, en_a, awake;
  logic [5:0] i_mag, q_mag;

  phaser_ctrl dec (.*);
  phaser_model #(.NF(NF)) model (.en_a(en_a), .i_sign(i_sign), .i_mag(i_mag), .q_sign(q_sign),
                                 .q_mag(q_mag), .awake(awake));

  always #5 clk = ~clk;                       // 100 MHz

  function automatic real wrap180(input real d);
    real w;
    w = d - 360.0 * $floor((d + 180.0) / 360.0);   // [-180, 180)
    return (w == -180.0) ? 180.0 : w;               // (-180, 180]
  endfunction

  function automatic real arg_deg(input real re, input real im);
    return $atan2(im, re) * 180.0 / PI;
  endfunction

  function automatic int round_half_away(input real x);
    return (x >= 0.0) ? int'($floor(x + 0.5)) : -int'($floor(-x + 0.5));
  endfunction

  // let the inputs reach the outputs: the decoder's input stage takes them on the first clk
  // rising edge after they change and the weights load on the second (rtl/phaser_ctrl.sv,
  // "Latency"); the third edge is a spare
  task automatic settle();
    repeat (3) @(posedge clk);
    #1;
  endtask

  real ph[64][NF], mag_db[64][NF];

  // The 64 states of mode 00 over the band on the model as loaded; worst rms errors: phase error is
  // the state's phase less 5.625 deg x phase, mean over the states removed at each frequency, every
  // difference wrapped to (-180, 180]; gain error likewise in dB; each the worst over the points.
  task automatic sweep(output real phase_rms, output real gain_rms, output real s21_mean_db);
    real re, im, mean_ph, mean_db, sum_c, sum_s, e, acc_p, acc_g, mag_sum;
    phase_rms = 0.0;
    gain_rms = 0.0;
    mode = 2'b00;
    for (int p = 0; p < 64; p++) begin
      phase = p[5:0];
      settle();
      for (int fi = 0; fi < NF; fi++) begin
        model.s21(fi, re, im);
        ph[p][fi] = arg_deg(re, im);
        mag_db[p][fi] = 10.0 * $log10(re * re + im * im);
      end
    end
    for (int fi = 0; fi < NF; fi++) begin
      // mean phase error as the angle of the mean unit vector (no wrap trouble), then deviations
      sum_c = 0.0;
      sum_s = 0.0;
      mean_db = 0.0;
      for (int p = 0; p < 64; p++) begin
        e = wrap180(ph[p][fi] - 5.625 * p) * PI / 180.0;
        sum_c += $cos(e);
        sum_s += $sin(e);
        mean_db += mag_db[p][fi] / 64.0;
      end
      mean_ph = $atan2(sum_s, sum_c) * 180.0 / PI;
      acc_p = 0.0;
      acc_g = 0.0;
      for (int p = 0; p < 64; p++) begin
        e = wrap180(ph[p][fi] - 5.625 * p - mean_ph);
        acc_p += e * e / 64.0;
        acc_g += (mag_db[p][fi] - mean_db) * (mag_db[p][fi] - mean_db) / 64.0;
      end
      if ($sqrt(acc_p) > phase_rms) phase_rms = $sqrt(acc_p);
      if ($sqrt(acc_g) > gain_rms) gain_rms = $sqrt(acc_g);
    end
    // mean |S21| over the 64 states at 3.0 GHz, in dB
    mag_sum = 0.0;
    for (int p = 0; p < 64; p++) mag_sum += $pow(10.0, mag_db[p][FI_TRIM] / 20.0) / 64.0;
    s21_mean_db = 20.0 * $log10(mag_sum);
  endtask

  // +dump=FILE: only the corner's 64 states of mode 00 at 3.0 GHz, untrimmed, "phase re im" a
  // line (the agree bench)
  task automatic dump(input string file);
    int fd;
    real re, im;
    fd = $fopen(file, "w");
    if (fd == 0) $fatal(1, "model_tb: cannot write %s", file);
    mode = 2'b00;
    gain_trim = '0;
    skew_trim = '0;
    for (int p = 0; p < 64; p++) begin
      phase = p[5:0];
      settle();
      model.s21(FI_TRIM, re, im);
      $fdisplay(fd, "%0d %.9e %.9e", p, re, im);
    end
    $fclose(fd);
  endtask

  string trim_file, corner_file, dump_file;
  real i_re, i_im, q_re, q_im, ratio_db, skew_deg;
  real ph_rms, g_rms, s21m, ph_rms0, g_rms0, s21m0;
  int  gcode, scode, failed;

  initial begin
    // +corner=FILE: the model at the corner itself (every parameter); +trim=FILE: at the trim
    // condition (the corner's process, RC and seed at 1.20 V and 27 C), of which the tester's I-only
    // and Q-only states are all that is needed
    if (!$value$plusargs("corner=%s", corner_file)) $fatal(1, "model_tb: +corner=FILE missing");

    // decoder out of reset and enabled
    #12 rst_n = 1'b1;
    en = 1'b1;
    wait (en_a === 1'b1);
    settle();

    if ($value$plusargs("dump=%s", dump_file)) begin
      model.load(corner_file);
      model.require_all(corner_file);
      dump(dump_file);
      $finish;
    end
    if (!$value$plusargs("trim=%s", trim_file)) $fatal(1, "model_tb: +trim=FILE missing");

    // ---- production trim on the model at the trim condition ----
    // (architecture, "Logic: decoder"; datasheet, "Production trim"), at 3.0 GHz:
    //   gain_trim = round(20 log10(|S21_Q / S21_I|) / 0.12)
    //   skew_trim = round(wrap180(arg(S21_Q / S21_I) - 90 deg) / 0.7)
    model.load(trim_file);
    gain_trim = '0;
    skew_trim = '0;
    mode = 2'b01;                              // I-only
    settle();
    model.s21(FI_TRIM, i_re, i_im);
    mode = 2'b10;                              // Q-only
    settle();
    model.s21(FI_TRIM, q_re, q_im);
    ratio_db = 10.0 * $log10((q_re * q_re + q_im * q_im) / (i_re * i_re + i_im * i_im));
    skew_deg = wrap180(arg_deg(q_re, q_im) - arg_deg(i_re, i_im) - 90.0);
    gcode = round_half_away(ratio_db / 0.12);
    scode = round_half_away(skew_deg / 0.7);
    // a code beyond +-15 is a failed trim (R1), and no trimmed figure is printed
    failed = (gcode > 15 || gcode < -15 || scode > 15 || scode < -15) ? 1 : 0;
    $display("trim_s21_i_db = %.6f", 10.0 * $log10(i_re * i_re + i_im * i_im));
    $display("trim_s21_i_deg = %.6f", arg_deg(i_re, i_im));
    $display("trim_s21_q_db = %.6f", 10.0 * $log10(q_re * q_re + q_im * q_im));
    $display("trim_s21_q_deg = %.6f", arg_deg(q_re, q_im));
    $display("trim_ratio_db = %.6f", ratio_db);
    $display("trim_skew_deg = %.6f", skew_deg);
    $display("trim_gain_code = %0d", gcode);
    $display("trim_skew_code = %0d", scode);
    $display("trim_failed = %0d", failed);

    // ---- the corner: untrimmed, then with the codes frozen (R4) ----
    model.load(corner_file);
    model.require_all(corner_file);
    sweep(ph_rms0, g_rms0, s21m0);
    $display("untrimmed_phase_err_rms_deg = %.6f", ph_rms0);
    $display("untrimmed_gain_err_rms_db = %.6f", g_rms0);
    $display("model_s21_mean_db = %.6f", s21m0);
    // mute (mode 11) below the mean S21 of the 64 states at 3.0 GHz (design review R2's Hmute)
    mode = 2'b11;
    settle();
    model.s21(FI_TRIM, q_re, q_im);
    $display("model_mute_below_db = %.6f", s21m0 - 10.0 * $log10(q_re * q_re + q_im * q_im));
    mode = 2'b00;
    $display("t_wake_ns = %.6f", model.t_wake_ns);
    if (!failed) begin
      gain_trim = gcode[4:0];
      skew_trim = scode[4:0];
      sweep(ph_rms, g_rms, s21m);
      $display("trim_phase_err_rms_deg = %.6f", ph_rms);
      $display("trim_gain_err_rms_db = %.6f", g_rms);
    end else
      $display("model_tb: failed trim (a code beyond +-15): no trimmed figure");
    $finish;
  end
endmodule
