#!/usr/bin/env python3
"""Post script of the `wakeup` bench: settle_ns from the demodulated carrier at rfout."""
import math
import os
import sys

import numpy as np

F_CARRIER = 3.0e9
T_EN = 20e-9                  # en rises at 20 ns in the deck
SETTLED_WINDOW = 20e-9        # the settled value: the mean envelope over the last 20 ns


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = np.loadtxt(os.path.join(folder, "wake.txt"))   # time, v(rfout) on linearize's uniform grid
    if data.ndim != 2 or data.shape[0] < 1000:
        sys.exit("wakeup_post: wake.txt is missing or too short")
    t, v = data[:, 0], data[:, 1]
    dt = t[1] - t[0]
    period = 1.0 / F_CARRIER
    n_win = int(round(2 * period / dt))
    if abs(n_win * dt - 2 * period) > 0.02 * period:
        sys.exit(f"wakeup_post: time step {dt:.3g} s does not divide two carrier periods")
    # the complex envelope: the carrier demodulated over a sliding window of two whole periods
    lo = np.exp(-2j * math.pi * F_CARRIER * t)
    kernel = np.ones(n_win) / n_win
    env = 2 * np.convolve(v * lo, kernel, mode="valid")
    t_env = t[: len(env)] + (n_win - 1) * dt / 2
    final = env[t_env >= t_env[-1] - SETTLED_WINDOW]
    ref = final.mean()
    if abs(ref) == 0:
        sys.exit("wakeup_post: no carrier at rfout")
    ratio = env / ref
    gain_db = 20 * np.log10(np.maximum(abs(ratio), 1e-12))
    phase = np.degrees(np.angle(ratio))
    # settle_ns: from en rising until the envelope stays within 0.5 dB and 3 deg of the settled value
    bad = (abs(gain_db) > 0.5) | (abs(phase) > 3.0)
    tail = t_env >= t_env[-1] - SETTLED_WINDOW
    if bad[tail].any():           # still moving in the settled window: the run was too short to tell
        sys.exit("wakeup_post: the output is still outside 0.5 dB / 3 deg in the last 20 ns; the run is too short to tell")
    last_bad = t_env[bad].max() if bad.any() else T_EN
    print(f"settle_ns = {max(last_bad - T_EN, 0) * 1e9:.4g}")
    print(f"wake_s21_db = {20 * math.log10(abs(ref) / 0.02 * 2):.4g}")


if __name__ == "__main__":
    main()
