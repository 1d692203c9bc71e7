#!/usr/bin/env python3
"""Post script of the `ac` bench: figures of the whole chain over the 64 decoder states."""
import math
import os
import sys

import numpy as np

FREQS = np.array([2.8e9, 2.9e9, 3.0e9, 3.1e9, 3.2e9])
LSB_DEG = 360.0 / 64
ZSUM_STATES = 17                      # states 0..16: every (|wI|, |wQ|) pair of the 64 states
# headroom floors (R6, V7): tail = unit source Vdsat <= 0.12 V plus the steering switch; pair and
# cascode = Vdsat at unit density
TAIL_FLOOR, PAIR_FLOOR, CASC_FLOOR = 0.20, 0.10, 0.10
BITS = 6
# the rows' units: bits 0, 3 and 5 of both VGAs, each with mismatch of its own in every sample
ROW_UNITS = [("xvi", "xu0_0"), ("xvi", "xu3_0"), ("xvi", "xu5_0"),
             ("xvq", "xu0_0"), ("xvq", "xu3_0"), ("xvq", "xu5_0")]
ALL_UNITS = [(vga, f"xu{b}_{j}") for vga in ("xvi", "xvq") for b in range(BITS) for j in range(2 ** b)]
# On the extracted core only the bit-0 units keep their schematic names: a higher bit's units are
# interchangeable in the layout-to-schematic match, so their inner nets have layout names.
EXTRACTED_UNITS = [("xvi", "xu0_0"), ("xvq", "xu0_0")]   # the units the extraction names


def wrap(deg):
    """Wrap to (-180, 180]."""
    w = np.mod(np.asarray(deg, dtype=float) + 180.0, 360.0) - 180.0
    return np.where(w == -180.0, 180.0, w)


def read(path):
    """wrdata with wr_singlescale and wr_vecnames, appended once a state: each block starts with a
    header (frequency, then each complex vector's name twice), then rows of scale, re, im, ..."""
    names, rows = None, []
    with open(path) as f:
        for line in f:
            words = line.split()
            if not words:
                continue
            if words[0] == "frequency":
                head = words[1:]
                if len(head) % 2 or head[0::2] != head[1::2]:
                    sys.exit(f"ac_post: {path}: unexpected header {line.strip()}")
                if names is not None and head[0::2] != names:
                    sys.exit(f"ac_post: {path}: headers differ between blocks")
                names = head[0::2]
                continue
            rows.append([float(x) for x in words])
    if names is None or not rows:
        sys.exit(f"ac_post: {path}: no header or no data")
    data = np.array(rows)
    if data.shape[1] != 1 + 2 * len(names):
        sys.exit(f"ac_post: {path}: {data.shape[1]} columns for {len(names)} complex vectors")
    out = {"freq": data[:, 0]}
    for i, name in enumerate(names):
        out[name] = data[:, 1 + 2 * i] + 1j * data[:, 2 + 2 * i]
    return out


def read_raw(path):
    """ASCII raw file of one operating point (ngspice 'write' with filetype=ascii): name -> value."""
    if not os.path.exists(path):
        sys.exit(f"ac_post: {path} missing")
    lines = open(path).read().split("\n")
    try:
        i, j = lines.index("Variables:"), lines.index("Values:")
    except ValueError:
        sys.exit(f"ac_post: {path}: no Variables or Values section")
    names = [ln.split("\t")[2] for ln in lines[i + 1:j]]
    vals = [ln.split() for ln in lines[j + 1:] if ln.strip()]
    if len(vals) != len(names):
        sys.exit(f"ac_post: {path}: {len(vals)} values for {len(names)} variables (one point expected)")
    out = {}
    for name, v in zip(names, vals):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        out[name] = float(v[-1])
    return out


def read_state(path):
    if not os.path.exists(path):
        sys.exit(f"ac_post: {path} missing")
    st = {}
    for line in open(path):
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            st[words[0]] = float(words[2])
    for key in ("op_isign", "op_imag", "op_qsign", "op_qmag", "op_vdd"):
        if key not in st:
            sys.exit(f"ac_post: {path}: no {key}")
    return st


def headroom(folder):
    """Margins of each unit at the 45-degree state: {(vga, unit): (tail, pair, casc, signal_pair_on)},
    and whether the netlist is the flat extracted core."""
    op = read_raw(os.path.join(folder, "ac_op.raw"))
    st = read_state(os.path.join(folder, "ac_op_state.txt"))

    def v(node):
        if node not in op:
            sys.exit(f"ac_post: ac_op.raw has no node {node}")
        return op[node]

    vsp, vsn, vdd = v("xdut.sp"), v("xdut.sn"), v("vdd")
    flat = "xdut.xcore.xvi_xu0_0_t" in op
    out = {}
    for vga, unit in (EXTRACTED_UNITS if flat else ALL_UNITS):
        mag = int(round(st["op_imag" if vga == "xvi" else "op_qmag"]))
        sign = int(round(st["op_isign" if vga == "xvi" else "op_qsign"]))
        bit = int(unit[2:unit.index("_")])
        on = (mag >> bit) & 1 == 1
        # the extracted core is flat (x1/n becomes x1_n); the schematic (signoff sim --schematic) is not
        pre = f"xdut.xcore.{vga}_{unit}_" if flat else f"xdut.xcore.{vga}.{unit}."
        t = v(pre + "t")
        if on:
            dp, dn, src = v(pre + "dp"), v(pre + "dn"), v(pre + "s")
            # sign 0: dp to outp (sp), dn to outn (sn); sign 1 crossed
            tops = (vsp, vsn) if sign == 0 else (vsn, vsp)
        else:
            dp, dn, src = v(pre + "ddp"), v(pre + "ddn"), v(pre + "ds")
            tops = (vdd, vdd)
        # tail: t less its floor; pair: min(drain) less the common source less its floor; casc: the
        # smaller Vds of the two conducting cascodes (to the summing nodes, or vdd) less its floor
        out[(vga, unit)] = (t - TAIL_FLOOR, min(dp, dn) - src - PAIR_FLOOR,
                            min(tops[0] - dp, tops[1] - dn) - CASC_FLOOR, on)
    return out, flat


def main():
    # what benches/ac.sp wrote in its run folder: ac_states.txt, ac_mute.txt, ac_zsum.txt,
    # ac_op.raw and ac_op_state.txt
    folder = os.environ.get("SIGNOFF_DIR", ".")
    st = read(os.path.join(folder, "ac_states.txt"))
    n_states = 64
    if len(st["freq"]) != n_states * len(FREQS):
        sys.exit(f"ac_post: ac_states.txt holds {len(st['freq'])} rows, not {n_states * len(FREQS)}")
    state = np.rint(st["st"].real).astype(int).reshape(n_states, len(FREQS))
    freq = st["freq"].reshape(n_states, len(FREQS))
    if not (state == np.arange(n_states)[:, None]).all() or not np.allclose(freq, FREQS[None, :], rtol=1e-6):
        sys.exit("ac_post: ac_states.txt is not states 0..63 at 2.8..3.2 GHz in order")
    s21 = st["s21"].reshape(n_states, len(FREQS))
    s11 = st["s11"].reshape(n_states, len(FREQS))
    i3 = int(np.argmin(abs(FREQS - 3.0e9)))

    # phase error (specification, "The IP"; R1): arg S21 less state 0's less 5.625 deg x n, wrapped to
    # (-180, 180], the mean over the states removed at each frequency, the rms over the states; the
    # worst frequency is printed. Gain error likewise on 20 log10 |S21|.
    ideal = LSB_DEG * np.arange(n_states)[:, None]
    e = wrap(np.degrees(np.angle(s21)) - np.degrees(np.angle(s21[0:1, :])) - ideal)
    mean_e = np.degrees(np.angle(np.exp(1j * np.radians(e)).mean(axis=0)))
    perr = wrap(e - mean_e[None, :])
    prms = np.sqrt((perr ** 2).mean(axis=0))
    gdb = 20 * np.log10(abs(s21))
    gerr = gdb - gdb.mean(axis=0)[None, :]
    grms = np.sqrt((gerr ** 2).mean(axis=0))
    s21_mean = abs(s21[:, i3]).mean()           # mean magnitude over the states at 3.0 GHz

    mu = read(os.path.join(folder, "ac_mute.txt"))
    mute_below = min(20 * math.log10(abs(s21[:, k]).mean() / abs(mu["s21"][k])) for k in range(len(FREQS)))

    # the sp analysis's node voltages must be the response to rfin (port 3, driven last): S21 from
    # the S matrix and from v(rfout) agree, or the block gains below would be of another port
    if not np.allclose(st["s21n"], st["s21"], rtol=1e-6, atol=1e-9):
        sys.exit("ac_post: 2 v(rfout) differs from s_2_3: the node voltages are not rfin's response")

    z = read(os.path.join(folder, "ac_zsum.txt"))
    if len(z["zsum"]) != ZSUM_STATES * len(FREQS):
        sys.exit(f"ac_post: ac_zsum.txt holds {len(z['zsum'])} rows, not states 0..{ZSUM_STATES - 1} at 5 frequencies")
    zst = np.rint(z["st"].real).astype(int).reshape(ZSUM_STATES, len(FREQS))
    if not (zst == np.arange(ZSUM_STATES)[:, None]).all() or not np.allclose(
            z["freq"].reshape(ZSUM_STATES, len(FREQS)), FREQS[None, :], rtol=1e-6):
        sys.exit(f"ac_post: ac_zsum.txt is not states 0..{ZSUM_STATES - 1} at 2.8..3.2 GHz in order")
    zsum = z["zsum"].reshape(ZSUM_STATES, len(FREQS))[:, i3]
    zmag = 20 * np.log10(abs(zsum))
    zarg = np.degrees(np.angle(zsum))

    # gain of each block at 3.0 GHz in state 0 (wI = A, wQ = 0), R8; incident wave = EMF / 2
    di = st["di"].reshape(n_states, len(FREQS))[0, i3]
    vsum = st["vsum"].reshape(n_states, len(FREQS))[0, i3]
    vd2s = st["vd2s"].reshape(n_states, len(FREQS))[0, i3]
    vout = s21[0, i3] / 2

    hr, flat = headroom(folder)
    rows = np.array([hr[u][:3] for u in (EXTRACTED_UNITS if flat else ROW_UNITS)])
    if not flat:
        # _all: the worst over all 126 units; _sd: the spread over the 78 units whose signal pair
        # conducts, which in a mismatch sample is the within-chip mismatch spread
        every = np.array([hr[u][:3] for u in ALL_UNITS])
        active = np.array([hr[u][:3] for u in ALL_UNITS if hr[u][3]])

    figures = {
        "phase_err_rms_deg": prms.max(),
        "gain_err_rms_db": grms.max(),
        "s21_mean_db": 20 * math.log10(s21_mean),
        "s11_db": (20 * np.log10(abs(s11))).max(),
        "mute_below_db": mute_below,
        "phase_err_max_deg": abs(perr).max(),
        "gain_ppf_db": 20 * math.log10(abs(di) / 0.5),
        "gain_vga_sum_db": 20 * math.log10(abs(vsum / di)),
        "gain_d2s_db": 20 * math.log10(abs(vd2s / vsum)),
        "gain_sf_db": 20 * math.log10(abs(vout / vd2s)),
        "zsum_spread_db": zmag.max() - zmag.min(),
        "zsum_spread_deg": wrap(zarg - zarg[0]).max() - wrap(zarg - zarg[0]).min(),
        "tail_v": rows[:, 0].min() + TAIL_FLOOR,
        "headroom_tail_v": rows[:, 0].min(),
        "headroom_pair_v": rows[:, 1].min(),
        "headroom_casc_v": rows[:, 2].min(),
        "headroom_units": len(rows),              # 2 on the extracted core, 126 on the schematic
    }
    if not flat:
        figures.update({
            "headroom_tail_all_v": every[:, 0].min(),
            "headroom_pair_all_v": every[:, 1].min(),
            "headroom_casc_all_v": every[:, 2].min(),
            "headroom_tail_sd_mv": 1e3 * active[:, 0].std(ddof=1),
            "headroom_pair_sd_mv": 1e3 * active[:, 1].std(ddof=1),
            "headroom_casc_sd_mv": 1e3 * active[:, 2].std(ddof=1),
        })
    for name, value in figures.items():        # "name = number" lines, read by signoff
        print(f"{name} = {value:.4g}")

    with open(os.path.join(folder, "ac_table.txt"), "w") as f:
        f.write("# 64-state table of the ac bench at 3.0 GHz, written by benches/ac_post.py\n")
        f.write("# state  ideal_deg  s21_db  phase_rel_deg  phase_err_deg  gain_err_db\n")
        for n in range(n_states):
            rel = wrap(np.degrees(np.angle(s21[n, i3] / s21[0, i3])))
            f.write(f"{n:5d} {ideal[n, 0]:10.3f} {gdb[n, i3]:7.3f} {rel:13.3f} {perr[n, i3]:13.3f} {gerr[n, i3]:11.3f}\n")
        f.write(f"# rms over the band, worst frequency: phase {prms.max():.3f} deg, gain {grms.max():.3f} dB\n")


if __name__ == "__main__":
    main()
