#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# post_stab.py    Worst phase margin of each loop
# -----------------------------------------------------------------------------

import argparse
import fnmatch
import os
import re
import sys

import measure


def loop(text):
    name, separator, pattern = text.partition("=")
    if not separator or not re.fullmatch(r"\w+", name) or not pattern:
        raise argparse.ArgumentTypeError(f"expected NAME=GLOB, got {text!r}")
    return name, pattern


def parse(argv):
    parser = argparse.ArgumentParser(prog="post_stab.py")
    parser.add_argument("--loop", type=loop, action="append", required=True,
                        metavar="NAME=GLOB", help="stab_*.dat files of one loop")
    parser.add_argument("--normalize", action="store_true",
                        help="divide H by its lowest-frequency value before inversion")
    return parser.parse_args(argv)


def margin(path, normalize):
    data = measure.read_wrdata(path)
    names = [name for name in data if name != data.scale]
    if data.scale != "frequency" or len(names) != 1:
        raise measure.MeasureError(f"{path}: expected frequency and one response vector, "
                                   f"found {', '.join(data)}")
    freq, response = data["frequency"], data[names[0]]
    if response.dtype.kind != "c":
        raise measure.MeasureError(f"{path}: {names[0]} is real; write the complex response")

    # The lowest point becomes the reference, so it is left out of the loop gain.
    if normalize:
        if response[0] == 0:
            raise measure.MeasureError(f"{path}: response is zero at the lowest frequency")
        freq, response = freq[1:], response[1:] / response[0]

    gain = measure.loop_from_closed(response)
    crossover, _ = measure.unity_crossing(freq, gain)
    return measure.phase_margin(freq, gain), crossover


def figures(folder, options):
    files = sorted(name for name in os.listdir(folder) if fnmatch.fnmatch(name, "stab_*.dat"))
    claimed = set()
    results = {}
    for name, pattern in options.loop:
        matched = [file for file in files if fnmatch.fnmatch(file, pattern)]
        if not matched:
            raise measure.MeasureError(f"loop {name}: no file in {folder} matches {pattern!r}")
        claimed.update(matched)

        margins = {}
        for file in matched:
            margins[file], crossover = margin(os.path.join(folder, file), options.normalize)
            print(f"{file}: phase margin {margins[file]:.2f} deg at {crossover:.4g} Hz",
                  file=sys.stderr)
        results[f"pm_{name}_deg"], _ = measure.worst(margins, "min")

    unclaimed = sorted(set(files) - claimed)
    if unclaimed:
        raise measure.MeasureError(f"no --loop matches {', '.join(unclaimed)}")
    return results


def main(argv=None):
    options = parse(argv)
    return measure.post_main("post_stab.py", figures, options)


if __name__ == "__main__":
    sys.exit(main())
