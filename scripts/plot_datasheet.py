#!/usr/bin/env python3
"""Plots of the datasheet from the run folders of one `signoff run`, each titled with the run."""
import glob
import math
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["typ", "slow_cold", "slow_hot", "slow_hot_lowr", "fast_hot"]


# s21_states.png: |S21| and arg S21 (less state 0's) of the 64 states over 2.8 to 3.2 GHz (ac bench
# at typ: transistors with the extracted core)
def s21_states(spec, label, out):
    path = os.path.join(spec, "ac", "typ", "ac_states.txt")
    rows = [l.split() for l in open(path) if l.strip() and not l.lstrip().startswith("frequency")]
    d = np.array([[float(x) for x in r] for r in rows])
    f, st = d[:, 0], d[:, 1]
    s21 = d[:, 3] + 1j * d[:, 4]
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(9, 3.6))
    ref = s21[st == 0]
    for n in range(64):
        m = st == n
        a1.plot(f[m] / 1e9, 20 * np.log10(np.abs(s21[m])), lw=0.7)
        a2.plot(f[m] / 1e9, np.degrees(np.angle(s21[m] / ref)) % 360.0, lw=0.7)
    a1.set_xlabel("frequency (GHz)")
    a1.set_ylabel("|S21| (dB)")
    a2.set_xlabel("frequency (GHz)")
    a2.set_ylabel("arg S21 less state 0's (deg)")
    a2.set_yticks(range(0, 361, 45))
    a1.grid(alpha=0.3)
    a2.grid(alpha=0.3)
    fig.suptitle(f"64 states, ac bench at typ, extracted core ({label})", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "s21_states.png"), dpi=90)


def figures(log):
    vals = {}
    for line in open(log):
        m = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if m:
            try:
                vals[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return vals


# trim_corners.png: rms phase error over the 64 states before and after the production trim at
# each corner and mismatch sample (model bench)
def trim_corners(spec, label, out):
    fig, ax = plt.subplots(figsize=(6.5, 3.4))
    for i, c in enumerate(CORNERS):
        for folder in sorted(glob.glob(os.path.join(spec, "model", c)) +
                             glob.glob(os.path.join(spec, "model", f"{c}_sample_*"))):
            v = figures(os.path.join(folder, "command.log"))
            nominal = os.path.basename(folder) == c
            x = i + (0 if nominal else 0.12)
            if "untrimmed_phase_err_rms_deg" in v:
                ax.plot(x - 0.2, v["untrimmed_phase_err_rms_deg"], "s" if nominal else ".",
                        color="tab:red", ms=6 if nominal else 4)
            if "trim_phase_err_rms_deg" in v:
                ax.plot(x + 0.2, v["trim_phase_err_rms_deg"], "s" if nominal else ".",
                        color="tab:blue", ms=6 if nominal else 4)
    ax.plot([], [], "s", color="tab:red", label="before trim")
    ax.plot([], [], "s", color="tab:blue", label="after trim (codes frozen at 1.20 V, 27 C)")
    ax.axhline(2.0, color="k", lw=0.8, ls="--", label="limit after trim, 2 deg")
    ax.set_xticks(range(len(CORNERS)), CORNERS)
    ax.set_xlim(-0.6, len(CORNERS) - 0.4)
    ax.set_ylabel("rms phase error (deg)")
    ax.set_ylim(0, 2.2)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="upper right")
    ax.set_title(f"model bench: squares nominal, dots mismatch samples ({label})", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "trim_corners.png"), dpi=90)


# wakeup.png: the envelope at rfout after en rises (wakeup bench at typ: transistors with the
# extracted core, decoder in d_cosim), demodulated as benches/wakeup_post.py does
def wakeup(spec, label, out):
    data = np.loadtxt(os.path.join(spec, "wakeup", "typ", "wake.txt"))
    t, v = data[:, 0], data[:, 1]
    dt = t[1] - t[0]
    fc, t_en = 3.0e9, 20e-9
    n_win = int(round(2 / fc / dt))
    env = 2 * np.convolve(v * np.exp(-2j * math.pi * fc * t), np.ones(n_win) / n_win, "valid")
    te = t[: len(env)] + (n_win - 1) * dt / 2
    ref = env[te >= te[-1] - 20e-9].mean()
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.5, 4.2), sharex=True)
    a1.plot((te - t_en) * 1e9, 20 * np.log10(np.abs(env) / abs(ref) + 1e-12), lw=0.9)
    a1.axhspan(-0.5, 0.5, color="tab:green", alpha=0.15)
    a1.set_ylim(-30, 3)
    a1.set_ylabel("gain to settled (dB)")
    ph = np.degrees(np.angle(env / ref))
    ph[np.abs(env) < 0.03 * abs(ref)] = np.nan     # no phase to read below -30 dB
    a2.plot((te - t_en) * 1e9, ph, lw=0.9)
    a2.axhspan(-3, 3, color="tab:green", alpha=0.15)
    a2.set_ylim(-60, 60)
    a2.set_ylabel("phase to settled (deg)")
    a2.set_xlabel("time from en rising (ns)")
    for a in (a1, a2):
        a.grid(alpha=0.3)
    fig.suptitle(f"wake-up, 3.0 GHz carrier, phase 8, typ; bands: 0.5 dB, 3 deg ({label})",
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "wakeup.png"), dpi=90)


def main():
    # python3 scripts/plot_datasheet.py SPEC_DIR "RUN LABEL" docs/, SPEC_DIR being the spec folder
    # of a run of signoff/correctedphaser.toml (build/signoff/correctedphaser/spec); the layout's
    # picture is made by scripts/plot_layout.py
    spec, label, out = sys.argv[1:4]
    s21_states(spec, label, out)
    trim_corners(spec, label, out)
    wakeup(spec, label, out)


if __name__ == "__main__":
    main()
