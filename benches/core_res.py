#!/usr/bin/env python3
"""core_res: DC resistance of the drawn core's filter outputs and supplies on its resistance extraction."""
import os
import re
import subprocess
import sys

NETS = ["ip", "in", "qp", "qn"]   # each from R2's terminal piece to its bus feed (its label) and to each gate
I_UNIT = 50e-6                    # a unit's tail current (typ carries 48.1 uA): sunk at every tail's vss
                                  # source piece, and drawn from vdd at every dummy cascode drain (all parked)
N_UNITS = 126


def fail(msg):
    print(f"core_res: {msg}", file=sys.stderr)
    sys.exit(1)


def env(name):
    v = os.environ.get(name)
    if not v:
        fail(f"${name} is not set (run by signoff as a command bench)")
    return v


def base(node):
    return node.split("__")[0]


def read_core(path):
    """Resistors and devices of the subcircuit core, continuation lines joined."""
    lines = []
    for line in open(path):
        if line.startswith("+") and lines:
            lines[-1] = lines[-1].rstrip("\n") + " " + line[1:].strip()
        else:
            lines.append(line.rstrip("\n"))
    res, dev, inside = [], [], False
    for line in lines:
        low = line.lower()
        if low.startswith(".subckt core "):
            inside = True
            continue
        if inside and low.startswith(".ends"):
            inside = False
            continue
        if not inside or not line.strip() or line.startswith("*"):
            continue
        f = line.split()
        if f[0][0] in "Rr":
            if len(f) < 4:
                fail(f"unparsed resistor line: {line}")
            res.append((f[1], f[2], f[3]))
        elif f[0][0] in "Xx":
            dev.append(f)
        elif f[0][0] not in "Cc":
            fail(f"unparsed line in core: {line}")
    if not res:
        fail(f"no resistors in core of {path}: not a resistance extraction")
    return res, dev


def param(f, key):
    for t in f:
        if t.startswith(key + "="):
            return t.split("=", 1)[1]
    return None


def main():
    run = env("SIGNOFF_DIR")
    res, dev = read_core(env("SIGNOFF_NETLIST"))
    nodes = set(n for r in res for n in r[:2])

    # ---- filter outputs: R2's output piece, the feed (the label node), the gates
    r2 = {}
    gates = {n: [] for n in NETS}
    for f in dev:
        if "rppd" in f and param(f, "l") == "2.05u":
            for t in f[1:3]:
                if base(t) in NETS:
                    r2.setdefault(base(t), []).append(t)
        elif "sg13_lv_nmos" in f and base(f[2]) in NETS:
            gates[base(f[2])].append(f[2])
    for n in NETS:
        if len(r2.get(n, [])) != 1:
            fail(f"{n}: expected one R2 terminal, found {r2.get(n)}")
        if n not in nodes:
            fail(f"{n}: no piece at the net's label (the bus feed) in the extraction")
        if len(gates[n]) != N_UNITS:
            fail(f"{n}: {len(gates[n])} gates, expected {N_UNITS} (63 units, signal and dummy pair)")

    # ---- supplies: each unit's tail fingers (l = 0.5 um, gate on ibn, drain on the unit's own t net)
    tails, cas = {}, {}
    for f in dev:
        if "sg13_lv_nmos" not in f:
            continue
        d, g, s = f[1], f[2], f[3]
        if param(f, "l") == "0.5u" and base(g) in ("ibn_i", "ibn_q") and base(g) not in (base(d), base(s)):
            vs, t = (s, d) if base(s) == "vss" else (d, s)
            if base(vs) != "vss" or base(t) == "vss":
                continue
            tails.setdefault(base(t), []).append(vs)
        # a dummy cascode: gate on the VGA's qs or qx line, drain on vdd (the only NMOS there)
        if param(f, "l") == "0.13u" and re.search(r"_q[sx]$", base(g)) and "vdd" in (base(d), base(s)):
            vd, o = (d, s) if base(d) == "vdd" else (s, d)
            cas.setdefault(base(o), []).append(vd)
    if len(tails) != N_UNITS:
        fail(f"{len(tails)} unit tails found, expected {N_UNITS}")
    # a unit's dummy cascodes: two on its ddp net and two on its ddn net; both nets are the unit's
    # own, so a unit is the pair of nets its four dummy cascodes join (grouped through their gates'
    # strips: each strip's two devices share the vdd drain piece)
    if len(cas) != 2 * N_UNITS:
        fail(f"{len(cas)} dummy cascode source nets found, expected {2 * N_UNITS}")
    if "vss" not in nodes or "vdd" not in nodes:
        fail("no vss or vdd piece at the port label")

    keep = {n: [r for r in res if base(r[0]) == n and base(r[1]) == n] for n in NETS + ["vss", "vdd"]}
    open(os.path.join(run, ".spiceinit"), "w").write("set num_threads=1\n")

    def simulate(name, elems, control):
        """One deck on one net's resistors (a net's network alone: each op solves only its pieces)."""
        deck = [f"* core_res {name}: DC operating points on the extracted core's wiring (benches/core_res.py)"]
        for k, (a, b, v) in enumerate(elems):
            deck.append(f"R{k} {a} {b} {v}")
        deck += control
        open(os.path.join(run, f"core_res_{name}.sp"), "w").write("\n".join(deck) + "\n")
        log = os.path.join(run, f"core_res_{name}.log")
        with open(log, "w") as fh:
            r = subprocess.run(["ngspice", "-b", f"core_res_{name}.sp"], cwd=run, stdout=fh, stderr=subprocess.STDOUT)
        text = open(log, errors="replace").read()
        if r.returncode != 0 or "core_res_done" not in text or re.search(r"(?i)\berror\b", text):
            fail(f"ngspice failed (exit {r.returncode}); see {log}")
        return text

    text = ""
    ntargets = 0
    for n in NETS:
        targets = [n] + sorted(set(gates[n]))
        ntargets += len(targets)
        c = [f"vref {r2[n][0]} 0 0"] + [f"ip{i} 0 {t} dc 0" for i, t in enumerate(targets)]
        c.append(".control")
        for i, t in enumerate(targets):
            c += [f"alter ip{i} dc = 1", "op", f"let x = v({t})", f'echo "RES {n} {t} $&x"', f"alter ip{i} dc = 0"]
        c += ["echo core_res_done", ".endc", ".end"]
        text += simulate(n, keep[n], c)
    def rail(net, tag, groups, into, share):
        # one DC solve of a supply's pieces: each group's current (share of I_UNIT) split over its
        # pieces, into the net (vss) or out of it (vdd), the port label held at 0 V
        c = [f"vref {net} 0 0"]
        for g, ps in sorted(groups.items()):
            for p in ps:
                ends = f"0 {p}" if into else f"{p} 0"
                c.append(f"i{len(c)} {ends} dc {I_UNIT * share / len(ps)!r}")
        c += [".control", "op"]
        for g, ps in sorted(groups.items()):
            for p in sorted(set(ps)):
                c += [f"let x = v({p})", f'echo "{tag} {g} {p} $&x"']
        c += ["echo core_res_done", ".endc", ".end"]
        return simulate(net, keep[net], c)

    # vss: every unit's tail current into its fingers' source pieces
    text += rail("vss", "VSS", tails, True, 1.0)
    # vdd: every unit parked, its current out of its dummy cascodes' drain pieces (a unit's two
    # cascode source nets, ddp and ddn, carry half each)
    text += rail("vdd", "VDD", cas, False, 0.5)
    rv = {}
    vss, vdd = {}, {}
    for line in text.splitlines():
        f = line.split()
        if len(f) == 4 and f[0] == "RES":
            rv[(f[1], f[2])] = float(f[3])
        elif len(f) == 4 and f[0] == "VSS":
            vss.setdefault(f[1], []).append(float(f[3]))
        elif len(f) == 4 and f[0] == "VDD":
            vdd.setdefault(f[1], []).append(-float(f[3]))
    if len(rv) != ntargets:
        fail(f"{len(rv)} resistances read, {ntargets} asked for")
    if len(vss) != N_UNITS or len(vdd) != 2 * N_UNITS:
        fail(f"supply voltages of {len(vss)} tails and {len(vdd)} cascode nets read")

    fig = {}
    for n in NETS:
        g = [rv[(n, t)] for t in set(gates[n])]
        fig[f"r_trunk_{n}"] = rv[(n, n)]
        fig[f"r_far_{n}"] = max(g)
        fig[f"r_near_{n}"] = min(g)
        fig[f"r_bus_spread_{n}"] = max(g) - min(g)
    for key in ["r_trunk", "r_far", "r_near"]:
        v = [fig[f"{key}_{n}"] for n in NETS]
        fig[f"{key}_max"] = max(v)
        fig[f"{key}_spread"] = max(v) - min(v)
    fig["r_bus_spread_max"] = max(fig[f"r_bus_spread_{n}"] for n in NETS)
    # a unit's vss rise: the highest of its tail fingers' source pieces; vdd drop: the largest at
    # its dummy cascodes' drains (a unit's two cascode nets taken apart: each is one strip pair)
    us = [max(v) for v in vss.values()]
    ud = [max(v) for v in vdd.values()]
    fig["vss_rise_max_mv"] = 1e3 * max(us)
    fig["vss_spread_mv"] = 1e3 * (max(us) - min(us))
    fig["vdd_drop_max_mv"] = 1e3 * max(ud)
    fig["vdd_spread_mv"] = 1e3 * (max(ud) - min(ud))
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    main()
