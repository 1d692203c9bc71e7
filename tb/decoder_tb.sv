// decoder_tb: self-checking bench of the decoder, read through the real-number model.
`timescale 1ns / 1ps

`include "phaser_ctrl_power.svh"

module decoder_tb;
  localparam real PI = 3.14159265358979323846;
  localparam int AMP = 55;                 // the decoder's full-scale weight
  localparam int NF = 5;                   // model points 2.8 to 3.2 GHz
  localparam int FI_3G = 2;                // 3.0 GHz
  // IDEAL model: dgI,k(s) = (-1)^s 2^k G0 on ioutp, the negative on ioutn; dgQ,k(s) = j times that;
  // Hout = (+H0, -H0), Hmute = 0. So S21 = 2 H0 G0 (wI + j wQ), and full scale reads |S21| = 1.
  localparam real H0 = 1.0;                // ideal Hout, per ampere
  localparam real G0 = 1.0 / (2.0 * AMP);  // ideal dg of one unit slice: 2 H0 G0 = 1/A
  localparam real T_WAKE = 75.0;           // ns, the ideal model's wake-up delay

  // Each weight is within 0.53 LSB of its real value (0.5 from rounding, at most 0.03 from the
  // decoder's fixed point; at trims 0, where the quadrant and step checks run, it is the nearest
  // integer), so the vector moves at most 0.53 x sqrt(2) = 0.75 LSB against a length of at least
  // 54.26: 0.79 deg and 0.12 dB.
  localparam real TOL_ABS_DEG = 0.8;
  localparam real TOL_MAG_DB = 0.12;
  localparam real TOL_STEP_DEG = 1.6;      // two states' rounding bounds, 2 x 0.78
  localparam real TOL_EXACT = 1e-9;        // modes on the ideal model are exact
  // two thirds of a gain code step and half a skew code step: room for the rounding, and still
  // far from a wrong sign, which errs by 0.24 dB or 1.4 deg a code
  localparam real TOL_TRIM_DB = 0.08;
  localparam real TOL_TRIM_DEG = 0.35;
  // the weights' rounding gives about 0.23 deg rms (architecture's budget)
  localparam real TRIM_FIX_RMS_DEG = 0.5;
  localparam real TRIM_FIX_GAIN_DB = 0.15;

  logic       clk = 1'b0, rst_n = 1'b1, en = 1'b0;
  logic       pgood = 1'b1;                // the rail's power-good: low only in check_sleep
  logic [5:0] phase = '0;
  logic [4:0] gain_trim = '0, skew_trim = '0;
  logic [1:0] mode = 2'b00;
  logic       i_sign, q_sign, en_a, awake;
  logic [5:0] i_mag, q_mag;

  // the always-on side holds the decoder's reset until the rail is up (architecture, "Sleep and the
  // decoder's supply"); check_enable drives en with the rail up, as the RTL alone sees it
  phaser_ctrl dut (.rst_n(rst_n & pgood), .*);
  phaser_model #(.NF(NF)) model (.en_a(en_a), .i_sign(i_sign), .i_mag(i_mag), .q_sign(q_sign),
                                  .q_mag(q_mag), .awake(awake));

  always #5 clk = ~clk;  // 100 MHz

  int f_quadrant = 0, f_step = 0, f_modes = 0, f_trim = 0, f_trim_fix = 0, f_trim16 = 0;
  int f_enable = 0, f_sleep = 0;
  int miss_wake_retrigger = 0;
  real trim_ratio_err_max = 0.0, trim_skew_err_max = 0.0;

  // ---- complex helpers ---------------------------------------------------------------------
  function automatic real wrap180(input real x);
    real y;
    y = x - 360.0 * $floor((x + 180.0) / 360.0);   // [-180, 180)
    return (y == -180.0) ? 180.0 : y;               // (-180, 180]
  endfunction
  function automatic real cabs(input real re, input real im);
    return $sqrt(re * re + im * im);
  endfunction
  function automatic real carg(input real re, input real im);  // degrees
    return $atan2(im, re) * 180.0 / PI;
  endfunction
  function automatic real db20(input real x);
    return 20.0 * $log10(x);
  endfunction
  function automatic real absr(input real x);
    return x < 0.0 ? -x : x;
  endfunction
  function automatic logic [4:0] code5(input int v);   // -16..15 to two's complement
    return 5'(v);
  endfunction

  // ---- model parameters --------------------------------------------------------------------
  // Ideal VGAs; the Q path times q_re + j q_im (1 for the ideal model), Hout turned by phi_deg.
  task automatic set_model(input real q_db, input real q_deg, input real phi_deg);
    real gq, qr, qi, hr, hi, s;
    gq = $pow(10.0, q_db / 20.0);
    qr = -gq * $sin(q_deg * PI / 180.0);   // Q axis at j * Gq exp(j dq)
    qi = gq * $cos(q_deg * PI / 180.0);
    hr = H0 * $cos(phi_deg * PI / 180.0);
    hi = H0 * $sin(phi_deg * PI / 180.0);
    for (int fi = 0; fi < NF; fi++) begin
      model.set_f(fi, 2.8e9 + 0.1e9 * fi);
      model.set_hout(0, fi, hr, hi);
      model.set_hout(1, fi, -hr, -hi);
      for (int k = 0; k < 6; k++)
        for (int sg = 0; sg < 2; sg++) begin
          s = (sg ? -1.0 : 1.0) * (1 << k) * G0;
          model.set_dg(0, k, sg, 0, fi, s, 0.0);
          model.set_dg(0, k, sg, 1, fi, -s, 0.0);
          model.set_dg(1, k, sg, 0, fi, s * qr, s * qi);
          model.set_dg(1, k, sg, 1, fi, -s * qr, -s * qi);
        end
      for (int si = 0; si < 2; si++)
        for (int sq = 0; sq < 2; sq++) model.set_hmute(si, sq, fi, 0.0, 0.0);
    end
    model.t_wake_ns = T_WAKE;
  endtask

  // ---- driving the decoder -----------------------------------------------------------------
  // Apply a state after a falling edge; the decoder's input stage takes it on the next rising
  // edge and the outputs load on the one after (the latency rtl/phaser_ctrl.sv states); read
  // 1 ns on.
  task automatic apply(input logic [1:0] m, input int p, input int gt, input int st);
    @(negedge clk);
    mode = m;
    phase = 6'(p);
    gain_trim = code5(gt);
    skew_trim = code5(st);
    repeat (2) @(posedge clk);
    #1;
  endtask

  function automatic bit out_unknown();
    return (^{i_sign, i_mag, q_sign, q_mag, en_a}) === 1'bx;
  endfunction

  // S21 of the state now on the model's ports; an unknown output or en_a low is a failure of
  // the calling check (returned in bad). Every check reads S21 here, never the weights directly.
  task automatic read_s21(input int fi, output real re, output real im, output bit bad);
    bad = out_unknown() || en_a !== 1'b1;
    model.s21(fi, re, im);
  endtask

  // 64 states' S21 at one point, normal mode, trims (gt, st)
  real hr[64], hi[64];
  // (Icarus 13 does not write a task's output into an array element: scalars, then copied)
  task automatic sweep(input int fi, input int gt, input int st, output bit bad);
    real re, im;
    bit b;
    bad = 0;
    for (int p = 0; p < 64; p++) begin
      apply(2'b00, p, gt, st);
      read_s21(fi, re, im, b);
      hr[p] = re;
      hi[p] = im;
      bad |= b;
    end
  endtask

  // rms phase and gain error of hr/hi over the 64 states (mean removed)
  task automatic rms_errors(output real ph_rms, output real g_rms);
    real e[64], m, gd[64], gm, r0;
    r0 = carg(hr[0], hi[0]);
    m = 0.0;
    gm = 0.0;
    for (int p = 0; p < 64; p++) begin
      e[p] = wrap180(carg(hr[p], hi[p]) - r0 - 5.625 * p);
      m += e[p] / 64.0;
      gd[p] = db20(cabs(hr[p], hi[p]));
      gm += gd[p] / 64.0;
    end
    ph_rms = 0.0;
    g_rms = 0.0;
    for (int p = 0; p < 64; p++) begin
      ph_rms += (e[p] - m) ** 2 / 64.0;
      g_rms += (gd[p] - gm) ** 2 / 64.0;
    end
    ph_rms = $sqrt(ph_rms);
    g_rms = $sqrt(g_rms);
  endtask

  // ---- checks ------------------------------------------------------------------------------
  // quadrant (R3): phases 4, 20, 36, 52, trims 0, every point: arg S21 within TOL_ABS_DEG of
  // 5.625 deg x phase and |S21| within TOL_MAG_DB of 1
  task automatic check_quadrants();
    int ps[4] = '{4, 20, 36, 52};
    real re, im, ea, em;
    bit bad;
    foreach (ps[i])
      for (int fi = 0; fi < NF; fi++) begin
        apply(2'b00, ps[i], 0, 0);
        read_s21(fi, re, im, bad);
        ea = wrap180(carg(re, im) - 5.625 * ps[i]);
        em = db20(cabs(re, im));
        if (bad || absr(ea) > TOL_ABS_DEG || absr(em) > TOL_MAG_DB) begin
          f_quadrant++;
          $display("FAIL quadrant: phase %0d point %0d: arg %0.3f deg (expected %0.3f), |S21| %0.3f dB",
                   ps[i], fi, carg(re, im), 5.625 * ps[i], em);
        end
      end
  endtask

  // step: every phase step (63 -> 0 too), trims 0, every point: within TOL_STEP_DEG of 5.625 deg
  task automatic check_steps();
    real r0, i0, re, im, st;
    bit bad, b0;
    for (int fi = 0; fi < NF; fi++) begin
      apply(2'b00, 0, 0, 0);
      read_s21(fi, r0, i0, b0);
      for (int p = 1; p <= 64; p++) begin
        apply(2'b00, p % 64, 0, 0);
        read_s21(fi, re, im, bad);
        // arg(S21(p) / S21(p-1))
        st = wrap180(carg(re, im) - carg(r0, i0));
        if (bad || b0 || absr(st - 5.625) > TOL_STEP_DEG) begin
          f_step++;
          $display("FAIL step: phase %0d to %0d, point %0d: %0.3f deg", p - 1, p % 64, fi, st);
        end
        r0 = re;
        i0 = im;
        b0 = bad;
      end
    end
  endtask

  // modes: I-only, Q-only and mute at a spread of phases and trim codes (set, and to be ignored)
  task automatic check_modes();
    real re, im, a;
    bit bad;
    for (int p = 0; p < 64; p += 9)
      for (int t = -16; t < 16; t += 5)
        for (int fi = 0; fi < NF; fi += 2) begin
          // I-only: arg 0, I axis only, |S21| = 1 (untrimmed)
          apply(2'b01, p, t, -1 - t);
          read_s21(fi, re, im, bad);
          a = cabs(re, im);
          if (bad || absr(im) > TOL_EXACT || re <= 0.0 || absr(a - 1.0) > TOL_EXACT) begin
            f_modes++;
            $display("FAIL I-only: phase %0d trims %0d %0d: S21 %g %+gj", p, t, -1 - t, re, im);
          end
          // Q-only: arg +90 deg, Q axis only, |S21| = 1
          apply(2'b10, p, t, -1 - t);
          read_s21(fi, re, im, bad);
          a = cabs(re, im);
          if (bad || absr(re) > TOL_EXACT || im <= 0.0 || absr(a - 1.0) > TOL_EXACT) begin
            f_modes++;
            $display("FAIL Q-only: phase %0d trims %0d %0d: S21 %g %+gj", p, t, -1 - t, re, im);
          end
          // mute: |S21| = 0 with the ideal Hmute
          apply(2'b11, p, t, -1 - t);
          read_s21(fi, re, im, bad);
          if (bad || cabs(re, im) > TOL_EXACT) begin
            f_modes++;
            $display("FAIL mute: phase %0d trims %0d %0d: S21 %g %+gj", p, t, -1 - t, re, im);
          end
        end
  endtask

  // fit of hr/hi: alpha cos + beta sin
  task automatic fit(output real ar, output real ai, output real br, output real bi);
    real th;
    ar = 0.0; ai = 0.0; br = 0.0; bi = 0.0;
    for (int p = 0; p < 64; p++) begin
      th = 5.625 * p * PI / 180.0;
      ar += hr[p] * $cos(th) / 32.0;
      ai += hi[p] * $cos(th) / 32.0;
      br += hr[p] * $sin(th) / 32.0;
      bi += hi[p] * $sin(th) / 32.0;
    end
  endtask

  // trim: every code pair (g, d) in -15..+15, 3.0 GHz. On the ideal model the fit gives
  // alpha = (a_c + j b_c)/A and beta = (a_s + j b_s)/A, where wI = a_c cos + a_s sin and
  // wQ = b_c cos + b_s sin. The weights exactly cancel a chain whose Q axis is q relative to its I
  // axis when a_s + q b_s = j (a_c + q b_c), so q = (j a_c - a_s) / (b_s - j b_c). The production
  // trim gives codes g, d to a Q path measured 0.12 g dB stronger and 0.7 d deg past 90 deg, and
  // they must cancel exactly that path: 20 log10|q| = +0.12 g dB, arg q = 90 + 0.7 d deg. Also the
  // weights' own Q/I ratio at skew 0 moves by -0.12 dB x g, and their Q axis skews opposite to d.
  task automatic check_trims();
    real ar, ai, br, bi, nr, ni, dr, di, qr, qi, dd, er, ea, wr, ws;
    bit bad;
    for (int g = -15; g <= 15; g++)
      for (int d = -15; d <= 15; d++) begin
        sweep(FI_3G, g, d, bad);
        fit(ar, ai, br, bi);
        // q = (j a_c - a_s) / (b_s - j b_c), with a_c = ar, b_c = ai, a_s = br, b_s = bi
        nr = -br;
        ni = ar;
        dr = bi;
        di = -ai;
        dd = dr * dr + di * di;
        qr = (nr * dr + ni * di) / dd;
        qi = (ni * dr - nr * di) / dd;
        er = db20(cabs(qr, qi)) - 0.12 * g;
        ea = wrap180(carg(qr, qi) - 90.0 - 0.7 * d);
        if (absr(er) > trim_ratio_err_max) trim_ratio_err_max = absr(er);
        if (absr(ea) > trim_skew_err_max) trim_skew_err_max = absr(ea);
        // the weights' own Q/I ratio (skew 0) and the sign of their Q axis' skew
        wr = db20(cabs(br, bi) / cabs(ar, ai));
        ws = wrap180(carg(br, bi) - carg(ar, ai) - 90.0);
        if (bad || absr(er) > TOL_TRIM_DB || absr(ea) > TOL_TRIM_DEG ||
            (d == 0 && absr(wr + 0.12 * g) > TOL_TRIM_DB) ||
            (d > 0 && ws >= 0.0) || (d < 0 && ws <= 0.0)) begin
          f_trim++;
          if (f_trim <= 20)
            $display("FAIL trim: gain %0d skew %0d: cancels a Q axis of %+0.3f dB, %+0.3f deg past 90 (expected %+0.3f dB, %+0.3f deg); weights' Q/I %+0.3f dB, Q axis %+0.3f deg past 90",
                     g, d, db20(cabs(qr, qi)), carg(qr, qi) - 90.0, 0.12 * g, 0.7 * d, wr, ws);
        end
      end
  endtask

  // production trim on a non-ideal model, then the 64 states with the codes frozen: the Q path
  // Gq exp(j dq) times the ideal one, Hout turned by phi (R1). The codes must be round(Gq/0.12) and
  // round(dq/0.7); the trimmed rms phase error below TRIM_FIX_RMS_DEG and a quarter of the
  // untrimmed one, the rms gain error below TRIM_FIX_GAIN_DB.
  task automatic trim_case(input string name, input real q_db, input real q_deg, input real phi);
    real ir, ii, qr, qi, nr, ni, ratio_db, skew_deg, ph0, g0r, ph1, g1r;
    int gc, sc, gc_exp, sc_exp;
    bit bad, b;
    set_model(q_db, q_deg, phi);
    apply(2'b01, 0, 0, 0);                 // I-only
    read_s21(FI_3G, ir, ii, bad);
    apply(2'b10, 0, 0, 0);                 // Q-only
    read_s21(FI_3G, qr, qi, b);
    bad |= b;
    // S21_Q / S21_I
    nr = (qr * ir + qi * ii) / (ir * ir + ii * ii);
    ni = (qi * ir - qr * ii) / (ir * ir + ii * ii);
    ratio_db = db20(cabs(nr, ni));
    skew_deg = wrap180(carg(nr, ni) - 90.0);
    gc = $rtoi($floor(ratio_db / 0.12 + 0.5));
    sc = $rtoi($floor(skew_deg / 0.7 + 0.5));
    gc_exp = $rtoi($floor(q_db / 0.12 + 0.5));
    sc_exp = $rtoi($floor(q_deg / 0.7 + 0.5));
    sweep(FI_3G, 0, 0, b);
    bad |= b;
    rms_errors(ph0, g0r);
    sweep(FI_3G, gc, sc, b);
    bad |= b;
    rms_errors(ph1, g1r);
    $display("%s_arg_s21_i_deg = %0.3f", name, carg(ir, ii));
    $display("%s_gain_code = %0d", name, gc);
    $display("%s_skew_code = %0d", name, sc);
    $display("%s_untrimmed_phase_rms_deg = %0.4f", name, ph0);
    $display("%s_trimmed_phase_rms_deg = %0.4f", name, ph1);
    $display("%s_untrimmed_gain_rms_db = %0.4f", name, g0r);
    $display("%s_trimmed_gain_rms_db = %0.4f", name, g1r);
    if (bad || gc != gc_exp || sc != sc_exp || gc < -15 || gc > 15 || sc < -15 || sc > 15 ||
        !(ph1 < TRIM_FIX_RMS_DEG) || !(ph1 < ph0 / 4.0) || !(g1r < TRIM_FIX_GAIN_DB)) begin
      f_trim_fix++;
      $display("FAIL trim_fix %s: codes %0d %0d (expected %0d %0d), rms phase %0.3f -> %0.3f deg, gain %0.3f -> %0.3f dB",
               name, gc, sc, gc_exp, sc_exp, ph0, ph1, g0r, g1r);
    end
  endtask

  // trim16: code -16 reads as -15: all 64 states' S21 the same, bit for bit, for either code and both
  task automatic check_trim16();
    real r15[64], i15[64];
    int cases[3][2] = '{'{-16, 0}, '{0, -16}, '{-16, -16}};
    int gt15, st15;
    bit bad, b;
    foreach (cases[c]) begin
      gt15 = cases[c][0] == -16 ? -15 : 0;
      st15 = cases[c][1] == -16 ? -15 : 0;
      sweep(FI_3G, gt15, st15, bad);
      for (int p = 0; p < 64; p++) begin
        r15[p] = hr[p];
        i15[p] = hi[p];
      end
      sweep(FI_3G, cases[c][0], cases[c][1], b);
      bad |= b;
      for (int p = 0; p < 64; p++)
        if (bad || hr[p] != r15[p] || hi[p] != i15[p]) begin
          f_trim16++;
          $display("FAIL trim16: codes (%0d, %0d) phase %0d: S21 %g %+gj, with -15: %g %+gj",
                   cases[c][0], cases[c][1], p, hr[p], hi[p], r15[p], i15[p]);
        end
    end
  endtask

  // ---- enable ------------------------------------------------------------------------------
  realtime t_en_a_rise = -1.0, t_awake_rise = -1.0;
  always @(posedge en_a) t_en_a_rise = $realtime;
  always @(posedge awake) t_awake_rise = $realtime;

  // times at which the weight outputs change (changes in one time step count once)
  bit watch = 1'b0;
  int n_changes = 0;
  realtime t_change = -1.0;
  always @(i_sign or i_mag or q_sign or q_mag)
    if (watch && $realtime != t_change) begin
      n_changes++;
      t_change = $realtime;
    end

  task automatic expect_enable(input bit cond, input string what);
    if (!cond) begin
      f_enable++;
      $display("FAIL enable at %0t: %s", $time, what);
    end
  endtask

  // enable: the weights change only on en_a's edge; with en low the outputs hold and S21 stays 0;
  // when en rises they change once, on en_a's edge, to the new state; awake rises T_WAKE after
  // en_a (within 1 ps), not before, and falls with en_a
  task automatic check_enable();
    logic [13:0] held;
    real re, im;
    realtime t_en;
    // a settled state: phase 8 (45 deg), awake
    apply(2'b00, 8, 0, 0);
    #(T_WAKE + 20.0);
    expect_enable(awake === 1'b1 && en_a === 1'b1, "not awake with en high");
    held = {i_sign, i_mag, q_sign, q_mag};
    // en falls between edges: en_a and awake fall at once, the model's S21 is 0
    @(posedge clk);
    #3 en = 1'b0;
    #0.1;
    expect_enable(en_a === 1'b0, "en_a still high after en fell");
    expect_enable(awake === 1'b0, "awake still high after en_a fell");
    model.s21(FI_3G, re, im);
    expect_enable(re == 0.0 && im == 0.0, "model S21 not 0 with en_a low");
    // inputs change at every falling edge while en is low: nothing moves at any rising edge
    watch = 1'b1;
    n_changes = 0;
    for (int k = 0; k < 24; k++) begin
      @(negedge clk);
      phase = 6'(7 * k + 3);
      mode = 2'(k);
      gain_trim = 5'(3 * k);
      skew_trim = 5'(31 - k);
      @(posedge clk);
      #1;
      model.s21(FI_3G, re, im);
      expect_enable({i_sign, i_mag, q_sign, q_mag} === held && en_a === 1'b0 && awake === 1'b0 &&
                    re == 0.0 && im == 0.0, "outputs or model moved while en was low");
    end
    expect_enable(n_changes == 0, "outputs changed while en was low");
    // en rises with a new state (phase 40, 225 deg): the outputs change once, on en_a's edge
    @(negedge clk);
    mode = 2'b00;
    phase = 6'd40;
    gain_trim = '0;
    skew_trim = '0;
    #2 en = 1'b1;
    t_en = $realtime;
    n_changes = 0;
    t_change = -1.0;
    t_awake_rise = -1.0;
    @(posedge en_a);
    #0.001;
    expect_enable(n_changes == 1 && t_change == t_en_a_rise,
                  "weights did not change exactly once, on en_a's edge");
    model.s21(FI_3G, re, im);
    expect_enable(absr(wrap180(carg(re, im) - 225.0)) <= TOL_ABS_DEG,
                  "model's arg not the new state's on en_a's edge");
    expect_enable(awake === 1'b0, "awake with en_a's edge");
    @(posedge awake);
    expect_enable(absr($realtime - t_en_a_rise - T_WAKE) < 0.001, "awake not T_WAKE after en_a");
    repeat (3) @(posedge clk);
    #1;
    expect_enable(n_changes == 1, "weights changed after en_a's edge with the inputs held");
    watch = 1'b0;
  endtask

  // sleep (design review X3): trims set, a sleep with the decoder's rail off (every flop x), a
  // wake-up with no trim write in between: S21 after the wake equals the trimmed S21 before it,
  // bit for bit, at every point, for each case's state and codes
  task automatic check_sleep();
    int cases[4][3] = '{'{8, 9, -6}, '{45, -15, 15}, '{23, 15, -16}, '{60, -4, 11}};
    real r0[NF], i0[NF], re, im;
    bit bad;
    foreach (cases[c]) begin
      apply(2'b00, cases[c][0], cases[c][1], cases[c][2]);
      for (int fi = 0; fi < NF; fi++) begin
        read_s21(fi, re, im, bad);
        r0[fi] = re;
        i0[fi] = im;
        if (bad) f_sleep++;
      end
      // sleep: en low, the reset held by the always-on side (pgood low), then the rail off
      @(posedge clk);
      #3 en = 1'b0;
      pgood = 1'b0;
      #4 `PHASER_CTRL_RAIL_OFF(dut)
      repeat (6) @(posedge clk);
      // wake-up: en, the rail up 25 ns later with the reset held, pgood 8 ns after that
      #2 en = 1'b1;
      #25 `PHASER_CTRL_RAIL_ON(dut)
      #8 pgood = 1'b1;
      @(posedge en_a);
      #1;
      for (int fi = 0; fi < NF; fi++) begin
        read_s21(fi, re, im, bad);
        if (bad || re != r0[fi] || im != i0[fi]) begin
          f_sleep++;
          $display("FAIL sleep: phase %0d trims %0d %0d point %0d: S21 %g %+gj after the wake, %g %+gj before",
                   cases[c][0], cases[c][1], cases[c][2], fi, re, im, r0[fi], i0[fi]);
        end
      end
    end
  endtask

  // listed miss (printed as misses_*, not counted in failures): en low and high again while the
  // model is still waking; awake must rise T_WAKE after the last rise of en_a
  task automatic check_wake_retrigger();
    realtime t_last;
    @(posedge clk);
    #3 en = 1'b0;                          // a settled sleep first
    repeat (4) @(posedge clk);
    #3 en = 1'b1;
    @(posedge en_a);
    #20 en = 1'b0;                          // 20 ns into the wake-up: drop and raise en
    #2 en = 1'b1;
    @(posedge en_a);
    t_last = $realtime;
    t_awake_rise = -1.0;
    #(T_WAKE + 30.0);
    if (!(absr(t_awake_rise - t_last - T_WAKE) < 0.001)) begin
      miss_wake_retrigger++;
      $display("MISS wake_retrigger: en_a last rose at %0t, awake rose at %0t (expected T_WAKE = %0.1f ns later)",
               t_last, t_awake_rise, T_WAKE);
    end
  endtask

  // ---- run ---------------------------------------------------------------------------------
  int failures;
  initial begin
    set_model(0.0, 0.0, 0.0);
    #0.5 rst_n = 1'b0;
    en = 1'b1;
    repeat (2) @(posedge clk);
    #2 rst_n = 1'b1;
    repeat (8) @(posedge clk);
    if (en_a !== 1'b1) $fatal(1, "decoder_tb: en_a did not rise after reset; the bench cannot run");
    #(T_WAKE);

    check_quadrants();
    check_steps();
    check_modes();
    check_trims();
    check_trim16();
    check_enable();
    check_wake_retrigger();
    en = 1'b1;
    repeat (8) @(posedge clk);
    #(T_WAKE);
    check_sleep();
    repeat (8) @(posedge clk);
    // arg S21_I near +170 deg and near -175 deg (R1)
    trim_case("trim_case1", 0.85, 4.0, 170.0);
    trim_case("trim_case2", -1.30, -7.5, -175.0);

    failures = f_quadrant + f_step + f_modes + f_trim + f_trim_fix + f_trim16 + f_enable + f_sleep;
    $display("trim_ratio_err_max_db = %0.4f", trim_ratio_err_max);
    $display("trim_skew_err_max_deg = %0.4f", trim_skew_err_max);
    $display("failures_quadrant = %0d", f_quadrant);
    $display("failures_step = %0d", f_step);
    $display("failures_modes = %0d", f_modes);
    $display("failures_trim = %0d", f_trim);
    $display("failures_trim_fix = %0d", f_trim_fix);
    $display("failures_trim16 = %0d", f_trim16);
    $display("failures_enable = %0d", f_enable);
    $display("failures_sleep = %0d", f_sleep);
    $display("misses_wake_retrigger = %0d", miss_wake_retrigger);
    // judged: row decoder_bench, max 0. The bench exits 0 when it ran, whatever it found; $fatal
    // only when it could not run.
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
