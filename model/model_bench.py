#!/usr/bin/env python3
"""The model bench: block simulations, the model's parameters, the production trim and the 64 states."""
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()
FREQS = [2.8e9, 2.9e9, 3.0e9, 3.1e9, 3.2e9]
NF = len(FREQS)
TRIM_VDD, TRIM_TEMP = 1.20, 27.0
TRIM_BITS = [0, 1, 2, 4, 5]          # 55 = 110111b, the magnitude of I-only and Q-only (A = 55)
N_ANCHORS = [55, 78]                 # |wI| + |wQ| of the 64 states runs from 55 to 78 units
N_UNIT_OP = 64                       # the core operating point whose DC current gives the unit current
Z0 = 50.0


def fail(msg):
    print(f"model_bench: {msg}", file=sys.stderr)
    sys.exit(1)


def env(name):
    v = os.environ.get(name)
    if v is None or v == "":
        fail(f"${name} is not set (run by signoff as a command bench)")
    return v


# ---- ngspice set-up -------------------------------------------------------------------------
def write_spiceinit(run):
    osdi = os.path.join(env("PDK_ROOT") if os.environ.get("PDK_ROOT") else "/opt/pdk",
                        "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for f in ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]:
        p = os.path.join(osdi, f)
        if not os.path.exists(p):
            fail(f"kit model {p} not found")
        lines.append(f"osdi {p}")
    with open(os.path.join(run, ".spiceinit"), "w") as fh:
        fh.write("\n".join(lines) + "\n")


def _join_continuations(lines):
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] = out[-1].rstrip("\n") + " " + line[1:].strip() + "\n"
        else:
            out.append(line)
    return out


def inert_free_netlist(src, dst):
    """The netlist as the chain benches simulate it: the extracted core less its inert devices, with
    its parallel MOS fingers merged; every other cell as it was. Returns (dropped, merged).

    - Inert: drain, gate, source and bulk on one net (the dummy ring, all on vss); such a device
      adds nothing to any node equation (Design failures, "A third of the core's transistors do
      nothing").
    - Parallel: the extraction gives each finger its own device (a unit's tail is 8 of them). Fingers
      with the same model, w, l, gate, bulk and drain/source nets become one device with m = their
      count and their mean junction areas and perimeters, taken on each finger's own drain and source
      side: the same currents and charges. The kit scales delvto and factuo mismatch by m*w*l, as
      for separate fingers; its w and l mismatch is drawn once for the merged device, where separate
      fingers averaged theirs, so those two terms spread wider (Design failures, "Parallel fingers
      simulated one by one").
    """
    lines = _join_continuations(open(src).readlines())
    out, groups, order = [], {}, []
    in_core = False
    dropped = merged = 0
    for line in lines:
        low = line.lower()
        if low.startswith(".subckt core "):
            in_core = True
        elif low.startswith(".ends") and in_core:
            for key in order:
                out.append(_merged_line(groups[key]))
                merged += len(groups[key]) - 1
            groups, order = {}, []
            in_core = False
        t = line.split()
        if line[:1] in "Xx" and len(t) > 5 and "cap_" not in line and t[1] == t[2] == t[3] == t[4]:
            dropped += 1
            continue
        if in_core and line[:1] in "Xx" and len(t) > 5 and "cap_" not in line:
            if t[5].startswith("sg13_") and "=" not in t[5]:
                p = dict(x.split("=", 1) for x in t[6:] if "=" in x)
                if set(p) <= {"w", "l", "ad", "as", "pd", "ps", "pre_layout"} and {"w", "l"} <= set(p):
                    d, g, s_, b = t[1:5]
                    key = (t[5], g, b, p["w"], p["l"], p.get("pre_layout"), tuple(sorted((d, s_))))
                    if key not in groups:
                        groups[key] = []
                        order.append(key)
                    groups[key].append((t[0], d, g, s_, b, t[5], p))
                    continue
        out.append(line)
    with open(dst, "w") as fo:
        fo.writelines(out)
    return dropped, merged


def _si(v):
    """A SPICE number with an engineering suffix (as Magic writes them) as a float."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    v = v.strip().lower()
    if v[-1:] in scale:
        return float(v[:-1]) * scale[v[-1]]
    return float(v)


def _merged_line(fingers):
    name, d, g, s_, b, model, p = fingers[0]
    if len(fingers) == 1:
        rest = " ".join(f"{k}={v}" for k, v in p.items())
        return f"{name} {d} {g} {s_} {b} {model} {rest}\n"
    n = len(fingers)
    sums = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    for _, fd, _, fs, _, _, fp in fingers:
        flip = fd != d      # this finger's drain is the merged device's source
        for k in sums:
            src = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[k] if flip else k
            sums[k] += _si(fp.get(src, "0"))
    geo = " ".join(f"{k}={sums[k] / n:.6g}" for k in ("ad", "pd", "as", "ps"))
    pre = f" pre_layout={p['pre_layout']}" if "pre_layout" in p else ""
    return f"{name} {d} {g} {s_} {b} {model} {geo} w={p['w']} l={p['l']} m={n}{pre}\n"


def vcm_caps(src):
    """The extraction's cap_cmim devices between vcm and vss, as lines for load_blocks.sp."""
    out = []
    in_core = False
    for line in open(src):
        if line.lower().startswith(".subckt core "):
            in_core = True
        elif line.lower().startswith(".ends") and in_core:
            break
        elif in_core and "cap_cmim" in line:
            t = line.split()
            if sorted(t[1:3]) == ["vcm", "vss"]:
                out.append(f"xcvcm{len(out)} vcm 0 " + " ".join(t[3:]))
    return out


def run_ngspice(run, deck, log):
    with open(os.path.join(run, log), "w") as fh:
        r = subprocess.run(["ngspice", "-b", deck], cwd=run, stdout=fh, stderr=subprocess.STDOUT)
    text = open(os.path.join(run, log)).read()
    # an analysis aborted and solved again by the gmin-stepping retry (solved()) is no failure; its
    # first attempt leaves one "aborted" line and one "could not be simulated" error behind
    retries = text.count("op retry: gmin stepping")
    aborted = len(re.findall(r"aborted", text, re.I))
    errors = [l for l in re.findall(r"^\s*Error.*$", text, re.I | re.M)
              if "operating point could not be simulated" not in l]
    op_errors = len(re.findall(r"operating point could not be simulated", text))
    if (r.returncode != 0 or errors or "simulation interrupted" in text or "op retry failed" in text
            or aborted > retries or op_errors > retries):
        fail(f"ngspice {deck} failed (exit {r.returncode}); see {log}")


def read_wrdata(path, names):
    """wrdata of complex vectors with wr_singlescale and wr_vecnames: frequency, then re im pairs."""
    if not os.path.exists(path):
        fail(f"{os.path.basename(path)} missing: the simulation did not write it")
    rows = [l.split() for l in open(path) if l.strip()]
    data = np.array([[float(x) for x in r] for r in rows[1:]])
    if data.shape != (NF, 1 + 2 * len(names)):
        fail(f"{os.path.basename(path)}: {data.shape} values, expected {(NF, 1 + 2 * len(names))}")
    if not np.allclose(data[:, 0], FREQS, rtol=1e-9):
        fail(f"{os.path.basename(path)}: frequencies {data[:, 0]}")
    return {n: data[:, 1 + 2 * i] + 1j * data[:, 2 + 2 * i] for i, n in enumerate(names)}


def read_matrix(path, nports):
    names = [f"y_{i}_{j}" for i in range(1, nports + 1) for j in range(1, nports + 1)]
    d = read_wrdata(path, names)
    y = np.zeros((NF, nports, nports), complex)
    for i in range(nports):
        for j in range(nports):
            y[:, i, j] = d[f"y_{i + 1}_{j + 1}"]
    return y


def read_values(path):
    if not os.path.exists(path):
        fail(f"{os.path.basename(path)} missing: the simulation did not write it")
    vals = {}
    for line in open(path):
        m = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if m:
            vals[m.group(1)] = float(m.group(2))
    return vals


# ---- the states and the decks' control sections --------------------------------------------
def pins(isg, imag, qsg, qmag, vdd):
    """alter lines for the phaser's sign and magnitude pins (benches/pins.inc)."""
    out = [f"alter visg dc = {isg * vdd}", f"alter vqsg dc = {qsg * vdd}"]
    for k in range(6):
        out.append(f"alter vim{k} dc = {((imag >> k) & 1) * vdd}")
        out.append(f"alter vqm{k} dc = {((qmag >> k) & 1) * vdd}")
    return out


def core_states(trim_only):
    """(name, i_sign, i_mag, q_sign, q_mag): slice k on in both VGAs at once.

    At the corner: both VGAs parked (sign 0 and 1) and slice k on with sign s (14 points). At the
    trim condition (1.20 V, 27 C; the same process, RC and seed, in the same ngspice run so that
    the mismatch draw is the same): parked, and the slices of I-only and Q-only (6 points)."""
    st = [("park0", 0, 0, 0, 0)]
    if trim_only:
        st += [(f"b{k}s0", 0, 1 << k, 0, 1 << k) for k in TRIM_BITS]
    else:
        st += [("park1", 1, 0, 1, 0)]
        st += [(f"b{k}s{s}", s, 1 << k, s, 1 << k) for k in range(6) for s in (0, 1)]
    return st


def condition_lines(vdd, temp):
    # gmin stepping first below 0 C, where source stepping failed for every point (solved()), with
    # gmin divided by 30 a step instead of 10: 80 to 110 iterations a point where 10 took about 190
    # (Design failures, "Gmin stepping at -40 C")
    return [f"option temp = {temp}", f"alter vsup dc = {vdd}", f"alter ven dc = {vdd}",
            f"set op_gmin = {1 if temp < 0 else 0}", "optran 0 $op_gmin 1 0 1u 0",
            f"set gmin_factor = {30 if temp < 0 else 10}", "option gminfactor=$gmin_factor"]


# Operating points by source stepping first (`optran 0 0 1 0 1u 0`: no plain Newton, no gmin stepping,
# source stepping, no transient operating point): 96 iterations where gmin stepping took 187 on the
# whole chain (Design failures, "Every operating point of the ac bench by gmin stepping"); below 0 C
# gmin stepping goes first (condition_lines; Design failures, "Source stepping failed at -40 C").
# Where an operating point does not converge (ngspice sets $sim_status), the same analysis is run
# again with gmin stepping before source stepping (Design failures, "Source stepping alone failed
# in one model sample").
OP_SOURCE = "optran 0 0 1 0 1u 0"
OP_GMIN = "optran 0 1 1 0 1u 0"


def solved(analysis):
    """The analysis, and again with gmin stepping if its operating point did not converge."""
    return [analysis, "if $sim_status = 1", 'echo "op retry: gmin stepping"', OP_GMIN,
            "option gminfactor=10", analysis, "optran 0 $op_gmin 1 0 1u 0",
            "option gminfactor=$gmin_factor", "if $sim_status = 1", 'echo "op retry failed"', "end",
            "end"]


def core_control(conds):
    ys = " ".join(f"y_{i}_{j}" for i in range(1, 8) for j in range(1, 8))
    c = [".control", OP_SOURCE, "option keepopinfo", "set wr_singlescale", "set wr_vecnames"]

    for cname, vdd, temp, trim_only in conds:
        c += condition_lines(vdd, temp)
        c += [f"alter vsp dc = {vdd - 0.25}", f"alter vsn dc = {vdd - 0.25}"]
        for name, isg, imag, qsg, qmag in core_states(trim_only):

            c += pins(isg, imag, qsg, qmag, vdd)
            c += solved("sp lin 5 2.8g 3.2g") + [f"wrdata core_{cname}_{name}.txt {ys}",
                  "setplot op1",
                  "let isp_dc = i(vsp)", "let isn_dc = i(vsn)", "let vcm_dc = v(vcm)",
                  f"echo \"isp = $&isp_dc\" > core_{cname}_{name}_dc.txt",
                  f"echo \"isn = $&isn_dc\" >> core_{cname}_{name}_dc.txt",
                  f"echo \"vcm = $&vcm_dc\" >> core_{cname}_{name}_dc.txt",
                  "destroy all"]
    c += [".endc", ".end"]
    return c


def load_control(conds, unit_dc, wake):
    ys = " ".join(f"y_{i}_{j}" for i in range(1, 4) for j in range(1, 4))
    c = [".control", OP_SOURCE, "set wr_singlescale", "set wr_vecnames"]
    for cname, vdd, temp, _ in conds:
        c += condition_lines(vdd, temp)
        up, un = unit_dc[cname]
        for n in [0] + N_ANCHORS:
            c += [f"alter isp dc = {n * up}", f"alter isn dc = {n * un}"]
            c += solved("sp lin 5 2.8g 3.2g") + [f"wrdata load_{cname}_n{n}.txt {ys}", "destroy all"]
    if wake:
        cname, vdd, temp = wake
        c += condition_lines(vdd, temp)
        # the ports' 1 F couplings off: they would hold the summing nodes through 50 ohm
        c += ["alter cp1 c = 1e-18", "alter cp2 c = 1e-18",
              "save v(vcm) v(sp) v(sn) v(d2o) v(xsf.src)",
              ] + solved("tran 50p 400n 0 0.5n") + [
              "wrdata load_wake.txt v(vcm) v(sp) v(sn) v(d2o) v(xsf.src)",
              "destroy all"]
    c += [".endc", ".end"]
    return c


# ---- network algebra ------------------------------------------------------------------------
def gate_voltages(y):
    """Ports 1..5 (rfin, ip, in, qp, qn) of the core with rfin driven by 1 V EMF behind 50 ohm,
    the filter outputs open and the summing nodes (6, 7) shorted: the port voltages."""
    v = np.zeros((NF, 5), complex)
    for f in range(NF):
        a = y[f, :5, :5].copy()
        a[0, 0] += 1 / Z0
        b = np.zeros(5, complex)
        b[0] = 1 / Z0
        v[f] = np.linalg.solve(a, b)
    return v


def output_admittance(y):
    """The core's 2x2 admittance at the summing nodes, rfin behind 50 ohm, filter outputs open."""
    yo = np.zeros((NF, 2, 2), complex)
    for f in range(NF):
        yxx = y[f, :5, :5].copy()
        yxx[0, 0] += 1 / Z0
        yo[f] = y[f, 5:, 5:] - y[f, 5:, :5] @ np.linalg.solve(yxx, y[f, :5, 5:])
    return yo


def vga_current(y, v, gates):
    """Current that a VGA injects into the summing nodes (2 x NF): -sum over its gates Y[n,g] V_g."""
    return np.array([-sum(y[:, 5 + n, g] * v[:, g] for g in gates) for n in range(2)])


def hout(yl, yo):
    """Hout per node (2 x NF): S21 per ampere into sp, sn; load Y (sp, sn, rfout) plus the core's
    output admittance, rfout into 50 ohm."""
    h = np.zeros((2, NF), complex)
    for f in range(NF):
        a = yl[f].copy()
        a[:2, :2] += yo[f]
        a[2, 2] += 1 / Z0
        z = np.linalg.inv(a)
        h[:, f] = 2 * z[2, :2]
    return h


GATES = {0: [1, 2], 1: [3, 4]}      # I VGA on ip, in; Q VGA on qp, qn


def parameters(run, cname, trim_only, wake_ns):
    y = {name: read_matrix(os.path.join(run, f"core_{cname}_{name}.txt"), 7)
         for name, *_ in core_states(trim_only)}
    v = {name: gate_voltages(m) for name, m in y.items()}
    lines = [f"# model parameters at {cname} (model/model_bench.py from core_blocks.sp and "
             f"load_blocks.sp in this run folder)"]
    for i, f in enumerate(FREQS):
        lines.append(f"f {i} {f:.6e}")
    # Hout at the two unit counts, with the core's output admittance at slice 5 on (64 units)
    ref = "b5s0" if "b5s0" in y else "park0"
    yo = output_admittance(y[ref])
    for n in N_ANCHORS:
        h = hout(read_matrix(os.path.join(run, f"load_{cname}_n{n}.txt"), 3), yo)
        for node in range(2):
            for i in range(NF):
                lines.append(f"hout {n} {node} {i} {h[node, i].real:.9e} {h[node, i].imag:.9e}")
    # Hmute: the parked core's short-circuit currents through the unloaded-by-current output path
    h0 = hout(read_matrix(os.path.join(run, f"load_{cname}_n0.txt"), 3),
              output_admittance(y["park0"]))
    yp = {s: y.get(f"park{s}") for s in (0, 1)}
    for si in (0, 1):
        for sq in (0, 1):
            if yp[si] is None or yp[sq] is None:
                continue
            direct = -y["park0"][:, 5:, 0].T * v["park0"][:, 0]
            cur = direct + vga_current(yp[si], v[f"park{si}"], GATES[0]) \
                + vga_current(yp[sq], v[f"park{sq}"], GATES[1])
            hm = (h0 * cur).sum(axis=0)
            for i in range(NF):
                lines.append(f"hmute {si} {sq} {i} {hm[i].real:.9e} {hm[i].imag:.9e}")
    # slices: dg = the VGA's current with slice k on less its current parked (same sign)
    for name in y:
        m = re.match(r"b(\d)s(\d)", name)
        if not m:
            continue
        k, s = int(m.group(1)), int(m.group(2))
        for vga in (0, 1):
            dg = vga_current(y[name], v[name], GATES[vga]) \
                - vga_current(y[f"park{s}"], v[f"park{s}"], GATES[vga])
            for node in range(2):
                for i in range(NF):
                    lines.append(f"dg {vga} {k} {s} {node} {i} "
                                 f"{dg[node, i].real:.9e} {dg[node, i].imag:.9e}")
    if wake_ns is not None:
        lines.append(f"twake {wake_ns:.4f}")
    path = os.path.join(run, f"params_{cname}.txt")
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    return path


def wake_time(run, vdd):
    """t_wake: the last time after en rises (1 ns) at which a watched node is more than 1 % of
    VDD away from its final value (the run's last point)."""
    path = os.path.join(run, "load_wake.txt")
    if not os.path.exists(path):
        fail("load_wake.txt missing: the wake-up transient did not write it")
    rows = [l.split() for l in open(path) if l.strip()]
    d = np.array([[float(x) for x in r] for r in rows[1:]])
    t = d[:, 0]
    nodes = {"vcm": d[:, 1], "cm": (d[:, 2] + d[:, 3]) / 2, "d2o": d[:, 4], "sf": d[:, 5]}
    band = 0.01 * vdd
    last = 0.0
    for w in nodes.values():
        out = np.nonzero(np.abs(w - w[-1]) > band)[0]
        if len(out):
            last = max(last, t[out[-1]])
    if last > 0.9 * t[-1]:
        fail(f"wake-up transient not settled within its {t[-1] * 1e9:.0f} ns")
    return (last - 1e-9) * 1e9


def block_params(run, with_trim=True):
    """Steps 1 and 2: the block simulations and the two parameter files (trim, corner)."""
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    vdd, temp = float(env("SIGNOFF_VDD")), float(env("SIGNOFF_TEMP"))
    write_spiceinit(run)
    cells = os.path.join(run, "cells_active.spice")
    dropped, merged = inert_free_netlist(netlist, cells)
    same = abs(vdd - TRIM_VDD) < 1e-9 and abs(temp - TRIM_TEMP) < 1e-9
    # conditions: (name, vdd, temp, trim_only)
    conds = [("corner", vdd, temp, False)]
    if with_trim and not same:
        conds.append(("trim", TRIM_VDD, TRIM_TEMP, True))

    def deck(template, out, control, subs):
        text = open(os.path.join(ROOT, "model", template)).read()
        for k, val in subs.items():
            text = text.replace(f"@{k}@", val)
        with open(os.path.join(run, out), "w") as fh:
            fh.write(text + "\n" + "\n".join(control) + "\n")

    subs = {"HEADER": header, "NETLIST": cells, "ROOT": ROOT}
    deck("core_blocks.sp", "core_blocks.sp", core_control(conds), subs)
    run_ngspice(run, "core_blocks.sp", "core_blocks.log")

    # the unit current into each summing node, from slice 5 on in both VGAs (64 units)
    unit_dc = {}
    for cname, *_ in conds:
        dc = read_values(os.path.join(run, f"core_{cname}_b5s0_dc.txt"))
        unit_dc[cname] = (-dc["isp"] / N_UNIT_OP, -dc["isn"] / N_UNIT_OP)
        if not all(0 < u < 200e-6 for u in unit_dc[cname]):
            fail(f"unit current {unit_dc[cname]} A at {cname} is not that of a working core")
    subs["VCMCAPS"] = "\n".join(vcm_caps(netlist))
    if not subs["VCMCAPS"]:
        fail("no cap_cmim between vcm and vss found in the extracted core")
    deck("load_blocks.sp", "load_blocks.sp", load_control(conds, unit_dc, ("corner", vdd, temp)),
         subs)
    # the wake-up run's summing sinks: the 45-degree state (phase 8, 78 units), stepping with en
    up, un = unit_dc["corner"]
    text = open(os.path.join(run, "load_blocks.sp")).read()
    text = text.replace("isp sp 0 dc 0", f"isp sp 0 dc 0 pwl(0 0 1n 0 1.1n {78 * up:.6e})")
    text = text.replace("isn sn 0 dc 0", f"isn sn 0 dc 0 pwl(0 0 1n 0 1.1n {78 * un:.6e})")
    open(os.path.join(run, "load_blocks.sp"), "w").write(text)
    run_ngspice(run, "load_blocks.sp", "load_blocks.log")
    t_wake = wake_time(run, vdd)

    p_corner = parameters(run, "corner", False, t_wake)
    p_trim = p_corner if same else (parameters(run, "trim", True, None) if with_trim else None)
    print(f"inert_devices_left_out = {dropped}")
    print(f"parallel_fingers_merged = {merged}")
    print(f"unit_current_ua = {1e6 * (unit_dc['corner'][0] + unit_dc['corner'][1]):.4f}")
    return p_trim, p_corner


def model_tb(run, plusargs, log):
    """Step 3: model/model_tb.sv with the decoder RTL in Icarus; returns its printed figures."""
    vvp = os.path.join(run, "model_tb.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", os.path.join(ROOT, "rtl"),
                        "-s", "model_tb", "-o", vvp,
                        os.path.join(ROOT, "rtl/phaser_ctrl.sv"),
                        os.path.join(ROOT, "model/phaser_model.sv"),
                        os.path.join(ROOT, "model/model_tb.sv")],
                       cwd=run, capture_output=True, text=True)
    if r.returncode != 0:
        fail(f"iverilog failed:\n{r.stdout}{r.stderr}")
    r = subprocess.run(["vvp", "-n", vvp] + plusargs, cwd=run, capture_output=True, text=True)
    open(os.path.join(run, log), "w").write(r.stdout + r.stderr)
    if r.returncode != 0 or "FATAL" in r.stdout + r.stderr:
        fail(f"model_tb failed (exit {r.returncode}); see {log}")
    return r.stdout


def main():
    # signoff runs it once a corner and sample with $SIGNOFF_DIR, _HEADER, _NETLIST, _VDD, _TEMP;
    # --params stops after the two parameter files. Exits non-zero on a failed simulation, a
    # missing result file or a figure not printed.
    run = env("SIGNOFF_DIR")
    p_trim, p_corner = block_params(run)
    if "--params" in sys.argv:
        return
    out = model_tb(run, [f"+trim={p_trim}", f"+corner={p_corner}"], "model_tb.log")
    print(out, end="")
    figs = read_values(os.path.join(run, "model_tb.log"))
    need = ["trim_gain_code", "trim_skew_code", "trim_failed", "untrimmed_phase_err_rms_deg"]
    if figs.get("trim_failed") == 0:
        need += ["trim_phase_err_rms_deg", "trim_gain_err_rms_db"]
    missing = [n for n in need if n not in figs]
    if missing:
        fail(f"model_tb printed no {', '.join(missing)}")


if __name__ == "__main__":
    main()
