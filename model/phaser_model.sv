// phaser_model: real-number model of correctedphaser (architecture, "Model").
`timescale 1ns / 1ps

module phaser_model #(
    parameter int NF = 5                     // frequency points (the benches: 2.8 to 3.2 GHz in 0.1)
) (
    input logic       en_a,
    input logic       i_sign,
    input logic [5:0] i_mag,
    input logic       q_sign,
    input logic [5:0] q_mag,
    output logic      awake
);

  // ---- parameters, each with a flag saying it was set ---------------------------------------
  // Set, not computed here: by load() from a file that the model bench writes from its block
  // simulations, or by the set_* tasks where a bench states its own values.
  real f_hz   [NF];
  // Hout(f; N): the output path, sumload + d2s + sf into 50 ohm, loaded by the core's output
  // admittance: S21 per ampere injected into ioutp and into ioutn. It depends on the state only
  // through the summing nodes' DC current, N = |wI| + |wQ| units (the summing load's operating
  // point): taken at two unit counts Na, Nb and linear in N between them.
  real hout_n [2];                                     // the two unit counts Na, Nb
  real hout_re[2][2][NF], hout_im[2][2][NF];           // [anchor][node][fi]
  // dgV,k(f; s): slice k of VGA V on minus slice k parked, sign bit s as set: the change of the
  // short-circuit currents into ioutp and ioutn per volt of source EMF at rfin. The sign is inside
  // dg and is never applied again (R3; sign = 1 means negative).
  real dg_re  [2][6][2][2][NF], dg_im[2][6][2][2][NF]; // [vga][bit][sign][node][fi]
  // Hmute(f; sI, sQ): the chain with both magnitudes 0 and the signs as set (R2)
  real hm_re  [2][2][NF], hm_im[2][2][NF];             // [sI][sQ][fi]
  real t_wake_ns;
  bit  f_ok[NF], hout_ok[2][2][NF], dg_ok[2][6][2][2][NF], hm_ok[2][2][NF], twake_ok;
  int  n_anchor;                                       // unit counts seen so far (0, 1 or 2)

  // ---- H(f) for the state on the ports -----------------------------------------------------
  // Summing current of both VGAs into summing node n at point fi: sum_k b_k * dg_k(s).
  task automatic sum_current(input int n, input int fi, output real i_re, output real i_im);
    i_re = 0.0;
    i_im = 0.0;
    for (int k = 0; k < 6; k++) begin
      if (i_mag[k]) begin
        if (!dg_ok[0][k][i_sign][n][fi])
          $fatal(1, "phaser_model: dg of I slice %0d, sign %0d, point %0d not set", k, i_sign, fi);
        i_re += dg_re[0][k][i_sign][n][fi];
        i_im += dg_im[0][k][i_sign][n][fi];
      end
      if (q_mag[k]) begin
        if (!dg_ok[1][k][q_sign][n][fi])
          $fatal(1, "phaser_model: dg of Q slice %0d, sign %0d, point %0d not set", k, q_sign, fi);
        i_re += dg_re[1][k][q_sign][n][fi];
        i_im += dg_im[1][k][q_sign][n][fi];
      end
    end
  endtask

  // Hout at point fi and node n for N active units, linear in N through the two anchors.
  task automatic hout(input int n, input int fi, input real units, output real re, output real im);
    real a;
    if (!hout_ok[0][n][fi] || !hout_ok[1][n][fi])
      $fatal(1, "phaser_model: Hout of node %0d at point %0d not set at two unit counts", n, fi);
    a  = (hout_n[1] == hout_n[0]) ? 0.0 : (units - hout_n[0]) / (hout_n[1] - hout_n[0]);
    re = hout_re[0][n][fi] + a * (hout_re[1][n][fi] - hout_re[0][n][fi]);
    im = hout_im[0][n][fi] + a * (hout_im[1][n][fi] - hout_im[0][n][fi]);
  endtask

  // S21 of the state on the ports at point fi (2 V(rfout) for a 1 V EMF behind 50 ohm, as the ac
  // bench takes it), "." summing over the two summing nodes:
  //     H(f) = Hmute(f; sI, sQ) + Hout(f; N) . [ sum_k bI,k * dgI,k(f; sI) + sum_k bQ,k * dgQ,k(f; sQ) ]
  // 0 while en_a is 0 (every block is off); stops ($fatal) on a parameter that was not set.
  task automatic s21(input int fi, output real re, output real im);
    real i_re, i_im, h_re, h_im, units;
    if (!en_a) begin
      re = 0.0;
      im = 0.0;
      return;
    end
    if (!hm_ok[i_sign][q_sign][fi])
      $fatal(1, "phaser_model: Hmute for signs %0d %0d at point %0d not set", i_sign, q_sign, fi);
    re = hm_re[i_sign][q_sign][fi];
    im = hm_im[i_sign][q_sign][fi];
    units = real'(i_mag) + real'(q_mag);
    if (units > 0.0)
      for (int n = 0; n < 2; n++) begin
        sum_current(n, fi, i_re, i_im);
        hout(n, fi, units, h_re, h_im);
        re += h_re * i_re - h_im * i_im;
        im += h_re * i_im + h_im * i_re;
      end
  endtask

  // ---- wake-up -----------------------------------------------------------------------------
  // awake rises t_wake_ns after en_a rises, if en_a has stayed high since, and falls with en_a.
  // Each rise of en_a starts a wait; a wait ends in awake only if en_a has not changed since.
  // A wait of t_wake_ns starts when en_a rises and is dropped if en_a falls first.
  initial begin
    awake = 1'b0;
    forever begin
      wait (en_a === 1'b1);
      fork
        #(t_wake_ns) awake = 1'b1;
        @(negedge en_a);
      join_any
      disable fork;
      wait (en_a !== 1'b1);
      awake = 1'b0;
    end
  end

  // ---- setting the parameters --------------------------------------------------------------
  task automatic clear();
    n_anchor = 0;
    twake_ok = 0;
    t_wake_ns = 0.0;
    foreach (f_ok[i]) f_ok[i] = 0;
    foreach (hout_ok[a, n, i]) hout_ok[a][n][i] = 0;
    foreach (dg_ok[v, k, s, n, i]) dg_ok[v][k][s][n][i] = 0;
    foreach (hm_ok[a, b, i]) hm_ok[a][b][i] = 0;
  endtask
  initial clear();

  task automatic set_f(input int fi, input real hz);
    f_hz[fi] = hz;
    f_ok[fi] = 1;
  endtask
  // Hout at one of two unit counts; a third count is an error.
  task automatic set_hout_at(input real units, input int node, input int fi, input real re,
                             input real im);
    int a;
    a = -1;
    for (int i = 0; i < n_anchor; i++) if (hout_n[i] == units) a = i;
    if (a < 0) begin
      if (n_anchor == 2) $fatal(1, "phaser_model: Hout given at a third unit count %0g", units);
      a = n_anchor;
      hout_n[a] = units;
      n_anchor++;
    end
    hout_re[a][node][fi] = re;
    hout_im[a][node][fi] = im;
    hout_ok[a][node][fi] = 1;
  endtask
  // Hout that does not depend on N (both anchors alike).
  task automatic set_hout(input int node, input int fi, input real re, input real im);
    set_hout_at(0.0, node, fi, re, im);
    set_hout_at(1.0, node, fi, re, im);
  endtask
  task automatic set_dg(input int vga, input int bit_k, input int sign, input int node, input int fi,
                        input real re, input real im);
    dg_re[vga][bit_k][sign][node][fi] = re;
    dg_im[vga][bit_k][sign][node][fi] = im;
    dg_ok[vga][bit_k][sign][node][fi] = 1;
  endtask
  task automatic set_hmute(input int si, input int sq, input int fi, input real re, input real im);
    hm_re[si][sq][fi] = re;
    hm_im[si][sq][fi] = im;
    hm_ok[si][sq][fi] = 1;
  endtask
  task automatic set_twake(input real ns);
    t_wake_ns = ns;
    twake_ok = 1;
  endtask

  // Stops unless every parameter is set. A file may leave parameters out (the model bench at the
  // trim condition simulates only the slices that the tester's I-only and Q-only states use).
  task automatic require_all(input string what);
    int missing;
    missing = 0;
    foreach (f_ok[i]) if (!f_ok[i]) missing++;
    foreach (hout_ok[a, n, i]) if (!hout_ok[a][n][i]) missing++;
    foreach (dg_ok[v, k, s, n, i]) if (!dg_ok[v][k][s][n][i]) missing++;
    foreach (hm_ok[a, b, i]) if (!hm_ok[a][b][i]) missing++;
    if (!twake_ok) missing++;
    if (missing != 0) $fatal(1, "phaser_model: %s leaves %0d parameters unset", what, missing);
  endtask

  // File lines, one parameter a line ("#" starts a comment):
  //   f      fi hz
  //   hout   N node fi re im                N: unit count (two values); node 0 = ioutp, 1 = ioutn
  //   dg     vga bit sign node fi re im     vga 0 = I, 1 = Q
  //   hmute  sI sQ fi re im
  //   twake  ns
  task automatic load(input string file);
    int fd, r, a, b, c, d, e;
    real x, y, u;
    string key, line;
    clear();
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "phaser_model: cannot open %s", file);
    while (!$feof(fd)) begin
      line = "";
      r = $fgets(line, fd);
      if (r <= 0) continue;
      r = $sscanf(line, "%s", key);
      if (r <= 0 || key.len() == 0 || key[0] == "#") continue;
      if (key == "f") begin
        r = $sscanf(line, "%s %d %f", key, a, x);
        if (r != 3 || a < 0 || a >= NF) $fatal(1, "phaser_model: bad line in %s: %s", file, line);
        set_f(a, x);
      end else if (key == "hout") begin
        r = $sscanf(line, "%s %f %d %d %f %f", key, u, a, b, x, y);
        if (r != 6 || a < 0 || a > 1 || b < 0 || b >= NF)
          $fatal(1, "phaser_model: bad line in %s: %s", file, line);
        set_hout_at(u, a, b, x, y);
      end else if (key == "dg") begin
        r = $sscanf(line, "%s %d %d %d %d %d %f %f", key, a, b, c, d, e, x, y);
        if (r != 8 || a < 0 || a > 1 || b < 0 || b > 5 || c < 0 || c > 1 || d < 0 || d > 1 ||
            e < 0 || e >= NF)
          $fatal(1, "phaser_model: bad line in %s: %s", file, line);
        set_dg(a, b, c, d, e, x, y);
      end else if (key == "hmute") begin
        r = $sscanf(line, "%s %d %d %d %f %f", key, a, b, c, x, y);
        if (r != 6 || a < 0 || a > 1 || b < 0 || b > 1 || c < 0 || c >= NF)
          $fatal(1, "phaser_model: bad line in %s: %s", file, line);
        set_hmute(a, b, c, x, y);
      end else if (key == "twake") begin
        r = $sscanf(line, "%s %f", key, x);
        if (r != 2) $fatal(1, "phaser_model: bad line in %s: %s", file, line);
        set_twake(x);
      end else $fatal(1, "phaser_model: unknown line in %s: %s", file, line);
    end
    $fclose(fd);
  endtask

endmodule
