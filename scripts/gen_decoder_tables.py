#!/usr/bin/env python3
"""Generate rtl/phaser_ctrl_tables.svh, the fixed-point tables of the decoder phaser_ctrl."""
import math
import sys

# The decoder (architecture, "Logic: decoder phaser_ctrl" and "Sleep and the decoder's supply")
# forms, with c = |cos(theta)| and s = |sin(theta)| from one quarter-wave table,
#     |kI1 cos| = A c + d1 c            d1 = A (10^(+g/40) - 1)
#     |kI2 sin| = k2 s                  k2 = A 10^(+g/40) |tan(delta)| = tt + tt h
#     |wQ|      = A s + dq s            dq = A (10^(-g/40) / cos(delta) - 1) = dq0 + sg + dq0 sig
# A c and A s come exactly from a table, so only the trims' small corrections are products, and
# those products are narrow. The coefficients d1, k2 and dq are combinational from the held trim
# codes (design review X3) and registered beside the phase; the weight stage is three narrow
# products of them and the quarter-wave table, two adds and the rounding.
AMP = 55            # full-scale weight in unit slices (architecture: A = 55 of 63)
PHASE_LSB_DEG = 5.625
GAIN_LSB_DB = 0.12
SKEW_LSB_DEG = 0.7

# Fraction bits (the output LSB is one unit slice). Each rounding below costs half its step; over
# every state and trim pair the value before the final rounding is within MAX_ERR_LSB of real
# arithmetic (check_datapath computes the largest error and prints it on every run). At trims 0
# every correction is exactly 0 and the weights are round(A cos), round(A sin) exactly.
F_C = 9       # quarter-wave c, s: 1.0 = 2^F_C
F_T = 8       # A c, A s and the sums
F_D = 6       # d1 = A (10^(g/40) - 1) <= 6.01, k2 = A 10^(g/40) |tan| <= 11.3, dq <= 7.05
F_H = 9       # h = 10^(g/40) - 1, |h| <= 0.110
F_S = 9       # sig = 1/cos(delta) - 1 <= 0.0170
F_SC = 4      # dq0 is cut by F_SC bits for its product with sig


def bits(vmax, signed):
    """Width of a value of magnitude at most vmax."""
    return max(1, int(vmax).bit_length()) + (1 if signed else 0)


# widths from the largest values (A 10^(1.8/40) = 61.0, A tan(10.5 deg) = 10.19, A 10^(1.8/40)
# tan(10.5 deg) = 11.30, A 10^(1.8/40) / cos(10.5 deg) - A = 7.05)
W_C = bits(1 << F_C, False)
W_T = bits(AMP * (1 << F_T), False)
W_D = bits(6.02 * (1 << F_D), True)
W_TT = bits(10.2 * (1 << F_D), False)
W_H = bits(0.11 * (1 << F_H), True)
W_SG = bits(0.94 * (1 << F_D), False)
W_SIG = bits(0.0171 * (1 << F_S) + 1, False)
W_K2 = bits(11.31 * (1 << F_D), False)
W_DQ = bits(7.06 * (1 << F_D), True)
W_P = bits(11.31 * (1 << F_T), True)   # products at 2^F_T: p1, p3 signed, p2 unsigned
MAX_ERR_LSB = 0.03              # fixed-point error allowed before the final rounding


# Trim codes are five-bit two's complement, -15..+15; -16 is resolved here in the tables (entries 16
# and 17 equal), so the logic needs no special case.
def trim_value(code):
    """Five-bit two's-complement code to its value; -16 reads as -15."""
    v = code - 32 if code >= 16 else code
    return -15 if v == -16 else v


def rnd(x):
    """Round half away from zero (symmetric, so mirrored states get mirrored magnitudes)."""
    return int(math.floor(abs(x) + 0.5)) * (1 if x >= 0 else -1)


def rshift(x, n):
    """x / 2^n rounded half up, as the RTL's (x + 2^(n-1)) >>> n does."""
    return (x + (1 << (n - 1))) >> n


def check(name, v, width, signed):
    lo, hi = (-(1 << (width - 1)), (1 << (width - 1)) - 1) if signed else (0, (1 << width) - 1)
    if not lo <= v <= hi:
        sys.exit(f"gen_decoder_tables: {name} value {v} does not fit {width} bits")
    return v


def lit(v, width, signed):
    if not signed:
        return f"{width}'d{v}"
    return f"-{width}'sd{-v}" if v < 0 else f"{width}'sd{v}"


def function(name, width, signed, idx_w, entries, comment):
    ret = f"logic {'signed ' if signed else ''}[{width - 1}:0]"
    out = [f"// {comment}",
           f"function automatic {ret} {name}(input logic [{idx_w - 1}:0] k);",
           "  case (k)"]
    for k, (v, note) in enumerate(entries):
        out.append(f"    {idx_w}'d{k}: {name} = {lit(v, width, signed)};  // {note}")
    out += [f"    default: {name} = '0;", "  endcase", "endfunction", ""]
    return out


# ---- the tables ------------------------------------------------------------------------------
def quarter(j):
    """cos(5.625 deg x j), j = 0..16: the quarter wave."""
    return math.cos(math.radians(PHASE_LSB_DEG * j))


def c_tab(j):
    return check("c", rnd(quarter(j) * (1 << F_C)), W_C, False)


def t_tab(j):
    return check("A c", rnd(AMP * quarter(j) * (1 << F_T)), W_T, False)


def g_of(code):
    return GAIN_LSB_DB * trim_value(code)


def d_of(code):
    return math.radians(SKEW_LSB_DEG * abs(trim_value(code)))


def d1_tab(code):
    return check("d1", rnd(AMP * (10 ** (g_of(code) / 40) - 1) * (1 << F_D)), W_D, True)


def h_tab(code):
    return check("h", rnd((10 ** (g_of(code) / 40) - 1) * (1 << F_H)), W_H, True)


def dq0_tab(code):
    return check("dq0", rnd(AMP * (10 ** (-g_of(code) / 40) - 1) * (1 << F_D)), W_D, True)


def tt_tab(code):
    return check("tt", rnd(AMP * math.tan(d_of(code)) * (1 << F_D)), W_TT, False)


def sg_tab(code):
    return check("sg", rnd(AMP * (1 / math.cos(d_of(code)) - 1) * (1 << F_D)), W_SG, False)


def sig_tab(code):
    return check("sig", rnd((1 / math.cos(d_of(code)) - 1) * (1 << F_S)), W_SIG, False)


# ---- the decoder's arithmetic, bit for bit as rtl/phaser_ctrl.sv does it ----------------------
def coefficients(gcode, scode):
    """The registered coefficients d1, k2 (with the skew's sign) and dq."""
    d1 = d1_tab(gcode)
    tt = tt_tab(scode)
    k2 = check("k2", tt + rshift(tt * h_tab(gcode), F_H), W_K2, False)
    dq0 = dq0_tab(gcode)
    dq = dq0 + sg_tab(scode) + rshift(rshift(dq0, F_SC) * sig_tab(scode), F_S - F_SC)
    check("dq", dq, W_DQ, True)
    return d1, k2, scode >= 16, dq


def weights(p, gcode, scode):
    """Normal mode: the signed values before the final rounding (scale 2^F_T), and the weights."""
    d1, k2, k2neg, dq = coefficients(gcode, scode)
    quad, i = p >> 4, p & 15
    j = 16 - i if quad & 1 else i           # c = quarter(j), s = quarter(16 - j)
    k = 16 - j
    p1 = check("p1", rshift(d1 * c_tab(j), F_D + F_C - F_T), W_P, True)
    p2 = check("p2", rshift(k2 * c_tab(k), F_D + F_C - F_T), W_P, False)
    p3 = check("p3", rshift(dq * c_tab(k), F_D + F_C - F_T), W_P, True)
    a = t_tab(j) + p1                        # |kI1 cos|
    b = p2                                   # |kI2 sin|
    sa = quad in (1, 2)                      # cos < 0
    ss = quad in (2, 3)                      # sin < 0
    sb = ss != k2neg
    vi = (-a if sa else a) + (-b if sb else b)
    vq = -(t_tab(k) + p3) if ss else t_tab(k) + p3
    out = []
    for v in (vi, vq):
        r = min(rshift(abs(v), F_T), 63)
        out.append(-r if v < 0 else r)
    return vi, vq, out[0], out[1]


def check_datapath():
    """Every state at every trim pair: each value fits its width, and the value before the final
    rounding is within MAX_ERR_LSB of real arithmetic. Fails otherwise; prints the largest error
    and how many weights differ from real arithmetic's rounding (none by more than 1)."""
    worst, off = 0.0, 0
    for gcode in range(32):
        for scode in range(32):
            g = g_of(gcode)
            d = math.radians(SKEW_LSB_DEG * trim_value(scode))
            for p in range(64):
                th = math.radians(PHASE_LSB_DEG * p)
                wi = AMP * 10 ** (+g / 40) * (math.cos(th) + math.sin(th) * math.tan(d))
                wq = AMP * 10 ** (-g / 40) * math.sin(th) / math.cos(d)
                vi, vq, ri, rq = weights(p, gcode, scode)
                worst = max(worst, abs(vi / (1 << F_T) - wi), abs(vq / (1 << F_T) - wq))
                for r, w in ((ri, wi), (rq, wq)):
                    e = max(-63, min(63, rnd(w)))
                    if abs(r - e) > 1:
                        sys.exit(f"gen_decoder_tables: weight {r} against {e} at phase {p}")
                    off += r != e
                if gcode == 0 and scode == 0 and (ri, rq) != (rnd(wi), rnd(wq)):
                    sys.exit(f"gen_decoder_tables: trims 0 not exact at phase {p}")
    if worst > MAX_ERR_LSB:
        sys.exit(f"gen_decoder_tables: fixed-point error {worst:.4f} LSB exceeds {MAX_ERR_LSB}")
    print(f"gen_decoder_tables: largest fixed-point error before rounding {worst:.4f} LSB "
          f"(bound {MAX_ERR_LSB}); {off} of {2 * 64 * 32 * 32} weights one off real arithmetic's rounding")


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: gen_decoder_tables.py OUTPUT.svh")
    lines = [
        "// GENERATED FILE - do not edit. Written by scripts/gen_decoder_tables.py",
        "// (regenerate and compare with `make decoder-tables`). Included in the body of module",
        "// phaser_ctrl (rtl/phaser_ctrl.sv): the quarter wave and the trims' corrections, fixed point.",
        f"// Scales: c 2^{F_C}, A c 2^{F_T}, d1 dq0 tt sg 2^{F_D}, h 2^{F_H}, sig 2^{F_S}; "
        "rounding half away from zero.",
        "",
        f"localparam int AMP = {AMP};  // full-scale weight, unit slices",
        f"localparam int F_C = {F_C};",
        f"localparam int F_T = {F_T};",
        f"localparam int F_D = {F_D};",
        f"localparam int F_H = {F_H};",
        f"localparam int F_S = {F_S};",
        f"localparam int F_SC = {F_SC};",
        f"localparam int W_C = {W_C}, W_T = {W_T}, W_D = {W_D}, W_TT = {W_TT}, W_H = {W_H};",
        f"localparam int W_SG = {W_SG}, W_SIG = {W_SIG}, W_K2 = {W_K2}, W_DQ = {W_DQ}, W_P = {W_P};",
        "",
    ]
    q = [f"{PHASE_LSB_DEG * j:.3f} deg" for j in range(17)]
    gn = [f"code {trim_value(c):+d}, g = {g_of(c):+.2f} dB" for c in range(32)]
    dn = [f"code {trim_value(c):+d}, |delta| = {SKEW_LSB_DEG * abs(trim_value(c)):.1f} deg"
          for c in range(32)]
    # one SystemVerilog function per table, indexed by the quarter-wave index or the raw code
    lines += function("c_tab", W_C, False, 5, [(c_tab(j), q[j]) for j in range(17)],
                      "cos(5.625 deg x j), j = 0..16")
    lines += function("t_tab", W_T, False, 5, [(t_tab(j), q[j]) for j in range(17)],
                      "A x cos(5.625 deg x j), j = 0..16")
    lines += function("d1_tab", W_D, True, 5, [(d1_tab(c), gn[c]) for c in range(32)],
                      "A x (10^(+g/40) - 1), g = 0.12 dB x gain_trim")
    lines += function("h_tab", W_H, True, 5, [(h_tab(c), gn[c]) for c in range(32)],
                      "10^(+g/40) - 1")
    lines += function("dq0_tab", W_D, True, 5, [(dq0_tab(c), gn[c]) for c in range(32)],
                      "A x (10^(-g/40) - 1)")
    lines += function("tt_tab", W_TT, False, 5, [(tt_tab(c), dn[c]) for c in range(32)],
                      "A x tan|delta|, delta = 0.7 deg x skew_trim")
    lines += function("sg_tab", W_SG, False, 5, [(sg_tab(c), dn[c]) for c in range(32)],
                      "A x (1/cos(delta) - 1)")
    lines += function("sig_tab", W_SIG, False, 5, [(sig_tab(c), dn[c]) for c in range(32)],
                      "1/cos(delta) - 1")
    # before writing: the decoder's arithmetic on these tables over every state and trim pair
    check_datapath()
    # deterministic, standard library only: the same output on every run
    with open(sys.argv[1], "w", newline="\n") as f:
        f.write("\n".join(lines))


if __name__ == "__main__":
    main()
