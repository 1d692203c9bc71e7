#!/usr/bin/env python3
"""Runs one of the chain's ngspice decks as a command bench, on the extraction less its inert devices.

Run by signoff from the project's root, once for each corner and sample, with $SIGNOFF_DIR (the run
folder), $SIGNOFF_HEADER (the corner's models, seed and options) and $SIGNOFF_NETLIST (the extracted
core and the schematic cells) set, as the model and agree benches are. In the run folder it

1. writes cells_active.spice: the netlist less the extraction's inert devices, the dummy-ring
   transistors whose drain, gate and source all sit on one net (1,296 of the core's 4,394 MOS;
   model/model_bench.py, inert_free_netlist). Such a device has no terminal on any other net, so
   it adds nothing to any node equation; it only costs each Newton iteration its PSP evaluation
   (Design failures, "A third of the core's transistors do nothing");
2. writes deck.sp: the header, that netlist and the bench deck, whose includes are resolved here:
   spice/phaser.sp and spice/core.sp lose their includes of the schematic core (the netlist holds
   the extracted one), spice/decoder_cosim.sp gets $ROOT, and any other relative include is taken
   from the deck's own folder;
3. runs ngspice (one thread), then the post script if one is given, and prints the figures: each
   line of the ngspice log of the form `name = number`, then the post script's output.

Fails when ngspice exits non-zero, when an analysis was aborted and not solved again by the decks'
gmin-stepping retry (each retry prints "op retry"; a retry that fails prints "op retry failed"), or
when the post script fails.

    python3 benches/run_deck.py benches/ac.sp [--post benches/ac_post.py]
"""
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


def resolve(deck, run):
    """The deck's text with each include pointed at a file that exists for this run."""
    here = os.path.dirname(os.path.abspath(deck))
    out = []
    for line in open(deck):
        m = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if not m:
            out.append(line)
            continue
        path = os.path.normpath(os.path.join(here, m.group(1)))
        rel = os.path.relpath(path, ROOT)
        if rel in ("spice/phaser.sp", "spice/core.sp"):
            if rel == "spice/phaser.sp":
                without_includes(path, os.path.join(run, "phaser_top.sp"))
                out.append(".include phaser_top.sp\n")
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
    dropped = mb.inert_free_netlist(netlist, os.path.join(run, "cells_active.spice"))
    body = resolve(args.deck, run)
    with open(os.path.join(run, "deck.sp"), "w") as fh:
        fh.write(f"* {os.path.basename(args.deck)}, written by benches/run_deck.py\n")
        fh.write(f".include {header}\n.include cells_active.spice\n")
        fh.writelines(body)

    log = os.path.join(run, "deck.log")
    with open(log, "w") as fh:
        r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, stdout=fh, stderr=subprocess.STDOUT)
    text = open(log, errors="replace").read()
    retries = text.count("op retry: gmin stepping")
    aborted = len(re.findall(r"simulation\(s\) aborted", text))
    if r.returncode != 0:
        fail(f"ngspice exited with {r.returncode}; see {log}")
    if "op retry failed" in text or aborted > retries or "simulation interrupted" in text:
        fail(f"an analysis did not converge ({aborted} aborted, {retries} solved again); see {log}")
    print(f"inert_devices_left_out = {dropped}")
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
