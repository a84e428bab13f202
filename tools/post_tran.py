#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# post_tran.py    Transresistance, rejection and input floor from tran
# -----------------------------------------------------------------------------

import argparse
import os
import sys

import numpy as np

import measure

AVERAGE_S = 2e-6
POWER_UP_MARGIN_S = 10e-6


def pair(text):
    parts = text.split(",")
    if len(parts) != 2:
        raise argparse.ArgumentTypeError(f"expected two numbers A,B, got {text!r}")
    try:
        return float(parts[0]), float(parts[1])
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected two numbers A,B, got {text!r}") from None


def parse(argv):
    parser = argparse.ArgumentParser(prog="post_tran.py")
    parser.add_argument("--step", type=pair, required=True, metavar="T0,T1",
                        help="vout read before T0 at 0 A and before T1 at --ipd")
    parser.add_argument("--ipd", type=float, required=True, metavar="AMPS")
    parser.add_argument("--fit", type=pair, required=True, metavar="TA,TB")
    parser.add_argument("--sig", type=pair, required=True, metavar="HZ,AMPS")
    parser.add_argument("--int", type=pair, required=True, metavar="HZ,AMPS", dest="interferer")
    return parser.parse_args(argv)


def figures(folder, options):
    data = measure.read_wrdata(os.path.join(folder, "tran.dat"), ["v(vout)", "v(iin)"])
    time, vout, iin = data["time"], data["v(vout)"], data["v(iin)"]
    t0, t1 = options.step
    if not t0 < t1:
        raise measure.MeasureError(f"--step needs T0 < T1, got {t0:g},{t1:g}")
    if not options.ipd > 0:
        raise measure.MeasureError("--ipd must be positive")

    # transresistance
    idle = measure.window_mean(time, vout, t0 - AVERAGE_S, t0)
    loaded = measure.window_mean(time, vout, t1 - AVERAGE_S, t1)
    rt_kohm = (idle - loaded) / options.ipd / 1e3

    # rejection
    f_sig, a_sig = options.sig
    f_int, a_int = options.interferer
    rejection = measure.rejection_db(time, vout, f_sig, a_sig, f_int, a_int, *options.fit)

    # input floor after power-up
    settled = t0 - POWER_UP_MARGIN_S
    if settled < time[0]:
        raise measure.MeasureError(f"T0 {t0:g} s leaves no {POWER_UP_MARGIN_S:g} s "
                                   "of power-up before it")
    iin_min = float(np.min(iin[time >= settled]))

    return {"rt_kohm": rt_kohm, "rejection_db": rejection, "iin_min_v": iin_min}


def main(argv=None):
    options = parse(argv)
    return measure.post_main("post_tran.py", figures, options)


if __name__ == "__main__":
    sys.exit(main())
