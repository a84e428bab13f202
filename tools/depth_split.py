#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# depth_split.py    Depth of the model with one imperfection at a time
# -----------------------------------------------------------------------------

import argparse
import math
import sys

import model_bench
from model_bench import ModelBenchError

CODE = 12
IPD = 4e-6
F_CARRIER = 127.3e3
MODEL_TIMEOUT_S = 600
IDEAL_OP = {"zp_r_ohm": 0.0, "zp_l_h": 0.0, "zn_r_ohm": 0.0, "zn_l_h": 0.0, "pn_ratio": 1.0,
            "pn_lag_deg": 0.0, "sup_dc": 0.0, "sup_re_1m": 0.0, "sup_im_1m": 0.0}
CORE_PARTS = {"pn": ("pn_ratio", "pn_lag_deg"),
              "zin": ("zp_r_ohm", "zp_l_h", "zn_r_ohm", "zn_l_h")}


# ---- parameter sets ----------------------------------------------------------------

def ideal_codes(shift=0.0):
    """R1 = 50k k, R2 = 25k k, C1 = 25p, C2 = 50p, k = 0.77 + 0.02 code; the
    capacitors scaled so that every centre moves up by the share shift."""
    codes = {}
    for code in model_bench.CODES:
        k = 0.77 + 0.02*code
        scale = 1/(1 + shift)
        codes[code] = [1/(50e3*k), 25e-12*scale, 25e3*k, 50e-12*scale]
    return codes


def core_with(core, keep=()):
    """The core's figures with every imperfection ideal but those in keep."""
    chosen = {}
    for current, point in core.items():
        chosen[current] = dict(point)
        for name, value in IDEAL_OP.items():
            if name not in keep:
                chosen[current][name] = value
    return chosen


def variants(core, codes):
    return {"unit": (core_with(core), codes),
            "pn": (core_with(core, CORE_PARTS["pn"]), ideal_codes()),
            "zin": (core_with(core, CORE_PARTS["zin"]), ideal_codes()),
            "model": (core, codes)}


# ---- model runs ----------------------------------------------------------------------

def point(image, params, *plusargs):
    return model_bench.simulate(image, params, *plusargs, timeout=MODEL_TIMEOUT_S)


def figure(text, tag, code=CODE):
    """The one 'TAG IPD CODE VALUE' line of a single-point run."""
    found = [line.split() for line in text.splitlines()
             if line.split()[:1] == [tag] and len(line.split()) == 4]
    found = [words for words in found if int(words[2]) == code]
    if len(found) != 1:
        raise ModelBenchError(f"{len(found)} '{tag}' lines for code {code}")
    return float(found[0][3])


def residual(centres):
    """Share by which the centre nearest the carrier misses it."""
    code = min(centres, key=lambda code: abs(centres[code] - F_CARRIER))
    return centres[code]/F_CARRIER - 1, code


def summed(depths):
    """Depth left when the nulls' residues add in the worst phase."""
    return -20*math.log10(sum(10**(-depth/20) for depth in depths))


# ---- main ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="depth_split.py")
    parser.add_argument("--ngspice", default="ngspice")
    options = parser.parse_args(argv)
    try:
        header, netlist, folder, corner, vdd = model_bench.signoff_env()
    except KeyError as missing:
        print(f"depth_split: {missing} is not set", file=sys.stderr)
        return 2
    try:
        core, rs, codes = model_bench.block_parameters(options.ngspice, folder, header, netlist)
        image = model_bench.build_model(folder, "50e-9")
        depths = {}
        for name, (core_variant, codes_variant) in variants(core, codes).items():
            params = folder / f"split_{name}.txt"
            params.write_text(model_bench.parameters(corner, vdd, core_variant, rs, codes_variant))
            depths[name] = figure(point(image, params, f"+code={CODE}", f"+ipd={IPD}", "+depth"),
                                  "depth")

        # the code a search picks, and an ideal notch that misses the carrier by as much
        params = folder / "split_model.txt"
        centres = model_bench.parse_centres(point(image, params, f"+ipd={IPD}"), "centre")
        miss, code = residual({code: hertz for (_, code), hertz in centres.items()})
        trimmed = core_with(core)
        params = folder / "split_trim.txt"
        params.write_text(model_bench.parameters(corner, vdd, trimmed, rs, ideal_codes(miss)))
        atten_trim = figure(point(image, params, f"+code={CODE}", f"+ipd={IPD}", "+depth"),
                            "atten")
        atten_model = figure(point(image, folder / "split_model.txt", f"+code={code}",
                                   f"+ipd={IPD}", "+depth"), "atten", code)
    except (ModelBenchError, OSError, ValueError) as error:
        print(f"depth_split: {error}", file=sys.stderr)
        return 1

    for name in ("unit", "pn", "zin", "model"):
        print(f"depth_{name}_db = {depths[name]:.4g}")
    print(f"depth_sum_db = {summed([depths['unit'], depths['pn'], depths['zin']]):.4g}")
    print(f"trim_miss_pct = {100*miss:.4g}")
    print(f"atten_trim_db = {atten_trim:.4g}")
    print(f"atten_model_db = {atten_model:.4g}")
    print(f"searched_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
