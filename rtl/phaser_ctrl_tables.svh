// GENERATED FILE - do not edit. Written by scripts/gen_decoder_tables.py
// (regenerate and compare with `make decoder-tables`). Included in the body of module
// phaser_ctrl (rtl/phaser_ctrl.sv): the quarter wave and the trims' corrections, fixed point.
// Scales: c 2^9, A c 2^8, d1 dq0 tt sg 2^6, h 2^9, sig 2^9; rounding half away from zero.

localparam int AMP = 55;  // full-scale weight, unit slices
localparam int F_C = 9;
localparam int F_T = 8;
localparam int F_D = 6;
localparam int F_H = 9;
localparam int F_S = 9;
localparam int F_SC = 4;
localparam int W_C = 10, W_T = 14, W_D = 10, W_TT = 10, W_H = 7;
localparam int W_SG = 6, W_SIG = 4, W_K2 = 10, W_DQ = 10, W_P = 13;

// cos(5.625 deg x j), j = 0..16
function automatic logic [9:0] c_tab(input logic [4:0] k);
  case (k)
    5'd0: c_tab = 10'd512;  // 0.000 deg
    5'd1: c_tab = 10'd510;  // 5.625 deg
    5'd2: c_tab = 10'd502;  // 11.250 deg
    5'd3: c_tab = 10'd490;  // 16.875 deg
    5'd4: c_tab = 10'd473;  // 22.500 deg
    5'd5: c_tab = 10'd452;  // 28.125 deg
    5'd6: c_tab = 10'd426;  // 33.750 deg
    5'd7: c_tab = 10'd396;  // 39.375 deg
    5'd8: c_tab = 10'd362;  // 45.000 deg
    5'd9: c_tab = 10'd325;  // 50.625 deg
    5'd10: c_tab = 10'd284;  // 56.250 deg
    5'd11: c_tab = 10'd241;  // 61.875 deg
    5'd12: c_tab = 10'd196;  // 67.500 deg
    5'd13: c_tab = 10'd149;  // 73.125 deg
    5'd14: c_tab = 10'd100;  // 78.750 deg
    5'd15: c_tab = 10'd50;  // 84.375 deg
    5'd16: c_tab = 10'd0;  // 90.000 deg
    default: c_tab = '0;
  endcase
endfunction

// A x cos(5.625 deg x j), j = 0..16
function automatic logic [13:0] t_tab(input logic [4:0] k);
  case (k)
    5'd0: t_tab = 14'd14080;  // 0.000 deg
    5'd1: t_tab = 14'd14012;  // 5.625 deg
    5'd2: t_tab = 14'd13809;  // 11.250 deg
    5'd3: t_tab = 14'd13474;  // 16.875 deg
    5'd4: t_tab = 14'd13008;  // 22.500 deg
    5'd5: t_tab = 14'd12417;  // 28.125 deg
    5'd6: t_tab = 14'd11707;  // 33.750 deg
    5'd7: t_tab = 14'd10884;  // 39.375 deg
    5'd8: t_tab = 14'd9956;  // 45.000 deg
    5'd9: t_tab = 14'd8932;  // 50.625 deg
    5'd10: t_tab = 14'd7822;  // 56.250 deg
    5'd11: t_tab = 14'd6637;  // 61.875 deg
    5'd12: t_tab = 14'd5388;  // 67.500 deg
    5'd13: t_tab = 14'd4087;  // 73.125 deg
    5'd14: t_tab = 14'd2747;  // 78.750 deg
    5'd15: t_tab = 14'd1380;  // 84.375 deg
    5'd16: t_tab = 14'd0;  // 90.000 deg
    default: t_tab = '0;
  endcase
endfunction

// A x (10^(+g/40) - 1), g = 0.12 dB x gain_trim
function automatic logic signed [9:0] d1_tab(input logic [4:0] k);
  case (k)
    5'd0: d1_tab = 10'sd0;  // code +0, g = +0.00 dB
    5'd1: d1_tab = 10'sd24;  // code +1, g = +0.12 dB
    5'd2: d1_tab = 10'sd49;  // code +2, g = +0.24 dB
    5'd3: d1_tab = 10'sd74;  // code +3, g = +0.36 dB
    5'd4: d1_tab = 10'sd99;  // code +4, g = +0.48 dB
    5'd5: d1_tab = 10'sd124;  // code +5, g = +0.60 dB
    5'd6: d1_tab = 10'sd149;  // code +6, g = +0.72 dB
    5'd7: d1_tab = 10'sd174;  // code +7, g = +0.84 dB
    5'd8: d1_tab = 10'sd200;  // code +8, g = +0.96 dB
    5'd9: d1_tab = 10'sd226;  // code +9, g = +1.08 dB
    5'd10: d1_tab = 10'sd252;  // code +10, g = +1.20 dB
    5'd11: d1_tab = 10'sd278;  // code +11, g = +1.32 dB
    5'd12: d1_tab = 10'sd304;  // code +12, g = +1.44 dB
    5'd13: d1_tab = 10'sd331;  // code +13, g = +1.56 dB
    5'd14: d1_tab = 10'sd357;  // code +14, g = +1.68 dB
    5'd15: d1_tab = 10'sd384;  // code +15, g = +1.80 dB
    5'd16: d1_tab = -10'sd346;  // code -15, g = -1.80 dB
    5'd17: d1_tab = -10'sd346;  // code -15, g = -1.80 dB
    5'd18: d1_tab = -10'sd324;  // code -14, g = -1.68 dB
    5'd19: d1_tab = -10'sd302;  // code -13, g = -1.56 dB
    5'd20: d1_tab = -10'sd280;  // code -12, g = -1.44 dB
    5'd21: d1_tab = -10'sd258;  // code -11, g = -1.32 dB
    5'd22: d1_tab = -10'sd235;  // code -10, g = -1.20 dB
    5'd23: d1_tab = -10'sd212;  // code -9, g = -1.08 dB
    5'd24: d1_tab = -10'sd189;  // code -8, g = -0.96 dB
    5'd25: d1_tab = -10'sd166;  // code -7, g = -0.84 dB
    5'd26: d1_tab = -10'sd143;  // code -6, g = -0.72 dB
    5'd27: d1_tab = -10'sd120;  // code -5, g = -0.60 dB
    5'd28: d1_tab = -10'sd96;  // code -4, g = -0.48 dB
    5'd29: d1_tab = -10'sd72;  // code -3, g = -0.36 dB
    5'd30: d1_tab = -10'sd48;  // code -2, g = -0.24 dB
    5'd31: d1_tab = -10'sd24;  // code -1, g = -0.12 dB
    default: d1_tab = '0;
  endcase
endfunction

// 10^(+g/40) - 1
function automatic logic signed [6:0] h_tab(input logic [4:0] k);
  case (k)
    5'd0: h_tab = 7'sd0;  // code +0, g = +0.00 dB
    5'd1: h_tab = 7'sd4;  // code +1, g = +0.12 dB
    5'd2: h_tab = 7'sd7;  // code +2, g = +0.24 dB
    5'd3: h_tab = 7'sd11;  // code +3, g = +0.36 dB
    5'd4: h_tab = 7'sd14;  // code +4, g = +0.48 dB
    5'd5: h_tab = 7'sd18;  // code +5, g = +0.60 dB
    5'd6: h_tab = 7'sd22;  // code +6, g = +0.72 dB
    5'd7: h_tab = 7'sd25;  // code +7, g = +0.84 dB
    5'd8: h_tab = 7'sd29;  // code +8, g = +0.96 dB
    5'd9: h_tab = 7'sd33;  // code +9, g = +1.08 dB
    5'd10: h_tab = 7'sd37;  // code +10, g = +1.20 dB
    5'd11: h_tab = 7'sd40;  // code +11, g = +1.32 dB
    5'd12: h_tab = 7'sd44;  // code +12, g = +1.44 dB
    5'd13: h_tab = 7'sd48;  // code +13, g = +1.56 dB
    5'd14: h_tab = 7'sd52;  // code +14, g = +1.68 dB
    5'd15: h_tab = 7'sd56;  // code +15, g = +1.80 dB
    5'd16: h_tab = -7'sd50;  // code -15, g = -1.80 dB
    5'd17: h_tab = -7'sd50;  // code -15, g = -1.80 dB
    5'd18: h_tab = -7'sd47;  // code -14, g = -1.68 dB
    5'd19: h_tab = -7'sd44;  // code -13, g = -1.56 dB
    5'd20: h_tab = -7'sd41;  // code -12, g = -1.44 dB
    5'd21: h_tab = -7'sd37;  // code -11, g = -1.32 dB
    5'd22: h_tab = -7'sd34;  // code -10, g = -1.20 dB
    5'd23: h_tab = -7'sd31;  // code -9, g = -1.08 dB
    5'd24: h_tab = -7'sd28;  // code -8, g = -0.96 dB
    5'd25: h_tab = -7'sd24;  // code -7, g = -0.84 dB
    5'd26: h_tab = -7'sd21;  // code -6, g = -0.72 dB
    5'd27: h_tab = -7'sd17;  // code -5, g = -0.60 dB
    5'd28: h_tab = -7'sd14;  // code -4, g = -0.48 dB
    5'd29: h_tab = -7'sd11;  // code -3, g = -0.36 dB
    5'd30: h_tab = -7'sd7;  // code -2, g = -0.24 dB
    5'd31: h_tab = -7'sd4;  // code -1, g = -0.12 dB
    default: h_tab = '0;
  endcase
endfunction

// A x (10^(-g/40) - 1)
function automatic logic signed [9:0] dq0_tab(input logic [4:0] k);
  case (k)
    5'd0: dq0_tab = 10'sd0;  // code +0, g = +0.00 dB
    5'd1: dq0_tab = -10'sd24;  // code +1, g = +0.12 dB
    5'd2: dq0_tab = -10'sd48;  // code +2, g = +0.24 dB
    5'd3: dq0_tab = -10'sd72;  // code +3, g = +0.36 dB
    5'd4: dq0_tab = -10'sd96;  // code +4, g = +0.48 dB
    5'd5: dq0_tab = -10'sd120;  // code +5, g = +0.60 dB
    5'd6: dq0_tab = -10'sd143;  // code +6, g = +0.72 dB
    5'd7: dq0_tab = -10'sd166;  // code +7, g = +0.84 dB
    5'd8: dq0_tab = -10'sd189;  // code +8, g = +0.96 dB
    5'd9: dq0_tab = -10'sd212;  // code +9, g = +1.08 dB
    5'd10: dq0_tab = -10'sd235;  // code +10, g = +1.20 dB
    5'd11: dq0_tab = -10'sd258;  // code +11, g = +1.32 dB
    5'd12: dq0_tab = -10'sd280;  // code +12, g = +1.44 dB
    5'd13: dq0_tab = -10'sd302;  // code +13, g = +1.56 dB
    5'd14: dq0_tab = -10'sd324;  // code +14, g = +1.68 dB
    5'd15: dq0_tab = -10'sd346;  // code +15, g = +1.80 dB
    5'd16: dq0_tab = 10'sd384;  // code -15, g = -1.80 dB
    5'd17: dq0_tab = 10'sd384;  // code -15, g = -1.80 dB
    5'd18: dq0_tab = 10'sd357;  // code -14, g = -1.68 dB
    5'd19: dq0_tab = 10'sd331;  // code -13, g = -1.56 dB
    5'd20: dq0_tab = 10'sd304;  // code -12, g = -1.44 dB
    5'd21: dq0_tab = 10'sd278;  // code -11, g = -1.32 dB
    5'd22: dq0_tab = 10'sd252;  // code -10, g = -1.20 dB
    5'd23: dq0_tab = 10'sd226;  // code -9, g = -1.08 dB
    5'd24: dq0_tab = 10'sd200;  // code -8, g = -0.96 dB
    5'd25: dq0_tab = 10'sd174;  // code -7, g = -0.84 dB
    5'd26: dq0_tab = 10'sd149;  // code -6, g = -0.72 dB
    5'd27: dq0_tab = 10'sd124;  // code -5, g = -0.60 dB
    5'd28: dq0_tab = 10'sd99;  // code -4, g = -0.48 dB
    5'd29: dq0_tab = 10'sd74;  // code -3, g = -0.36 dB
    5'd30: dq0_tab = 10'sd49;  // code -2, g = -0.24 dB
    5'd31: dq0_tab = 10'sd24;  // code -1, g = -0.12 dB
    default: dq0_tab = '0;
  endcase
endfunction

// A x tan|delta|, delta = 0.7 deg x skew_trim
function automatic logic [9:0] tt_tab(input logic [4:0] k);
  case (k)
    5'd0: tt_tab = 10'd0;  // code +0, |delta| = 0.0 deg
    5'd1: tt_tab = 10'd43;  // code +1, |delta| = 0.7 deg
    5'd2: tt_tab = 10'd86;  // code +2, |delta| = 1.4 deg
    5'd3: tt_tab = 10'd129;  // code +3, |delta| = 2.1 deg
    5'd4: tt_tab = 10'd172;  // code +4, |delta| = 2.8 deg
    5'd5: tt_tab = 10'd215;  // code +5, |delta| = 3.5 deg
    5'd6: tt_tab = 10'd258;  // code +6, |delta| = 4.2 deg
    5'd7: tt_tab = 10'd302;  // code +7, |delta| = 4.9 deg
    5'd8: tt_tab = 10'd345;  // code +8, |delta| = 5.6 deg
    5'd9: tt_tab = 10'd389;  // code +9, |delta| = 6.3 deg
    5'd10: tt_tab = 10'd432;  // code +10, |delta| = 7.0 deg
    5'd11: tt_tab = 10'd476;  // code +11, |delta| = 7.7 deg
    5'd12: tt_tab = 10'd520;  // code +12, |delta| = 8.4 deg
    5'd13: tt_tab = 10'd564;  // code +13, |delta| = 9.1 deg
    5'd14: tt_tab = 10'd608;  // code +14, |delta| = 9.8 deg
    5'd15: tt_tab = 10'd652;  // code +15, |delta| = 10.5 deg
    5'd16: tt_tab = 10'd652;  // code -15, |delta| = 10.5 deg
    5'd17: tt_tab = 10'd652;  // code -15, |delta| = 10.5 deg
    5'd18: tt_tab = 10'd608;  // code -14, |delta| = 9.8 deg
    5'd19: tt_tab = 10'd564;  // code -13, |delta| = 9.1 deg
    5'd20: tt_tab = 10'd520;  // code -12, |delta| = 8.4 deg
    5'd21: tt_tab = 10'd476;  // code -11, |delta| = 7.7 deg
    5'd22: tt_tab = 10'd432;  // code -10, |delta| = 7.0 deg
    5'd23: tt_tab = 10'd389;  // code -9, |delta| = 6.3 deg
    5'd24: tt_tab = 10'd345;  // code -8, |delta| = 5.6 deg
    5'd25: tt_tab = 10'd302;  // code -7, |delta| = 4.9 deg
    5'd26: tt_tab = 10'd258;  // code -6, |delta| = 4.2 deg
    5'd27: tt_tab = 10'd215;  // code -5, |delta| = 3.5 deg
    5'd28: tt_tab = 10'd172;  // code -4, |delta| = 2.8 deg
    5'd29: tt_tab = 10'd129;  // code -3, |delta| = 2.1 deg
    5'd30: tt_tab = 10'd86;  // code -2, |delta| = 1.4 deg
    5'd31: tt_tab = 10'd43;  // code -1, |delta| = 0.7 deg
    default: tt_tab = '0;
  endcase
endfunction

// A x (1/cos(delta) - 1)
function automatic logic [5:0] sg_tab(input logic [4:0] k);
  case (k)
    5'd0: sg_tab = 6'd0;  // code +0, |delta| = 0.0 deg
    5'd1: sg_tab = 6'd0;  // code +1, |delta| = 0.7 deg
    5'd2: sg_tab = 6'd1;  // code +2, |delta| = 1.4 deg
    5'd3: sg_tab = 6'd2;  // code +3, |delta| = 2.1 deg
    5'd4: sg_tab = 6'd4;  // code +4, |delta| = 2.8 deg
    5'd5: sg_tab = 6'd7;  // code +5, |delta| = 3.5 deg
    5'd6: sg_tab = 6'd9;  // code +6, |delta| = 4.2 deg
    5'd7: sg_tab = 6'd13;  // code +7, |delta| = 4.9 deg
    5'd8: sg_tab = 6'd17;  // code +8, |delta| = 5.6 deg
    5'd9: sg_tab = 6'd21;  // code +9, |delta| = 6.3 deg
    5'd10: sg_tab = 6'd26;  // code +10, |delta| = 7.0 deg
    5'd11: sg_tab = 6'd32;  // code +11, |delta| = 7.7 deg
    5'd12: sg_tab = 6'd38;  // code +12, |delta| = 8.4 deg
    5'd13: sg_tab = 6'd45;  // code +13, |delta| = 9.1 deg
    5'd14: sg_tab = 6'd52;  // code +14, |delta| = 9.8 deg
    5'd15: sg_tab = 6'd60;  // code +15, |delta| = 10.5 deg
    5'd16: sg_tab = 6'd60;  // code -15, |delta| = 10.5 deg
    5'd17: sg_tab = 6'd60;  // code -15, |delta| = 10.5 deg
    5'd18: sg_tab = 6'd52;  // code -14, |delta| = 9.8 deg
    5'd19: sg_tab = 6'd45;  // code -13, |delta| = 9.1 deg
    5'd20: sg_tab = 6'd38;  // code -12, |delta| = 8.4 deg
    5'd21: sg_tab = 6'd32;  // code -11, |delta| = 7.7 deg
    5'd22: sg_tab = 6'd26;  // code -10, |delta| = 7.0 deg
    5'd23: sg_tab = 6'd21;  // code -9, |delta| = 6.3 deg
    5'd24: sg_tab = 6'd17;  // code -8, |delta| = 5.6 deg
    5'd25: sg_tab = 6'd13;  // code -7, |delta| = 4.9 deg
    5'd26: sg_tab = 6'd9;  // code -6, |delta| = 4.2 deg
    5'd27: sg_tab = 6'd7;  // code -5, |delta| = 3.5 deg
    5'd28: sg_tab = 6'd4;  // code -4, |delta| = 2.8 deg
    5'd29: sg_tab = 6'd2;  // code -3, |delta| = 2.1 deg
    5'd30: sg_tab = 6'd1;  // code -2, |delta| = 1.4 deg
    5'd31: sg_tab = 6'd0;  // code -1, |delta| = 0.7 deg
    default: sg_tab = '0;
  endcase
endfunction

// 1/cos(delta) - 1
function automatic logic [3:0] sig_tab(input logic [4:0] k);
  case (k)
    5'd0: sig_tab = 4'd0;  // code +0, |delta| = 0.0 deg
    5'd1: sig_tab = 4'd0;  // code +1, |delta| = 0.7 deg
    5'd2: sig_tab = 4'd0;  // code +2, |delta| = 1.4 deg
    5'd3: sig_tab = 4'd0;  // code +3, |delta| = 2.1 deg
    5'd4: sig_tab = 4'd1;  // code +4, |delta| = 2.8 deg
    5'd5: sig_tab = 4'd1;  // code +5, |delta| = 3.5 deg
    5'd6: sig_tab = 4'd1;  // code +6, |delta| = 4.2 deg
    5'd7: sig_tab = 4'd2;  // code +7, |delta| = 4.9 deg
    5'd8: sig_tab = 4'd2;  // code +8, |delta| = 5.6 deg
    5'd9: sig_tab = 4'd3;  // code +9, |delta| = 6.3 deg
    5'd10: sig_tab = 4'd4;  // code +10, |delta| = 7.0 deg
    5'd11: sig_tab = 4'd5;  // code +11, |delta| = 7.7 deg
    5'd12: sig_tab = 4'd6;  // code +12, |delta| = 8.4 deg
    5'd13: sig_tab = 4'd7;  // code +13, |delta| = 9.1 deg
    5'd14: sig_tab = 4'd8;  // code +14, |delta| = 9.8 deg
    5'd15: sig_tab = 4'd9;  // code +15, |delta| = 10.5 deg
    5'd16: sig_tab = 4'd9;  // code -15, |delta| = 10.5 deg
    5'd17: sig_tab = 4'd9;  // code -15, |delta| = 10.5 deg
    5'd18: sig_tab = 4'd8;  // code -14, |delta| = 9.8 deg
    5'd19: sig_tab = 4'd7;  // code -13, |delta| = 9.1 deg
    5'd20: sig_tab = 4'd6;  // code -12, |delta| = 8.4 deg
    5'd21: sig_tab = 4'd5;  // code -11, |delta| = 7.7 deg
    5'd22: sig_tab = 4'd4;  // code -10, |delta| = 7.0 deg
    5'd23: sig_tab = 4'd3;  // code -9, |delta| = 6.3 deg
    5'd24: sig_tab = 4'd2;  // code -8, |delta| = 5.6 deg
    5'd25: sig_tab = 4'd2;  // code -7, |delta| = 4.9 deg
    5'd26: sig_tab = 4'd1;  // code -6, |delta| = 4.2 deg
    5'd27: sig_tab = 4'd1;  // code -5, |delta| = 3.5 deg
    5'd28: sig_tab = 4'd1;  // code -4, |delta| = 2.8 deg
    5'd29: sig_tab = 4'd0;  // code -3, |delta| = 2.1 deg
    5'd30: sig_tab = 4'd0;  // code -2, |delta| = 1.4 deg
    5'd31: sig_tab = 4'd0;  // code -1, |delta| = 0.7 deg
    default: sig_tab = '0;
  endcase
endfunction
