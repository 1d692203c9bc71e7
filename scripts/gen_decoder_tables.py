#!/usr/bin/env python3
"""Generate rtl/phaser_ctrl_tables.svh, the fixed-point tables of the decoder phaser_ctrl."""
import math
import sys

# The decoder (architecture, "Logic: decoder phaser_ctrl") forms wI = kI1 cos(theta) + kI2 sin(theta)
# and wQ = kQ sin(theta), with kI1 = A 10^(+g/40), kI2 = A 10^(+g/40) tan(delta) and
# kQ = A 10^(-g/40) / cos(delta) registered ahead of the weights (kI2 and kQ each one product of two
# tables, truncated to the gain scale 2^F_GAIN) and cos, sin registered beside them.
AMP = 55            # full-scale weight in unit slices (architecture: A = 55 of 63)
PHASE_LSB_DEG = 5.625
GAIN_LSB_DB = 0.12
SKEW_LSB_DEG = 0.7

# Fraction bits. The output LSB is one unit slice. The cos/sin tables' rounding costs at most
# 61 x 2^-14 = 0.004 LSB at the output, the gain tables' at most 2^-9 = 0.002, the products kI2
# and kQ (tan and 1/cos at 2^-12, truncated to 2^-8) at most about 0.006: over every state and
# trim pair the value before the final rounding is within 0.0125 LSB of real arithmetic (the
# largest error, which check_datapath below computes and prints on every run), so the rounded weights equal those of
# real arithmetic except for values that close to a half-integer, where they may differ by 1.
# Widths are kept to what the values need: two trim products ahead of the input-stage registers,
# three multipliers after them.
F_TRIG = 13   # cos/sin: 1.0 = 8192, 15-bit signed
F_TAN = 12    # tan(+-10.5 deg) = +-0.185 -> +-758, 11-bit signed
F_SEC = 12    # 1/cos(10.5 deg) = 1.0170 -> 4166, 13-bit unsigned
F_GAIN = 8    # A*10^(+-1.8/40) <= 61.0 -> 15618, 14-bit unsigned

W_TRIG, W_TAN, W_SEC, W_GAIN = 15, 11, 13, 14
W_KI2, W_KQ, W_P = 13, 14, 28   # registers ki2_q (signed), kq_q (unsigned); products (signed)
MAX_ERR_LSB = 0.02              # fixed-point error allowed before the final rounding


# Trim codes are five-bit two's complement, -15..+15; -16 is resolved here in the tables (entries 16
# and 17 equal), so the logic needs no special case.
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


def datapath(p, gcode, scode):
    """The decoder's normal-mode arithmetic on these tables, bit for bit as rtl/phaser_ctrl.sv
    does it: the registered coefficients (kI2 and kQ truncated, floor, to 2^F_GAIN) and the two
    products at scale 2^(F_GAIN + F_TRIG) before the final rounding."""
    th = math.radians(PHASE_LSB_DEG * p)
    c, s = rnd(math.cos(th) * (1 << F_TRIG)), rnd(math.sin(th) * (1 << F_TRIG))
    v = trim_value(gcode)
    g = GAIN_LSB_DB * v
    gi = rnd(AMP * 10 ** (+g / 40) * (1 << F_GAIN))
    gq = rnd(AMP * 10 ** (-g / 40) * (1 << F_GAIN))
    d = math.radians(SKEW_LSB_DEG * trim_value(scode))
    t = rnd(math.tan(d) * (1 << F_TAN))
    sc = rnd((1 / math.cos(d)) * (1 << F_SEC))
    ki1 = gi
    ki2 = check("kI2", (gi * t) >> F_TAN, W_KI2, True)        # Python's >> is a floor, as >>>
    kq = check("kQ", (gq * sc) >> F_SEC, W_KQ, False)
    pi = check("wI product", ki1 * c + ki2 * s, W_P, True)
    pq = check("wQ product", kq * s, W_P, True)
    return pi, pq


def check_datapath():
    """Every state at every trim pair: the registers and products fit their widths, and the value
    before the final rounding is within MAX_ERR_LSB of real arithmetic (the bound that the
    decoder's benches allow for the fixed point). Fails otherwise; prints the largest error."""
    worst = 0.0
    scale = 1 << (F_GAIN + F_TRIG)
    for gcode in range(32):
        for scode in range(32):
            g = GAIN_LSB_DB * trim_value(gcode)
            d = math.radians(SKEW_LSB_DEG * trim_value(scode))
            for p in range(64):
                th = math.radians(PHASE_LSB_DEG * p)
                wi = AMP * 10 ** (+g / 40) * (math.cos(th) + math.sin(th) * math.tan(d))
                wq = AMP * 10 ** (-g / 40) * math.sin(th) / math.cos(d)
                pi, pq = datapath(p, gcode, scode)
                worst = max(worst, abs(pi / scale - wi), abs(pq / scale - wq))
    if worst > MAX_ERR_LSB:
        sys.exit(f"gen_decoder_tables: fixed-point error {worst:.4f} LSB exceeds {MAX_ERR_LSB}")
    print(f"gen_decoder_tables: largest fixed-point error before rounding {worst:.4f} LSB "
          f"(bound {MAX_ERR_LSB})")


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: gen_decoder_tables.py OUTPUT.svh")
    # A is folded into the gain tables and also emitted as the localparam AMP
    lines = [
        "// GENERATED FILE - do not edit. Written by scripts/gen_decoder_tables.py",
        "// (regenerate and compare with `make decoder-tables`). Included in the body of module",
        "// phaser_ctrl (rtl/phaser_ctrl.sv): fixed-point tables of cos, sin, A*10^(+-x/40), tan, 1/cos.",
        f"// Scales: cos/sin 2^{F_TRIG}, tan 2^{F_TAN}, 1/cos 2^{F_SEC}, gain 2^{F_GAIN}; rounding half away from zero.",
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
        sc = check("sec", rnd((1 / math.cos(d)) * (1 << F_SEC)), W_SEC, False)
        tan_e.append((lit(t, W_TAN), f"code {v:+d}, delta = {SKEW_LSB_DEG * v:+.1f} deg"))
        sec_e.append((ulit(sc, W_SEC), f"code {v:+d}, delta = {SKEW_LSB_DEG * v:+.1f} deg"))
    # one SystemVerilog function per table, indexed by the raw input code:
    #   cos_tab, sin_tab  phase[5:0]      signed, scale 2^F_TRIG
    #   gain_i_tab        gain_trim[4:0]  A 10^(+g/40), unsigned, scale 2^F_GAIN
    #   gain_q_tab        gain_trim[4:0]  A 10^(-g/40), unsigned, scale 2^F_GAIN
    #   tan_tab           skew_trim[4:0]  tan(delta), signed, scale 2^F_TAN
    #   sec_tab           skew_trim[4:0]  1 / cos(delta), unsigned, scale 2^F_SEC
    lines += function("cos_tab", f"logic signed [{W_TRIG - 1}:0]", 6, cos_e, "cos(5.625 deg x phase)")
    lines += function("sin_tab", f"logic signed [{W_TRIG - 1}:0]", 6, sin_e, "sin(5.625 deg x phase)")
    lines += function("gain_i_tab", f"logic [{W_GAIN - 1}:0]", 5, gi_e, "A x 10^(+g/40), g = 0.12 dB x gain_trim")
    lines += function("gain_q_tab", f"logic [{W_GAIN - 1}:0]", 5, gq_e, "A x 10^(-g/40), g = 0.12 dB x gain_trim")
    lines += function("tan_tab", f"logic signed [{W_TAN - 1}:0]", 5, tan_e, "tan(delta), delta = 0.7 deg x skew_trim")
    lines += function("sec_tab", f"logic [{W_SEC - 1}:0]", 5, sec_e, "1/cos(delta), delta = 0.7 deg x skew_trim")
    # before writing: the decoder's arithmetic on these tables over every state and trim pair
    check_datapath()
    # deterministic, standard library only: the same output on every run
    with open(sys.argv[1], "w", newline="\n") as f:
        f.write("\n".join(lines))


if __name__ == "__main__":
    main()
