#!/usr/bin/env python3
"""Post script of the `ac` bench: figures of the whole chain over the 64 decoder states."""
import math
import os
import re
import sys

import numpy as np

FREQS = np.array([2.8e9, 2.9e9, 3.0e9, 3.1e9, 3.2e9])
LSB_DEG = 360.0 / 64
ZSUM_STATES = 17                      # states 0..16: every (|wI|, |wQ|) pair of the 64 states
# headroom floors (R6, V7): tail = unit source Vdsat <= 0.12 V plus the steering switch; pair and
# cascode = Vdsat at unit density
TAIL_FLOOR, PAIR_FLOOR, CASC_FLOOR = 0.20, 0.10, 0.10
BITS = 6
# with --schematic the units keep their schematic names: every unit of both VGAs is read
ALL_UNITS = [(vga, f"xu{b}_{j}") for vga in ("xvi", "xvq") for b in range(BITS) for j in range(2 ** b)]
# MOS lines of the extracted core: name, drain, gate, source, bulk, model, then parameters
MOS = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sg13_lv_[np]mos)\s+(.*)$", re.I)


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


def extracted_units(path):
    """Every unit of both VGAs in the extracted core, found by its devices (the extraction names
    the inner nets of most units by position only, design review W4): the tail (l = 0.5 um, gate
    ibn_i or ibn_q) gives t and the unit's own source net; the two switches on t (gates i_mag<k> or
    q_mag<k>, and the magb line) give s, ds and the bit; the pair devices on s and ds (gates on the
    filter outputs) give dp, dn, ddp and ddn. Returns [(vga, bit, nets)], nets a dict."""
    if not os.path.exists(path):
        sys.exit(f"ac_post: {path} missing")
    devs, inside = [], False
    for line in open(path):
        low = line.strip().lower()
        if low.startswith(".subckt core "):
            inside = True
            continue
        if inside and low.startswith(".ends"):
            break
        m = MOS.match(line.strip()) if inside else None
        if m:
            d, g, s_, model, pars = m.groups()
            l = re.search(r"\bl=(\S+)", pars)
            devs.append((d.lower(), g.lower(), s_.lower(), model.lower(), l.group(1).lower() if l else ""))
    if not devs:
        sys.exit(f"ac_post: {path} has no transistors in .subckt core")
    on_net = {}
    for dev in devs:
        for n in (dev[0], dev[2]):
            on_net.setdefault(n, []).append(dev)

    def other(dev, net):
        return dev[2] if dev[0] == net else dev[0]

    units = []
    for d, g, s_, model, l in devs:
        if model != "sg13_lv_nmos" or l != "0.5u" or g not in ("ibn_i", "ibn_q") or g in (d, s_):
            continue                  # not a unit tail (vga_ctrl's ibn diode has its gate on a terminal)
        if d.startswith("vss"):       # the extraction may give the tail's terminals either way round
            d, s_ = s_, d
        vga = g[-1]
        nets = {"t": d, "src": s_}
        bit = None
        for sw in on_net.get(d, []):
            if sw[4] != "0.13u":
                continue
            m = re.fullmatch(f"{vga}_mag(\\d)", sw[1])
            if m:
                bit, nets["s"] = int(m.group(1)), other(sw, d)
            elif re.fullmatch(f"xv{vga}_magb\\d", sw[1]):
                nets["ds"] = other(sw, d)
        inp, inn = ("ip", "in") if vga == "i" else ("qp", "qn")
        for side, pos, neg in (("s", "dp", "dn"), ("ds", "ddp", "ddn")):
            for dev in on_net.get(nets.get(side, "?"), []):
                if dev[1] == inp:
                    nets[pos] = other(dev, nets[side])
                elif dev[1] == inn:
                    nets[neg] = other(dev, nets[side])
        missing = [k for k in ("s", "ds", "dp", "dn", "ddp", "ddn") if k not in nets]
        if bit is None or missing:
            sys.exit(f"ac_post: the tail on {d} ({g}): no {'bit' if bit is None else ', '.join(missing)} found")
        units.append((vga, bit, nets))
    counts = [sum(1 for u in units if u[:2] == (v, b)) for v in "iq" for b in range(BITS)]
    if counts != [2 ** b for b in range(BITS)] * 2:
        sys.exit(f"ac_post: units found per VGA and bit {counts}, not 1, 2, 4, ... 32 twice")
    return units


def headroom(folder):
    """Margins of each unit at the 45-degree state: {unit: (tail, pair, casc, signal_pair_on)},
    and whether the netlist is the flat extracted core."""
    op = read_raw(os.path.join(folder, "ac_op.raw"))
    st = read_state(os.path.join(folder, "ac_op_state.txt"))

    def v(node):
        if node not in op:
            sys.exit(f"ac_post: ac_op.raw has no node {node}")
        return op[node]

    vsp, vsn, vdd = v("xdut.sp"), v("xdut.sn"), v("vdd")
    flat = "xdut.xcore.xvi.xu0_0.t" not in op     # the schematic (--schematic) keeps its hierarchy
    if flat:
        units = [(f"xv{vga}_{bit}_{k}", vga, bit, nets) for k, (vga, bit, nets) in
                 enumerate(extracted_units(os.path.join(folder, "cells_active.spice")))]
    else:
        units = []
        for vga, unit in ALL_UNITS:
            pre = f"xdut.xcore.{vga}.{unit}."
            nets = {n: pre + n for n in ("t", "s", "ds", "dp", "dn", "ddp", "ddn")}
            units.append((f"{vga}_{unit}", vga[-1], int(unit[2:unit.index("_")]), nets))

    def vc(net):
        # a net of the core: the extraction's flat name below xdut.xcore; its port vss is the
        # bench's ground (on the capacitance extraction the whole vss net is one node there)
        if net.startswith("xdut."):
            return v(net)
        return 0.0 if net == "vss" else v("xdut.xcore." + net)

    out = {}
    for name, vga, bit, nets in units:
        mag = int(round(st["op_imag" if vga == "i" else "op_qmag"]))
        sign = int(round(st["op_isign" if vga == "i" else "op_qsign"]))
        on = (mag >> bit) & 1 == 1
        t = vc(nets["t"]) - (vc(nets["src"]) if "src" in nets else 0.0)
        if on:
            dp, dn, src = vc(nets["dp"]), vc(nets["dn"]), vc(nets["s"])
            # sign 0: dp to outp (sp), dn to outn (sn); sign 1 crossed
            tops = (vsp, vsn) if sign == 0 else (vsn, vsp)
        else:
            dp, dn, src = vc(nets["ddp"]), vc(nets["ddn"]), vc(nets["ds"])
            tops = (vdd, vdd)
        # tail: t above the tail's own source less its floor; pair: min(drain) less the common
        # source less its floor; casc: the smaller Vds of the two conducting cascodes (to the
        # summing nodes, or vdd) less its floor
        out[name] = (t - TAIL_FLOOR, min(dp, dn) - src - PAIR_FLOOR,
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
    # the rows: the worst over all 126 units of both VGAs (design review W4); _sd: the spread over
    # the 78 units whose signal pair conducts, which in a mismatch sample is the within-chip spread
    rows = np.array([m[:3] for m in hr.values()])
    active = np.array([m[:3] for m in hr.values() if m[3]])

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
        "headroom_units": len(rows),              # 126: every unit of both VGAs
        "headroom_tail_sd_mv": 1e3 * active[:, 0].std(ddof=1),
        "headroom_pair_sd_mv": 1e3 * active[:, 1].std(ddof=1),
        "headroom_casc_sd_mv": 1e3 * active[:, 2].std(ddof=1),
    }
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
