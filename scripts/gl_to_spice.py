#!/usr/bin/env python3
"""Routed decoder netlist (ORFS 6_final.v) to a SPICE subcircuit on the kit's standard cells."""
import argparse
import re
import sys

# The RTL's port order (rtl/phaser_ctrl.sv); buses MSB first.
PORTS = [("clk", None), ("rst_n", None), ("en", None), ("phase", 6), ("gain_trim", 5),
         ("skew_trim", 5), ("mode", 2), ("i_sign", None), ("i_mag", 6), ("q_sign", None),
         ("q_mag", 6), ("en_a", None)]


def die(msg):
    sys.exit("gl_to_spice: " + msg)


def read_cells(path):
    """pin order of each .subckt in the standard-cell SPICE file"""
    cells = {}
    for line in open(path):
        t = line.split()
        if len(t) >= 2 and t[0].lower() == ".subckt":
            cells[t[1]] = t[2:]
    return cells


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def norm_net(tok):
    """a Verilog net reference as one canonical name: escaped identifiers lose the backslash"""
    tok = tok.strip()
    if tok.startswith("\\"):
        tok = tok[1:].split()[0] if " " in tok[1:] else tok[1:]
    return tok.replace(" ", "")


def parse_verilog(path, top):
    text = strip_comments(open(path).read())
    m = re.search(r"\bmodule\s+%s\b(.*?)\bendmodule\b" % re.escape(top), text, re.S)
    if not m:
        die("module %s not found in %s" % (top, path))
    body = m.group(1)
    # escaped identifiers end at white space: keep them as one token
    stmts = body.split(";")
    insts, assigns = [], []
    kw = ("input", "output", "inout", "wire", "reg", "supply0", "supply1", "tri")
    for s in stmts[1:]:  # the first holds the port list
        s = s.strip()
        if not s or s.split()[0] in kw:
            continue
        if s.startswith("assign"):
            lhs, rhs = s[len("assign"):].split("=", 1)
            assigns.append((norm_net(lhs), norm_net(rhs)))
            continue
        mi = re.match(r"(\S+)\s+(\\\S+\s|\S+)\s*\((.*)\)\s*$", s, re.S)
        if not mi:
            die("cannot read statement: %s" % s[:120])
        cell, inst, conns = mi.group(1), mi.group(2).strip(), mi.group(3)
        pins = {}
        for pm in re.finditer(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]*)\s*\)", conns):
            if pm.group(2).strip():
                pins[pm.group(1)] = norm_net(pm.group(2))
        insts.append((cell, inst.lstrip("\\"), pins))
    return insts, assigns


def read_spef_caps(path):
    """total capacitance of each net in farads, from the *D_NET lines"""
    names, caps, scale = {}, {}, 1e-12
    units = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6}
    in_map = False
    for line in open(path):
        t = line.split()
        if not t:
            continue
        if t[0] == "*C_UNIT":
            scale = float(t[1]) * units[t[2].upper()]
        elif t[0] == "*NAME_MAP":
            in_map = True
        elif in_map and t[0].startswith("*") and t[0][1:].isdigit() and len(t) == 2:
            names[t[0]] = t[1]
        elif t[0] == "*D_NET":
            in_map = False
            name = names.get(t[1], t[1])
            caps[name.replace("\\", "")] = float(t[2]) * scale
    return caps


def main():
    # gl_to_spice.py NETLIST.v CELLS.spice OUT.sp [--spef FILE.spef] [--top phaser_ctrl]
    #                [--name phaser_ctrl_gl]
    # CELLS.spice: the kit's sg13g2_stdcell.spice, which OUT.sp includes by absolute path; --spef:
    # each routed net's extracted capacitance (total to ground)
    ap = argparse.ArgumentParser()
    ap.add_argument("netlist")
    ap.add_argument("cells")
    ap.add_argument("out")
    ap.add_argument("--spef")
    ap.add_argument("--top", default="phaser_ctrl")
    ap.add_argument("--name", default="phaser_ctrl_gl")
    a = ap.parse_args()

    cells = read_cells(a.cells)
    insts, assigns = parse_verilog(a.netlist, a.top)

    # union of nets joined by assign (`assign` joins two nets); constants (1'b0, 1'b1) to the rails
    parent = {}

    def find(x):
        while parent.get(x, x) != x:
            x = parent[x]
        return x

    port_bits = []
    for name, width in PORTS:
        port_bits += [name] if width is None else ["%s[%d]" % (name, i) for i in range(width - 1, -1, -1)]
    rails = {"1'b0": "vss", "1'h0": "vss", "1'b1": "vdd", "1'h1": "vdd"}
    for lhs, rhs in assigns:
        rl, rr = find(rails.get(lhs, lhs)), find(rails.get(rhs, rhs))
        if rl == rr:
            continue
        # keep a port's or a rail's name as the representative
        if rl in port_bits or rl in ("vdd", "vss"):
            if rr in port_bits or rr in ("vdd", "vss"):
                die("assign joins two ports or rails: %s = %s" % (lhs, rhs))
            parent[rr] = rl
        else:
            parent[rl] = rr

    def spice_name(net):
        net = find(rails.get(net, net))
        if net in ("vdd", "vss"):
            return net
        s = re.sub(r"[^A-Za-z0-9_]", "_", net).strip("_")
        return s if net in port_bits else "n_" + s

    seen = {}

    def node(net):
        s = spice_name(net)
        r = find(rails.get(net, net))
        if seen.setdefault(s, r) != r:
            die("nets %s and %s both map to %s" % (seen[s], r, s))
        return s

    # each instance an X line in the pin order of its .subckt in CELLS.spice, VDD and VSS on vdd and
    # vss; fails on a cell with no subcircuit, an unconnected cell input, or two nets on one name
    out = []
    used_nets = set()
    counts = {}
    for cell, inst, pins in insts:
        if cell not in cells:
            die("no subcircuit for cell %s (instance %s)" % (cell, inst))
        nodes = []
        for p in cells[cell]:
            if p == "VDD":
                nodes.append("vdd")
            elif p == "VSS":
                nodes.append("vss")
            elif p in pins:
                nodes.append(node(pins[p]))
                used_nets.add(find(rails.get(pins[p], pins[p])))
            else:
                # an output left open (Q_N of a flop) gets a node of its own; an input may not
                if p in ("Q_N", "Q", "X", "Y", "L_HI", "L_LO", "GCLK", "Z"):
                    nodes.append("nc_%s_%s" % (re.sub(r"[^A-Za-z0-9_]", "_", inst), p))
                else:
                    die("input pin %s of %s (%s) is not connected" % (p, inst, cell))
        iname = "x" + re.sub(r"[^A-Za-z0-9_]", "_", inst)
        out.append("%s %s %s" % (iname, " ".join(nodes), cell))
        counts[cell] = counts.get(cell, 0) + 1

    caps = []
    total_c = 0.0
    if a.spef:
        for net, c in sorted(read_spef_caps(a.spef).items()):
            r = find(rails.get(net, net))
            if r not in used_nets or r in ("vdd", "vss") or c <= 0:
                continue
            total_c += c
            caps.append("c_%s %s vss %.4g" % (spice_name(net), node(net), c))

    # the subcircuit's ports: the module's ports in the RTL's order, each bus MSB first, then vdd, vss
    ports = [spice_name(p) for p in port_bits] + ["vdd", "vss"]
    with open(a.out, "w") as f:
        f.write("* GENERATED FILE - do not edit. Written by scripts/gl_to_spice.py from\n")
        f.write("* %s%s\n" % (a.netlist, (" and " + a.spef) if a.spef else ""))
        f.write("* The routed decoder %s on the kit's standard cells (transistors), %d cells;\n"
                % (a.top, len(insts)))
        f.write("* each routed net's extracted capacitance to vss (%d nets, %.4g pF in all).\n"
                % (len(caps), total_c * 1e12))
        f.write("* cells: %s\n" % ", ".join("%s %d" % kv for kv in sorted(counts.items())))
        f.write(".include %s\n\n" % a.cells)
        f.write(".subckt %s %s\n" % (a.name, " ".join(ports)))
        f.write("\n".join(out) + "\n")
        if caps:
            f.write("\n".join(caps) + "\n")
        f.write(".ends %s\n" % a.name)
    print("gl_to_spice: %s: %d cells, %d net capacitors (%.4g pF)"
          % (a.out, len(insts), len(caps), total_c * 1e12))


if __name__ == "__main__":
    main()
