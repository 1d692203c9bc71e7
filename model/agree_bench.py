#!/usr/bin/env python3
"""agree: the real-number model against the transistors at typ (architecture, "Model"; R3)."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.getcwd(), "model"))
import model_bench as mb  # noqa: E402


def wrap(d):
    return (d + 180.0) % 360.0 - 180.0


def main():
    run = mb.env("SIGNOFF_DIR")
    # the model's parameters from the model bench's own block simulations (the extracted core and the
    # output path); model_tb with +dump writes the 64 untrimmed states' S21 at 3.0 GHz, the decoder
    # RTL supplying the weights
    _, p_corner = mb.block_params(run, with_trim=False)
    mb.model_tb(run, [f"+corner={p_corner}", f"+dump={os.path.join(run, 'agree_model.txt')}"],
                "model_tb.log")
    path = os.path.join(run, "agree_model.txt")
    if not os.path.exists(path):
        mb.fail("agree_model.txt missing: model_tb wrote no states")
    m = np.loadtxt(path)
    if m.shape != (64, 3):
        mb.fail(f"agree_model.txt: {m.shape} values, expected (64, 3)")
    h_model = m[:, 1] + 1j * m[:, 2]

    # the transistor chain over the same 64 states at 3.0 GHz, from the decoder's own table:
    # the chain deck, with phaser.sp less its include of the schematic core (signoff's netlist
    # holds the extracted core)
    top = [l for l in open(os.path.join(mb.ROOT, "spice/phaser.sp"))
           if not l.lower().startswith(".include")]
    open(os.path.join(run, "phaser_top.sp"), "w").write("".join(top))
    text = open(os.path.join(mb.ROOT, "model/agree_chain.sp")).read()
    for k, v in {"HEADER": mb.env("SIGNOFF_HEADER"), "NETLIST": os.path.join(run, "cells_active.spice"),
                 "ROOT": mb.ROOT}.items():
        text = text.replace(f"@{k}@", v)
    open(os.path.join(run, "agree_chain.sp"), "w").write(text)
    mb.run_ngspice(run, "agree_chain.sp", "agree_chain.log")
    path = os.path.join(run, "agree_states.txt")
    if not os.path.exists(path):
        mb.fail("agree_states.txt missing: the chain run wrote no states")
    rows = [l.split() for l in open(path) if l.strip() and not l.lstrip().startswith("frequency")]
    t = np.array([[float(x) for x in r] for r in rows])
    if t.shape != (64, 5):
        mb.fail(f"agree_states.txt: {t.shape} values, expected (64, 5)")
    order = np.argsort(t[:, 1])
    if not np.array_equal(t[order, 1], np.arange(64)):
        mb.fail("agree_states.txt does not hold states 0 to 63 once each")
    h_tr = (t[:, 3] + 1j * t[:, 4])[order]

    # the model's phase less the transistors', each less its mean over the states (differences wrapped
    # to (-180, 180]), and likewise |S21| in dB
    ideal = 5.625 * np.arange(64)
    e_model = wrap(np.degrees(np.angle(h_model)) - ideal)
    e_tr = wrap(np.degrees(np.angle(h_tr)) - ideal)
    d = wrap(e_model - e_tr)
    d = wrap(d - np.degrees(np.angle(np.exp(1j * np.radians(d)).mean())))
    g = 20 * np.log10(np.abs(h_model)) - 20 * np.log10(np.abs(h_tr))
    g = g - g.mean()
    np.savetxt(os.path.join(run, "agree_table.txt"),
               np.column_stack([np.arange(64), np.degrees(np.angle(h_model)),
                                np.degrees(np.angle(h_tr)), 20 * np.log10(np.abs(h_model)),
                                20 * np.log10(np.abs(h_tr))]),
               fmt="%.6f", header="phase model_deg transistor_deg model_db transistor_db (3.0 GHz)")
    print(f"phase_rms_deg = {np.sqrt(np.mean(d ** 2)):.6f}")
    print(f"phase_max_deg = {np.max(np.abs(d)):.6f}")
    print(f"gain_rms_db = {np.sqrt(np.mean(g ** 2)):.6f}")
    print(f"model_s21_mean_db = {20 * np.log10(np.abs(h_model).mean()):.6f}")
    print(f"transistor_s21_mean_db = {20 * np.log10(np.abs(h_tr).mean()):.6f}")


if __name__ == "__main__":
    main()
