#!/usr/bin/env python3
"""Runs a chain deck as a command bench: python3 benches/run_deck.py DECK [--post SCRIPT]."""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "model"))
import model_bench as mb  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def fail(msg):
    print(f"run_deck: {msg}", file=sys.stderr)
    sys.exit(1)


def without_includes(src, dst):
    lines = [l for l in open(src) if not l.lower().startswith(".include")]
    open(dst, "w").write("".join(lines))


def resolve(deck, run, corner):
    """The deck's text with each include pointed at a file that exists for this run ($CORNER in an
    include's path: the run's corner)."""
    here = os.path.dirname(os.path.abspath(deck))
    out = []
    for line in open(deck):
        m = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if not m:
            out.append(line)
            continue
        path = os.path.normpath(os.path.join(here, m.group(1).replace("$CORNER", corner)))
        rel = os.path.relpath(path, ROOT)
        if rel in ("spice/phaser.sp", "spice/core.sp", "spice/correctedphaser.sp"):
            if rel == "spice/phaser.sp":
                without_includes(path, os.path.join(run, "phaser_top.sp"))
                out.append(".include phaser_top.sp\n")
            if rel == "spice/correctedphaser.sp":
                # the IP's top; the deck includes spice/phaser.sp itself
                without_includes(path, os.path.join(run, "correctedphaser_top.sp"))
                out.append(".include correctedphaser_top.sp\n")
            # spice/core.sp: the netlist holds the extracted core
            continue
        if rel == "spice/decoder_cosim.sp":
            text = open(path).read().replace("$ROOT", ROOT)
            open(os.path.join(run, "decoder_cosim.sp"), "w").write(text)
            out.append(".include decoder_cosim.sp\n")
            continue
        if not os.path.exists(path):
            fail(f"{deck} includes {m.group(1)}, which is not there ({path})")
        out.append(f".include {path}\n")
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("deck")
    ap.add_argument("--post")
    args = ap.parse_args()
    run = mb.env("SIGNOFF_DIR")
    header, netlist = mb.env("SIGNOFF_HEADER"), mb.env("SIGNOFF_NETLIST")
    mb.write_spiceinit(run)
    # the extraction less its inert devices, parallel fingers merged: the same node equations for
    # about half the CPU (model_bench.inert_free_netlist)
    dropped, merged = mb.inert_free_netlist(netlist, os.path.join(run, "cells_active.spice"))
    # phaser.sp, correctedphaser.sp and core.sp lose their includes of the schematic core (the
    # netlist holds the extracted one); decoder_cosim.sp gets $ROOT; other includes come from the
    # deck's folder, $CORNER in their paths the run's corner
    body = resolve(args.deck, run, mb.env("SIGNOFF_CORNER"))
    with open(os.path.join(run, "deck.sp"), "w") as fh:
        fh.write(f"* {os.path.basename(args.deck)}, written by benches/run_deck.py\n")
        fh.write(f".include {header}\n.include cells_active.spice\n")
        fh.writelines(body)

    log = os.path.join(run, "deck.log")
    with open(log, "w") as fh:
        r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, stdout=fh, stderr=subprocess.STDOUT)
    text = open(log, errors="replace").read()
    # each gmin-stepping retry of a failed operating point prints "op retry", a failed retry
    # "op retry failed"; an aborted analysis not solved again fails the run
    retries = text.count("op retry: gmin stepping")
    aborted = len(re.findall(r"simulation\(s\) aborted", text))
    if r.returncode != 0:
        fail(f"ngspice exited with {r.returncode}; see {log}")
    if "op retry failed" in text or aborted > retries or "simulation interrupted" in text:
        fail(f"an analysis did not converge ({aborted} aborted, {retries} solved again); see {log}")
    print(f"inert_devices_left_out = {dropped}")
    print(f"parallel_fingers_merged = {merged}")
    if retries:
        print(f"op_retries = {retries}")
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            print(f"{m.group(1)} = {m.group(2)}")
    if args.post:
        p = subprocess.run([sys.executable, args.post], capture_output=True, text=True)
        sys.stdout.write(p.stdout)
        sys.stderr.write(p.stderr)
        if p.returncode != 0:
            fail(f"{args.post} exited with {p.returncode}")


if __name__ == "__main__":
    main()
