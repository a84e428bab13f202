#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_record.py    Long record of the model, as a picture
# -----------------------------------------------------------------------------

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(argv):
    if len(argv) != 3 or not argv[2].isdigit():
        print("usage: plot_record.py TRACE PNG CODE", file=sys.stderr)
        return 2
    try:
        data = np.loadtxt(argv[0], ndmin=2)
    except (OSError, ValueError) as error:
        print(f"plot_record.py: {error}", file=sys.stderr)
        return 1
    if data.shape[0] < 100 or data.shape[1] != 3:
        print(f"plot_record.py: {argv[0]} holds no record", file=sys.stderr)
        return 1
    time, vout, slow = data[:, 0], data[:, 1], data[:, 2]
    figure, axis = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    axis.plot(time, 1e3*vout, linewidth=0.4, color="0.6", label="vout, sampled every 1 ms")
    axis.plot(time, 1e3*slow, linewidth=0.9, label="vout below 300 Hz")
    axis.set_xlabel("time (s)")
    axis.set_ylabel("vout (mV)")
    axis.set_ylim(1e3*np.min(slow[time > 0.2]) - 1.5, 1e3*np.max(slow[time > 0.2]) + 1.5)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"Model at tt, code {argv[2]}: 4 uA with a 1 % beat at 1.2 Hz, 2 uA carrier,"
                   " 10 mV of 1 MHz ripple", fontsize=8)
    figure.tight_layout()
    figure.savefig(argv[1])
    plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
