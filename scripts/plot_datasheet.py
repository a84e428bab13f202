#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_datasheet.py    Datasheet curves from a sign-off run
# -----------------------------------------------------------------------------
# Reads the trim, tran and model runs of a signoff run folder and writes the
# PNG files that doc/datasheet.rst shows.

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import measure  # noqa: E402
import model_bench  # noqa: E402

# corners as the datasheet's operating conditions name them; at 27 C
# ss_hot_low is the same circuit as ss_cold
CORNERS = {
    "tt":         "tt (tt, 1.80 V)",
    "ss_cold":    "ss_cold, ss_hot_low (ss, 1.62 V)",
    "ff_hot":     "ff_hot (ff, 1.98 V)",
    "ff_hot_low": "ff_hot_low (ff, 1.62 V)",
}

# the model bench runs at each corner's own temperature
MODEL_CORNERS = {
    "tt":      "tt (27 C)",
    "ss_cold": "ss_cold (-20 C)",
    "ff_hot":  "ff_hot (85 C)",
}


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def axis_floor_db(curves, step=10.0):
    """Grid line at or below the deepest point of every curve, so that the notch shows."""
    if not curves:
        raise measure.MeasureError("no response curve")
    deepest = min(float(np.min(measure._finite("response", curve))) for curve in curves)
    return step * math.floor(deepest / step)


def response_plot(run, out):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    curves = []
    for corner, label in CORNERS.items():
        path = os.path.join(run, "spec", "trim", f"{corner}_temp_27", "response.dat")
        data = measure.read_wrdata(path, ["v(vout)"])
        freq = data["frequency"]
        gain = np.abs(data["v(vout)"]) / 1e3
        curves.append(20 * np.log10(gain))
        axis.semilogx(freq, curves[-1], label=label)
    axis.axvline(127.3e3, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("transresistance (dB re 1 kOhm)")
    axis.set_ylim(axis_floor_db(curves), 40)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Trimmed response, 4 uA, 27 C, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def tran_plot(run, out):
    plt = pyplot()
    path = os.path.join(run, "spec", "tran", "tt", "tran.dat")
    data = measure.read_wrdata(path, ["v(vout)", "v(iin)"])
    time = data["time"] * 1e6
    figure, axis = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    axis.plot(time, data["v(vout)"], linewidth=0.7, label="vout")
    axis.plot(time, data["v(iin)"], linewidth=0.7, label="iin")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (V)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Power-up, 8 uA step, 4 uA with 10 kHz tone and 127.3 kHz carrier, tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def centre_plot(run, out):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    codes = np.arange(32)
    for corner, label in MODEL_CORNERS.items():
        folder = os.path.join(run, "spec", "model", corner)
        with open(os.path.join(folder, "model.log")) as log:
            model = model_bench.parse_centres(log.read(), "centre")
        with open(os.path.join(folder, "model_whole.log")) as log:
            whole = model_bench.parse_centres(log.read(), "model_whole")
        line, = axis.plot(codes, [whole[(4e-6, code)]/1e3 for code in codes], linewidth=0.9,
                          label=f"{label}, transistors")
        axis.plot(codes, [model[(4e-6, code)]/1e3 for code in codes], "o", markersize=3,
                  markerfacecolor="none", color=line.get_color(), label=f"{label}, model")
    axis.axhline(127.3, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("trim code")
    axis.set_ylabel("notch centre (kHz)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    axis.set_title("Centre against code, 4 uA: model and extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(prog="plot_datasheet.py")
    parser.add_argument("--run", default="build/signoff/ammnotch", help="signoff run folder")
    parser.add_argument("--out", default="doc/img", help="folder for the PNG files")
    options = parser.parse_args(argv)
    if not os.path.isdir(options.out):
        print(f"plot_datasheet.py: no folder {options.out}", file=sys.stderr)
        return 1
    try:
        response_plot(options.run, os.path.join(options.out, "response.png"))
        tran_plot(options.run, os.path.join(options.out, "tran_tt.png"))
        centre_plot(options.run, os.path.join(options.out, "centre_code.png"))
    except (measure.MeasureError, model_bench.ModelBenchError, OSError, KeyError) as error:
        print(f"plot_datasheet.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
