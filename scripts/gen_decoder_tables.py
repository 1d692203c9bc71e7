#!/usr/bin/env python3
"""Generate rtl/phaser_ctrl_tables.svh, the fixed-point tables of the decoder phaser_ctrl.

Usage: gen_decoder_tables.py OUTPUT.svh

The decoder computes, in normal mode (architecture, "Logic: decoder phaser_ctrl"),
    wI = A * 10^(+g/40) * (cos(theta) + sin(theta) * tan(delta))
    wQ = A * 10^(-g/40) *  sin(theta) / cos(delta)
with theta = 5.625 deg x phase, g = 0.12 dB x gain_trim, delta = 0.7 deg x skew_trim, A = 55.
This script writes one SystemVerilog function per table, indexed by the raw input code:
    cos_tab, sin_tab   phase[5:0]      cos, sin(theta)          signed, scale 2^F_TRIG
    gain_i_tab         gain_trim[4:0]  A * 10^(+g/40)           unsigned, scale 2^F_GAIN
    gain_q_tab         gain_trim[4:0]  A * 10^(-g/40)           unsigned, scale 2^F_GAIN
    tan_tab            skew_trim[4:0]  tan(delta)               signed, scale 2^F_TAN
    secm1_tab          skew_trim[4:0]  1 / cos(delta) - 1       unsigned, scale 2^F_SEC
The trim codes are five-bit two's complement, -15..+15; code -16 reads as -15, which is
resolved here in the tables (entries 16 and 17 are equal), so the logic needs no special case.
The amplitude A is folded into the gain tables and also emitted as the localparam AMP.
Deterministic, standard library only: the same output on every run.
"""
import math
import sys

AMP = 55            # full-scale weight in unit slices (architecture: A = 55 of 63)
PHASE_LSB_DEG = 5.625
GAIN_LSB_DB = 0.12
SKEW_LSB_DEG = 0.7

# Fraction bits. The output LSB is one unit slice. Each table's rounding costs at most about
# 0.004 LSB at the output (half a table LSB times the largest factor it meets, about 61), and the
# truncation inside the logic about 0.008 LSB, so the rounded weights equal those of real
# arithmetic except for values within about 0.02 of a half-integer, where they may differ by 1.
# Widths are kept to what the values need: the logic is four small multipliers.
F_TRIG = 13   # cos/sin: 1.0 = 8192, 15-bit signed
F_TAN = 13    # tan(+-10.5 deg) = +-0.185 -> +-1518, 12-bit signed
F_SEC = 14    # 1/cos(10.5 deg) - 1 = 0.0170 -> 279, 9-bit unsigned
F_GAIN = 7    # A*10^(+-1.8/40) <= 61.0 -> 7809, 13-bit unsigned

W_TRIG, W_TAN, W_SEC, W_GAIN = 15, 12, 9, 13


def trim_value(code):
    """Five-bit two's-complement code to its value; -16 reads as -15."""
    v = code - 32 if code >= 16 else code
    return -15 if v == -16 else v


def rnd(x):
    """Round half away from zero (symmetric, so mirrored states get mirrored magnitudes)."""
    return int(math.floor(abs(x) + 0.5)) * (1 if x >= 0 else -1)


def check(name, v, width, signed):
    lo, hi = (-(1 << (width - 1)), (1 << (width - 1)) - 1) if signed else (0, (1 << width) - 1)
    if not lo <= v <= hi:
        sys.exit(f"gen_decoder_tables: {name} value {v} does not fit {width} bits")
    return v


def lit(v, width):
    return f"-{width}'sd{-v}" if v < 0 else f"{width}'sd{v}"


def ulit(v, width):
    return f"{width}'d{v}"


def function(name, ret, idx_w, entries, comment):
    out = [f"// {comment}",
           f"function automatic {ret} {name}(input logic [{idx_w - 1}:0] k);",
           "  case (k)"]
    for k, (text, note) in enumerate(entries):
        out.append(f"    {idx_w}'d{k}: {name} = {text};  // {note}")
    out += [f"    default: {name} = '0;", "  endcase", "endfunction", ""]
    return out


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: gen_decoder_tables.py OUTPUT.svh")
    lines = [
        "// GENERATED FILE - do not edit. Written by scripts/gen_decoder_tables.py",
        "// (regenerate and compare with `make decoder-tables`). Included in the body of module",
        "// phaser_ctrl (rtl/phaser_ctrl.sv): fixed-point tables of cos, sin, A*10^(+-x/40), tan, 1/cos - 1.",
        f"// Scales: cos/sin 2^{F_TRIG}, tan 2^{F_TAN}, 1/cos - 1 2^{F_SEC}, gain 2^{F_GAIN}; rounding half away from zero.",
        "",
        f"localparam int AMP = {AMP};  // full-scale weight, unit slices",
        f"localparam int F_TRIG = {F_TRIG};",
        f"localparam int F_TAN = {F_TAN};",
        f"localparam int F_SEC = {F_SEC};",
        f"localparam int F_GAIN = {F_GAIN};",
        "",
    ]
    cos_e, sin_e = [], []
    for p in range(64):
        th = math.radians(PHASE_LSB_DEG * p)
        c = check("cos", rnd(math.cos(th) * (1 << F_TRIG)), W_TRIG, True)
        s = check("sin", rnd(math.sin(th) * (1 << F_TRIG)), W_TRIG, True)
        cos_e.append((lit(c, W_TRIG), f"{PHASE_LSB_DEG * p:.3f} deg"))
        sin_e.append((lit(s, W_TRIG), f"{PHASE_LSB_DEG * p:.3f} deg"))
    gi_e, gq_e, tan_e, sec_e = [], [], [], []
    for code in range(32):
        v = trim_value(code)
        g = GAIN_LSB_DB * v
        gi = check("gain_i", rnd(AMP * 10 ** (+g / 40) * (1 << F_GAIN)), W_GAIN, False)
        gq = check("gain_q", rnd(AMP * 10 ** (-g / 40) * (1 << F_GAIN)), W_GAIN, False)
        gi_e.append((ulit(gi, W_GAIN), f"code {v:+d}, g = {g:+.2f} dB"))
        gq_e.append((ulit(gq, W_GAIN), f"code {v:+d}, g = {g:+.2f} dB"))
        d = math.radians(SKEW_LSB_DEG * v)
        t = check("tan", rnd(math.tan(d) * (1 << F_TAN)), W_TAN, True)
        sc = check("secm1", rnd((1 / math.cos(d) - 1) * (1 << F_SEC)), W_SEC, False)
        tan_e.append((lit(t, W_TAN), f"code {v:+d}, delta = {SKEW_LSB_DEG * v:+.1f} deg"))
        sec_e.append((ulit(sc, W_SEC), f"code {v:+d}, delta = {SKEW_LSB_DEG * v:+.1f} deg"))
    lines += function("cos_tab", f"logic signed [{W_TRIG - 1}:0]", 6, cos_e, "cos(5.625 deg x phase)")
    lines += function("sin_tab", f"logic signed [{W_TRIG - 1}:0]", 6, sin_e, "sin(5.625 deg x phase)")
    lines += function("gain_i_tab", f"logic [{W_GAIN - 1}:0]", 5, gi_e, "A x 10^(+g/40), g = 0.12 dB x gain_trim")
    lines += function("gain_q_tab", f"logic [{W_GAIN - 1}:0]", 5, gq_e, "A x 10^(-g/40), g = 0.12 dB x gain_trim")
    lines += function("tan_tab", f"logic signed [{W_TAN - 1}:0]", 5, tan_e, "tan(delta), delta = 0.7 deg x skew_trim")
    lines += function("secm1_tab", f"logic [{W_SEC - 1}:0]", 5, sec_e, "1/cos(delta) - 1, delta = 0.7 deg x skew_trim")
    with open(sys.argv[1], "w", newline="\n") as f:
        f.write("\n".join(lines))


if __name__ == "__main__":
    main()
