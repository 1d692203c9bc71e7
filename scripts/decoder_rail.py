#!/usr/bin/env python3
"""The decoder rail's capacitance and active load at each corner, from the routed block."""
import argparse
import math
import os
import re
import subprocess
import sys
import tomllib

# the kit's Liberty for each MOS corner: (name, supply, file); it has these three alone, so a
# corner's switching comes from the Liberty of its process and supply at that Liberty's temperature
LIBERTY = {"tt": ("typ", 1.20, "sg13g2_stdcell_typ_1p20V_25C.lib"),
           "ss": ("slow", 1.08, "sg13g2_stdcell_slow_1p08V_125C.lib"),
           "ff": ("fast", 1.32, "sg13g2_stdcell_fast_1p32V_m40C.lib")}
T_RAMP = 20e-9        # the rail's rise in the deck
T_END = 60e-9         # the charge is read from 0 to here
WIRE_SHARE = 0.5      # the share of the routed wiring the rail charges: the nets that end high,
                      # even odds (an assumption, not measured)
ARGS = None


def die(msg):
    sys.exit("decoder_rail: " + msg)


def read_def_cells(path):
    """count of each cell type among the DEF's components (every placed cell, fill included)"""
    text = open(path).read()
    m = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.S | re.M)
    if not m:
        die("no COMPONENTS section in " + path)
    counts = {}
    for inst, cell in re.findall(r"^\s*-\s+(\S+)\s+(\S+)", m.group(1), re.M):
        counts[cell] = counts.get(cell, 0) + 1
    if not counts:
        die("no components read from " + path)
    return counts


def read_subckts(path):
    """pins and device lines of each .subckt in the cell SPICE"""
    cells, cur = {}, None
    for line in open(path):
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            cur = t[1]
            cells[cur] = {"pins": t[2:], "devices": 0, "mos": 0}
        elif t[0].lower() == ".ends":
            cur = None
        elif cur and t[0][0].lower() in "xmdrcq":
            cells[cur]["devices"] += 1
            if t[0][0].lower() == "m" or any(w.startswith("sg13_") for w in t[1:]):
                cells[cur]["mos"] += 1
    return cells


def read_inputs(path):
    """input pins of each module of the cell Verilog"""
    ins = {}
    for name, body in re.findall(r"^module\s+(\w+)\s*\(.*?\);(.*?)^endmodule", open(path).read(), re.S | re.M):
        ins[name] = set(p.strip() for decl in re.findall(r"^\s*input\s+([^;]+);", body, re.M)
                        for p in decl.split(","))
    return ins


def read_spef_cap(path):
    """total capacitance of every net in the SPEF, in farads"""
    unit, total, n = None, 0.0, 0
    units = {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "F": 1.0}
    for line in open(path):
        if line.startswith("*C_UNIT"):
            _, mult, u = line.split()
            unit = float(mult) * units[u.upper()]
        elif line.startswith("*D_NET"):
            if unit is None:
                die("no *C_UNIT before the nets in " + path)
            total += float(line.split()[2]) * unit
            n += 1
    if n == 0:
        die("no nets in " + path)
    return total, n


def cell_nodes(cell, sub, inputs, tag, state):
    """the instance's nodes: VDD on its own source, VSS at 0, inputs low or on VDD, outputs free"""
    if cell not in inputs:
        die("%s has devices but no Verilog model to give its inputs" % cell)
    if "VDD" not in sub["pins"] or "VSS" not in sub["pins"]:
        die("%s has no VDD and VSS pins" % cell)
    nodes = []
    for p in sub["pins"]:
        if p == "VDD":
            nodes.append("vdd_" + tag)
        elif p == "VSS":
            nodes.append("0")
        elif p in inputs[cell]:
            nodes.append("0" if state == "lo" else "vdd_" + tag)
        else:
            nodes.append("%s_%s" % (tag, p))
    return nodes


def run_ngspice(work, name, lines):
    """one batch run in the work folder (its .spiceinit: one thread, the kit's OSDI models)"""
    open(os.path.join(work, name + ".sp"), "w").write("\n".join(lines) + "\n")
    open(os.path.join(work, ".spiceinit"), "w").write(
        "set num_threads=1\nset ng_nomodcheck\n" +
        "".join("osdi %s\n" % os.path.join(ARGS.osdi, f)
                for f in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")))
    log = os.path.join(work, name + ".log")
    try:
        with open(log, "w") as f:
            r = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=work, stdout=f, stderr=subprocess.STDOUT,
                               timeout=300)
    except subprocess.TimeoutExpired:
        die("ngspice timed out on %s.sp (see %s)" % (name, log))
    text = open(log).read()
    if r.returncode != 0 or re.search(r"^\s*Error|fatal|timestep too small", text, re.M | re.I):
        die("ngspice failed on %s.sp (see %s)" % (name, log))
    return text


def cell_charges(types, subckts, inputs, work, corner):
    """at the corner: charge each type draws from its supply as the rail rises to the corner's vdd
    (C), and its leakage once risen (A), inputs low and high"""
    proc, v_rail = corner["process"], corner["vdd"]
    head = [".lib %s mos_%s" % (ARGS.mos_lib, proc), ".lib %s dio_%s" % (ARGS.dio_lib, proc),
            ".include %s" % ARGS.cells_spice, ".temp %g" % corner["temp"]]
    # cells with transistors: a transient of the rail's rise, the charge less the leakage; the
    # leakage from an operating point with the supply up (a transient's late current is not it: an
    # xor2 with its inputs high still settles through subthreshold current 1 us after the ramp,
    # 1.3 nA at 50 ns against 5.8 pA at rest, slow_cold)
    lines = ["* decoder rail: each routed cell type's charge from its supply as it rises, inputs held"] + head + \
            [".options method=gear reltol=1e-4", ".param vr=%g" % v_rail]
    llines = ["* decoder rail: each routed cell type's leakage with its supply up, inputs held"] + head + \
             [".param vr=%g" % v_rail]
    lctl = [".control", "op"]
    # cells of junctions alone (antenna diodes): Q = integral of C(v) dv, C from an AC run at each
    # bias (the kit's dantenna stalls a transient at a few tens of mV of reverse bias)
    biases = [v_rail * i / 12 for i in range(13)]
    jlines = ["* decoder rail: junction-only cells' supply capacitance at each bias, inputs held"] + head + \
             [".param vb=0"]
    jctl = [".control", "foreach vb %s" % " ".join("%g" % b for b in biases), "  alterparam vb = $vb",
            "  reset", "  ac lin 1 1meg 1meg"]
    runs, jruns = [], []
    for k, cell in enumerate(sorted(types)):
        sub = subckts[cell]
        if sub["devices"] == 0:
            continue                                   # fill: no device, no charge
        for state in ("lo", "hi"):
            tag = "c%d%s" % (k, state)
            nodes = cell_nodes(cell, sub, inputs, tag, state)
            if sub["mos"]:
                lines.append("v%s vdd_%s 0 pwl(0 0 %g vr %g vr)" % (tag, tag, T_RAMP, T_END))
                lines.append("x%s %s %s" % (tag, " ".join(nodes), cell))
                lines.append(".meas tran q_%s integ i(v%s) from=0 to=%g" % (tag, tag, T_END))
                llines.append("v%s vdd_%s 0 dc {vr}" % (tag, tag))
                llines.append("x%s %s %s" % (tag, " ".join(nodes), cell))
                lctl.append("let il_%s = v%s#branch" % (tag, tag))
                lctl.append("echo leak %s $&il_%s" % (tag, tag))
                runs.append((cell, state, tag))
            else:
                jlines.append("v%s vdd_%s 0 dc {vb} ac 1" % (tag, tag))
                jlines.append("x%s %s %s" % (tag, " ".join(nodes), cell))
                jctl.append("  let cj = -imag(i(v%s)) / (2 * pi * 1e6)" % tag)
                jctl.append("  echo junction %s $vb $&cj" % tag)
                jruns.append((cell, state, tag))
    charge, leak = {}, {}
    if runs:
        text = run_ngspice(work, "rail_cells", lines + [".tran 20p %g" % T_END, ".end"])
        meas = {m.group(1).lower(): float(m.group(2))
                for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", text, re.M)}
        text = run_ngspice(work, "rail_leak", llines + lctl + [".endc", ".end"])
        ops = {m.group(1): float(m.group(2)) for m in re.finditer(r"^leak (\w+) ([-+0-9.eE]+)$", text, re.M)}
        for cell, state, tag in runs:
            q, il = meas.get("q_" + tag), ops.get(tag)
            if q is None or il is None or not math.isfinite(q) or not math.isfinite(il):
                die("measure of %s (%s) missing in rail_cells.log or rail_leak.log" % (cell, state))
            # the source's current is negative while it delivers; leakage runs from mid-ramp on
            charge[(cell, state)] = -(q - il * (T_END - T_RAMP / 2))
            leak[(cell, state)] = -il
    if jruns:
        text = run_ngspice(work, "rail_junctions", jlines + jctl + ["end", ".endc", ".end"])
        caps = {}
        for tag, vb, c in re.findall(r"^junction (\w+) ([-+0-9.eE]+) ([-+0-9.eE]+)$", text, re.M):
            caps.setdefault(tag, []).append((float(vb), float(c)))
        for cell, state, tag in jruns:
            pts = sorted(caps.get(tag, []))
            if len(pts) != len(biases) or not all(math.isfinite(c) and c >= 0 for _, c in pts):
                die("AC capacitance of %s (%s) missing in rail_junctions.log" % (cell, state))
            charge[(cell, state)] = sum((v1 - v0) * (c0 + c1) / 2 for (v0, c0), (v1, c1) in zip(pts, pts[1:]))
            leak[(cell, state)] = 0.0                  # reverse-biased junctions: not counted
    return charge, leak


def openroad_power(args, work, lib):
    """the switching and internal power on one Liberty (W), inputs held and busy, from flow/sta.tcl's
    power figures (its leakage is left out: the cell SPICE gives it at the corner)"""
    name, _, path = lib
    env = dict(os.environ, STA_CORNER=name, STA_POWER="1", STA_LIB=os.path.join(args.lib_dir, path),
               FLOW_RESULTS=args.results, STA_OUT=work)
    log = os.path.join(work, "power_%s.log" % name)
    with open(log, "w") as f:
        r = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", args.sta_tcl], env=env,
                           stdout=f, stderr=subprocess.STDOUT, timeout=600)
    figs = {m.group(1): float(m.group(2)) * 1e-6
            for m in re.finditer(r"^power_%s(\w*)_uw = ([-+0-9.eE]+)$" % name, open(log).read(), re.M)}
    need = [w + p for w in ("", "_busy") for p in ("_internal", "_switching")]
    if r.returncode != 0 or any(n not in figs for n in need):
        die("openroad gave no power on the %s Liberty (see %s)" % (name, log))
    held, busy = figs["_internal"] + figs["_switching"], figs["_busy_internal"] + figs["_busy_switching"]
    if not (held > 0 and busy > 0):
        die("zero switching power on the %s Liberty (see %s)" % (name, log))
    return held, busy


def read_corners(path):
    """the corners of the locked limits: name, MOS process, supply and temperature"""
    try:
        spec = tomllib.load(open(path, "rb"))
    except (OSError, tomllib.TOMLDecodeError) as e:
        die("cannot read the corners in %s: %s" % (path, e))
    corners = spec.get("corner", [])
    if not corners:
        die("no [[corner]] in " + path)
    for c in corners:
        if any(k not in c for k in ("name", "process", "vdd", "temp")):
            die("a corner in %s lacks its name, process, vdd or temp" % path)
        if c["process"] not in LIBERTY:
            die("no Liberty for process %s (corner %s)" % (c["process"], c["name"]))
        if abs(LIBERTY[c["process"]][1] - c["vdd"]) > 1e-6:
            die("corner %s: the kit's %s Liberty is at %.2f V, not %.2f V"
                % (c["name"], LIBERTY[c["process"]][0], LIBERTY[c["process"]][1], c["vdd"]))
    return corners


def main():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        die("PDK_ROOT is not set")
    kit = os.path.join(pdk, "ihp-sg13g2")
    cells = os.path.join(kit, "libs.ref", "sg13g2_stdcell")
    models = os.path.join(kit, "libs.tech", "ngspice", "models")
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("results", help="the flow's results folder (6_final.def, .spef, .odb)")
    ap.add_argument("out", help="the folder for rail_CORNER.inc, one for each corner")
    ap.add_argument("--corners", default="signoff/correctedphaser.limits.toml")
    ap.add_argument("--sta-tcl", default="flow/sta.tcl")
    ap.add_argument("--cells-spice", default=os.path.join(cells, "spice", "sg13g2_stdcell.spice"))
    ap.add_argument("--cells-verilog", default=os.path.join(cells, "verilog", "sg13g2_stdcell.v"))
    ap.add_argument("--lib-dir", default=os.path.join(cells, "lib"))
    ap.add_argument("--mos-lib", default=os.path.join(models, "cornerMOSlv.lib"))
    ap.add_argument("--dio-lib", default=os.path.join(models, "cornerDIO.lib"))
    ap.add_argument("--osdi", default=os.path.join(kit, "libs.tech", "ngspice", "osdi"))
    global ARGS
    args = ARGS = ap.parse_args()
    args.results = os.path.abspath(args.results)
    args.sta_tcl = os.path.abspath(args.sta_tcl)
    for f in (os.path.join(args.results, n) for n in ("6_final.def", "6_final.spef", "6_final.odb")):
        if not os.path.isfile(f) or os.path.getsize(f) == 0:
            die("%s is missing (run the flow)" % f)
    corners = read_corners(args.corners)
    work = os.path.join(os.path.abspath(args.out), "rail")
    os.makedirs(work, exist_ok=True)

    types = read_def_cells(os.path.join(args.results, "6_final.def"))
    subckts = read_subckts(args.cells_spice)
    missing = sorted(c for c in types if c not in subckts)
    if missing:
        die("no SPICE subcircuit for " + " ".join(missing))
    inputs = read_inputs(args.cells_verilog)
    n_cells = sum(types.values())
    # the routed wiring: the flow's one extraction (the kit's interconnect has a typical corner only),
    # the same at every corner
    c_wire, n_nets = read_spef_cap(os.path.join(args.results, "6_final.spef"))
    power, runs = {}, {}
    for corner in corners:
        name, vr = corner["name"], corner["vdd"]
        cw = os.path.join(work, name)
        os.makedirs(cw, exist_ok=True)
        # c_rail: the charge the rail gives the block as it rises to the corner's vdd, over vdd. Each
        # placed cell type (fill and antenna too) on the kit's cell SPICE at the corner (process,
        # temperature), its supply ramped in 20 ns, less its leakage, once with every input low and
        # once tied to its own supply (an input whose driver ends high is charged by the same rail):
        # the two averaged, a net ending high or low with even odds. An input pin's charge is counted
        # in the cell it enters, so nothing twice; the cells' own supply rails are not extracted. One
        # ngspice transient for all types (seconds): the routed block on transistors is far too slow
        # for a build (Design failures, "The routed decoder on transistors is too slow for a CI bench").
        # (corners that differ in res, cap or hbt alone share the run: no such device is in a cell)
        key = (corner["process"], vr, corner["temp"])
        if key not in runs:
            runs[key] = cell_charges(types, subckts, inputs, cw, corner)
        charge, leak = runs[key]
        q_cells = sum(n * (charge[(c, "lo")] + charge[(c, "hi")]) / 2
                      for c, n in types.items() if (c, "lo") in charge)
        i_leak = sum(n * (leak[(c, "lo")] + leak[(c, "hi")]) / 2
                     for c, n in types.items() if (c, "lo") in leak)
        c_cells = q_cells / vr
        c_rail = c_cells + WIRE_SHARE * c_wire
        # r_rail = vdd / I, I = P / vdd: the switching and internal power at 100 MHz from OpenROAD on
        # the Liberty of the corner's process and supply (flow/sta.tcl, which states the activities),
        # plus the leakage of the cells at the corner from the same SPICE runs. A resistor draws
        # current in proportion to the rail's voltage, as switching does (C V f). r_rail: inputs held,
        # clock running, as through a wake-up; r_rail_busy: a new phase every period, OpenSTA's
        # probabilistic upper bound
        lib = LIBERTY[corner["process"]]
        if lib[0] not in power:
            power[lib[0]] = openroad_power(args, work, lib)
        p_sw, p_sw_busy = power[lib[0]]
        p_held, p_busy = p_sw + i_leak * vr, p_sw_busy + i_leak * vr
        r_held, r_busy = vr ** 2 / p_held, vr ** 2 / p_busy

        with open(os.path.join(cw, "cell_charges.txt"), "w") as f:
            f.write("# cell count C_inputs_low_fF C_inputs_high_fF I_leak_low_nA I_leak_high_nA"
                    " (charge to %.2f V over %.2f V, %s)\n" % (vr, vr, name))
            for c in sorted(types):
                f.write("%s %d %.3f %.3f %.4f %.4f\n"
                        % (c, types[c], charge.get((c, "lo"), 0.0) / vr * 1e15, charge.get((c, "hi"), 0.0) / vr * 1e15,
                           leak.get((c, "lo"), 0.0) * 1e9, leak.get((c, "hi"), 0.0) * 1e9))
        out = os.path.join(args.out, "rail_%s.inc" % name)
        with open(out + ".tmp", "w") as f:
            f.write("* decoder rail vdd_dec at %s (%s, %.2f V, %g C) from the routed block (scripts/decoder_rail.py):"
                    " c_rail and r_rail to vss\n" % (name, corner["process"], vr, corner["temp"]))
            f.write("* c_rail: %d placed cells %.2f pF (charge to %.2f V at %s, inputs low and high averaged)"
                    " + %.2f of %d nets' %.2f pF routed wiring (the flow's extraction, typical)\n"
                    % (n_cells, c_cells * 1e12, vr, name, WIRE_SHARE, n_nets, c_wire * 1e12))
            f.write("* r_rail: (%.2f V)^2 / %.1f uW: %.1f uW switching and internal on the %s Liberty at 100 MHz,"
                    " inputs held, clock running, + %.1f uW leakage at %s (I = %.3f mA); r_rail_busy: %.1f uW,"
                    " a new phase every period, an upper bound (I = %.3f mA)\n"
                    % (vr, p_held * 1e6, p_sw * 1e6, lib[0], i_leak * vr * 1e6, name, p_held / vr * 1e3,
                       p_busy * 1e6, p_busy / vr * 1e3))
            f.write(".param c_rail=%.4e r_rail=%.4g r_rail_busy=%.4g\n" % (c_rail, r_held, r_busy))
            f.write(".param c_rail_cells=%.4e c_rail_wire=%.4e i_rail_leak=%.4e\n"
                    % (c_cells, WIRE_SHARE * c_wire, i_leak))
        os.replace(out + ".tmp", out)
        print("decoder_rail: %s c_rail_pf = %.3f (cells %.3f, wiring %.3f of %.3f)"
              % (name, c_rail * 1e12, c_cells * 1e12, WIRE_SHARE * c_wire * 1e12, c_wire * 1e12))
        print("decoder_rail: %s i_active_ma = %.4f (r_rail %.4g ohm; leakage %.4f mA); busy %.4f (r_rail_busy %.4g ohm)"
              % (name, p_held / vr * 1e3, r_held, i_leak * 1e3, p_busy / vr * 1e3, r_busy))
    print("decoder_rail: cells = %d with devices (%d placed, fill included)"
          % (sum(n for c, n in types.items() if subckts[c]["devices"]), n_cells))


if __name__ == "__main__":
    main()
