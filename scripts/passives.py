#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# passives.py    types out the notch_rc and rz netlists
# ----------------------------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

CHECKOUT = Path(__file__).resolve().parent.parent

# ---- kit figures --------------------------------------------------------------------------
# res_high_po model card (nominal)
HEAD_SHEET_OHM = 345.8312
BODY_SHEET_OHM = 325.0
BODY_WIDTH_BIAS_UM = -0.001
HEAD_WIDTH_BIAS_UM = 0.1558
BODY_LENGTH_BIAS_UM = 0.247
BODY_MISMATCH = 0.0206
HEAD_MISMATCH = 0.063

# cap_mim_m3_1 model card (nominal)
MIM_AREA_FF_UM2 = 2.0
MIM_EDGE_BIAS_UM = 0.15
MIM_MISMATCH = 0.0047

# ps2dn model card (nominal), deep n-well to substrate, fF/um2 and fF/um at zero bias
# ngspice applies the card's cjsw at 1000 times its stated value per um of perim; these are
# the figures that ngspice simulates, checked by an AC run of the kit's diode at 0.7 V.
DNW_AREA_FF_UM2 = 7.743e-2
DNW_AREA_GRADING = 0.49
DNW_AREA_BUILT_IN_V = 0.5348
DNW_EDGE_FF_UM = 0.81664
DNW_EDGE_GRADING = 0.20024
DNW_EDGE_BUILT_IN_V = 0.5348
DNW_REVERSE_V = 0.7

# magic extraction table (nominal), aF/um2 and aF/um to substrate
METAL1_AREA = 25.78
METAL1_FRINGE = 40.57
METAL2_AREA = 17.5
METAL2_FRINGE = 37.76
METAL3_AREA = 12.37
METAL3_FRINGE = 40.99
METAL4_AREA = 8.42
METAL4_FRINGE = 36.68
METAL3_ENCLOSURE_UM = 0.14
METAL3_SPACING_UM = 1.34

# ---- design -------------------------------------------------------------------------------
UNIT_OHM = 2000.0
# (units in series, copies in parallel); the quarter unit puts 50 kOhm half a code below the
# nominal code, so the trim range is centred on the corners' searched codes
FIXED_SEGMENTS = [(19, 1), (1, 4)]
# bit: (units in series, copies in parallel), from the far end towards the virtual ground
SEGMENTS = [(4, (8, 1)), (3, (4, 1)), (2, (2, 1)), (1, (1, 1)), (0, (1, 2))]
SOURCE_SEGMENTS = [(1, 1), (1, 1), (1, 2)]
RZ_UNITS = 25
# C_z across R_z: unit MIMs of the network, a pole near 320 kHz at z
CZ_UNITS = 8
NOMINAL_CODE = 12

# One unit switch bridges the largest segment; a segment of 1/N of its value gets N units.
SWITCH_UNIT = dict(w=12.0, l=0.15, nf=2)

# isolated p-well of one switch group: finger pitch, then tap ring and n-well ring on each side
FINGER_PITCH_UM = 0.75
WELL_MARGIN_UM = 3.0


def positive_int(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number") from None
    if value <= 0:
        raise argparse.ArgumentTypeError(f"'{text}' is not a positive count")
    return value


def positive_size(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"'{text}' is not a positive size")
    return value


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="passives.py",
        description="Type out spice/notch_rc.spice and spice/rz.spice.")
    parser.add_argument("--out", type=Path, default=CHECKOUT / "spice",
                        help="output folder (default: spice/ of the checkout)")
    parser.add_argument("--cap-units", type=positive_int, default=20,
                        help="unit MIMs in C1; C2 gets twice as many (default 20)")
    parser.add_argument("--cap-side", type=positive_size, default=24.85,
                        help="side of the square unit MIM in um (default 24.85)")
    parser.add_argument("--res-width", type=positive_size, default=2.85,
                        help="width of the unit resistor in um (default 2.85)")
    parser.add_argument("--res-length", type=positive_size, default=16.28,
                        help="length of the unit resistor in um (default 16.28)")
    args = parser.parse_args(argv)
    if not args.out.is_dir():
        parser.error(f"output folder '{args.out}' does not exist")
    return args


def number(value, digits=6):
    return f"{value:.{digits}g}"


def femto(value_ff):
    return f"{value_ff:.3g}f"


def wire_ff(width_um, length_um, area, fringe):
    return (width_um * length_um * area + 2 * (width_um + length_um) * fringe) / 1000.0


class Units:
    """Unit sizes and the loads that follow from them."""

    def __init__(self, args):
        self.res_w = args.res_width
        self.res_l = args.res_length
        self.cap_side = args.cap_side
        self.cap_units = args.cap_units

        body_w = self.res_w + BODY_WIDTH_BIAS_UM
        self.head_ohm = HEAD_SHEET_OHM / (body_w + HEAD_WIDTH_BIAS_UM)
        self.body_ohm = BODY_SHEET_OHM * (self.res_l + BODY_LENGTH_BIAS_UM) / body_w
        self.res_ohm = self.head_ohm + self.body_ohm
        body_sigma = BODY_MISMATCH / math.sqrt(self.res_w * self.res_l)
        head_sigma = HEAD_MISMATCH / math.sqrt(self.res_w)
        self.res_sigma = math.hypot(body_sigma * self.body_ohm, head_sigma * self.head_ohm) / self.res_ohm

        plate = self.cap_side + MIM_EDGE_BIAS_UM
        self.cap_ff = MIM_AREA_FF_UM2 * plate * plate
        self.cap_sigma = MIM_MISMATCH / plate

        bottom = self.cap_side + 2 * METAL3_ENCLOSURE_UM
        self.bottom_plate_ff = wire_ff(bottom, bottom, METAL3_AREA, METAL3_FRINGE)
        self.top_strap_ff = wire_ff(1.0, bottom + METAL3_SPACING_UM, METAL4_AREA, METAL4_FRINGE)
        self.jumper_ff = wire_ff(0.5, 20.0, METAL1_AREA, METAL1_FRINGE)
        self.tap_ff = wire_ff(0.5, 30.0, METAL1_AREA, METAL1_FRINGE)
        self.trunk_ff = wire_ff(1.0, 200.0, METAL2_AREA, METAL2_FRINGE)
        self.link_ff = wire_ff(1.0, 50.0, METAL2_AREA, METAL2_FRINGE)
        self.end_ff = wire_ff(1.0, 100.0, METAL2_AREA, METAL2_FRINGE)
        self.gate_line_ff = wire_ff(0.5, 100.0, METAL1_AREA, METAL1_FRINGE)

    def resistor(self, name, first, second):
        return [name, first, second, "vss", "sky130_fd_pr__res_high_po",
                f"w={number(self.res_w)}", f"l={number(self.res_l)}"]

    def capacitor(self, name, top, bottom):
        side = number(self.cap_side)
        return [name, top, bottom, "sky130_fd_pr__cap_mim_m3_1", f"w={side}", f"l={side}"]


def switch(name, drain, gate, source, body):
    width, length, fingers = SWITCH_UNIT["w"], SWITCH_UNIT["l"], SWITCH_UNIT["nf"]
    finger = width / fingers
    drains = (fingers + 1) // 2
    sources = (fingers + 2) // 2
    return [name, drain, gate, source, body, "sky130_fd_pr__nfet_01v8",
            f"l={number(length)}", f"w={number(width)}", f"nf={fingers}",
            f"ad={number(drains * finger * 0.29)}", f"as={number(sources * finger * 0.29)}",
            f"pd={number(2 * drains * (finger + 0.29))}", f"ps={number(2 * sources * (finger + 0.29))}",
            f"nrd={number(0.29 / width)}", f"nrs={number(0.29 / width)}", "sa=0", "sb=0", "sd=0"]


def segment_ohm(shape):
    series, parallel = shape
    return series * UNIT_OHM / parallel


def switch_units(shape):
    """Unit switches across one segment, so that R_on keeps one share of every segment."""
    largest = max(segment_ohm(other) for _, other in SEGMENTS)
    units = largest / segment_ohm(shape)
    assert units == int(units), "segments must be binary"
    return int(units)


def well(units):
    """Deep n-well (area in um2, perimeter in um) around a row of unit switches."""
    length = units * SWITCH_UNIT["nf"] * FINGER_PITCH_UM + 2 * WELL_MARGIN_UM
    height = SWITCH_UNIT["w"] / SWITCH_UNIT["nf"] + 2 * WELL_MARGIN_UM
    return length * height, 2 * (length + height)


def junction_ff(area, perimeter, reverse=DNW_REVERSE_V):
    """Deep n-well to substrate junction capacitance at a reverse bias."""
    bottom = DNW_AREA_FF_UM2 * area / (1 + reverse / DNW_AREA_BUILT_IN_V) ** DNW_AREA_GRADING
    edge = DNW_EDGE_FF_UM * perimeter / (1 + reverse / DNW_EDGE_BUILT_IN_V) ** DNW_EDGE_GRADING
    return bottom + edge


def well_junction(name, node, units):
    area, perimeter = well(units)
    return load(name, node, junction_ff(area, perimeter))


def load(name, node, value_ff):
    return [name, node, "vss", femto(value_ff)]


def table(rows):
    widths = [0] * max(len(row) for row in rows)
    for row in rows:
        for column, cell in enumerate(row[:-1]):
            widths[column] = max(widths[column], len(cell))
    lines = []
    for row in rows:
        cells = [cell.ljust(widths[column]) for column, cell in enumerate(row[:-1])] + [row[-1]]
        lines.append("  ".join(cells).rstrip())
    return lines


def ruled(title):
    return ["", f"* ---- {title} " + "-" * max(4, 86 - len(title))]


def banner(filename, description):
    rule = "* " + "-" * 92
    return [rule, f"* {filename:<16}{description}", rule]


def chain(units, prefix, name, start, end, segments, jumpers, names=()):
    """Units in series and parallel from start to end; returns the segment boundary nodes.

    names, where given, replace the numbered names of the boundaries after each segment.
    """
    names = dict(enumerate(names))
    rows = []
    node = start
    boundaries = [start]
    count = 0
    total = len(segments)
    for index, (series, parallel) in enumerate(segments):
        for step in range(series):
            last = index == total - 1 and step == series - 1
            if last:
                following = end
            else:
                count += 1
                following = f"{prefix}_{count:02d}"
                if step == series - 1 and names.get(index):
                    following = names[index]
                jumpers.append(following)
            for _ in range(parallel):
                rows.append(units.resistor(f"{name}_{len(rows) + 1:02d}", node, following))
            node = following
        boundaries.append(node)
    return rows, boundaries


def fixed_ohm():
    return sum(segment_ohm(shape) for shape in FIXED_SEGMENTS)


def string_segments():
    return FIXED_SEGMENTS + [shape for _, shape in SEGMENTS]


def ratio_sigma(units, code):
    """3-sigma of (b+c-a-d)/4 from unit mismatch at one code."""
    shares = []
    pieces = [(series, parallel, segment_ohm((series, parallel))) for series, parallel in FIXED_SEGMENTS]
    r1 = sum(value for _, _, value in pieces)
    for bit, (series, parallel) in SEGMENTS:
        if code >> bit & 1:
            value = series * UNIT_OHM / parallel
            pieces.append((series, parallel, value))
            r1 += value
    for series, parallel, value in pieces:
        shares.append((value / r1) ** 2 / (series * parallel))
    r1_var = sum(shares) * units.res_sigma ** 2
    r2_var = r1_var / 2
    c1_var = units.cap_sigma ** 2 / units.cap_units
    c2_var = c1_var / 2
    return 3 * math.sqrt(r1_var + r2_var + c1_var + c2_var) / 4


def notch_rc(units):
    lines = banner("notch_rc.spice", "trimmed RC notch network (generated by scripts/passives.py, do not edit)")
    lines += [
        "*",
        f"* Unit resistor res_high_po w = {number(units.res_w)} um, l = {number(units.res_l)} um, "
        f"{units.res_ohm / 1000:.3f} kOhm nominal.",
        f"* The wide unit keeps the head at {units.head_ohm:.0f} Ohm and the body at "
        f"{units.res_w * units.res_l:.0f} um2, so one unit varies",
        f"* by {100 * units.res_sigma:.2f} % (1 sigma) and (b+c-a-d)/4 of the ratios by "
        f"{100 * ratio_sigma(units, NOMINAL_CODE):.3f} % (3 sigma) at code {NOMINAL_CODE} and",
        f"* {100 * ratio_sigma(units, 0):.3f} % at code 0, against a budget of 0.3 %. "
        "The 1 kOhm LSB is two units in parallel.",
        f"* Unit MIM {number(units.cap_side)} um square, {units.cap_ff / 1000:.3f} pF, "
        f"{100 * units.cap_sigma:.3f} % (1 sigma).",
        "*",
        f"* R1 is {fixed_ohm() / 1000:g} kOhm fixed plus binary segments of 1-16 kOhm, so code "
        f"{NOMINAL_CODE} gives",
        f"* {(fixed_ohm() + NOMINAL_CODE * UNIT_OHM / 2) / 1000:g} kOhm and 50 kOhm lies half a code below it.",
        "*",
        "* A switch shorts its segment while its gate is high. It is made of unit NMOS in parallel,",
        f"* w = {number(SWITCH_UNIT['w'])} um each, one across the 16 kOhm segment and 16 across the "
        "1 kOhm one, so R_on",
        "* is one share of every segment at any corner and level, and the steps stay equal.",
        "* Each group sits in an isolated p-well tied to its x or m end. With the body at vss, p",
        "* and n at 0.74 V would lift V_T from 0.78 V to 0.89 V at ss and -20 C and leave no",
        "* overdrive. The deep n-well is tied to the same net to keep supply ripple out of the",
        "* string.",
        "*",
        "* Loads to vss are estimated from the magic extraction table (nominal, to substrate).",
    ]
    side = number(units.cap_side + 2 * METAL3_ENCLOSURE_UM)
    strap = number(units.cap_side + 2 * METAL3_ENCLOSURE_UM + METAL3_SPACING_UM)
    basis = [
        ["*  ", "MIM bottom plate", f"metal3 {side} um square", femto(units.bottom_plate_ff)],
        ["*  ", "MIM top-plate strap", f"metal4 1 um x {strap} um", femto(units.top_strap_ff)],
        ["*  ", "resistor jumper", "metal1 0.5 um x 20 um", femto(units.jumper_ff)],
        ["*  ", "switch tap, on top", "metal1 0.5 um x 30 um", femto(units.tap_ff)],
        ["*  ", "port trunk", "metal2 1 um x 200 um", femto(units.trunk_ff)],
        ["*  ", "iin link", "metal2 1 um x 50 um", femto(units.link_ff)],
        ["*  ", "gate line", "metal1 0.5 um x 100 um", femto(units.gate_line_ff)],
    ]
    lines += table(basis)
    lines += [
        "* Poly to substrate is in the resistor model itself.",
        "",
        ".subckt notch_rc iin p n g0 g1 g2 g3 g4 vss",
    ]
    jumpers = []
    taps = []

    lines += ruled("R_s, 5 kOhm, iin to x")
    rows, _ = chain(units, "rs", "XRS", "iin", "x", SOURCE_SEGMENTS, jumpers)
    lines += table(rows)

    strings = [("R1", "r1", "x", "p", "XSW1"), ("R2 copy a", "r2a", "m", "n", "XSW2A"),
               ("R2 copy b", "r2b", "m", "n", "XSW2B")]
    wells = []
    for title, prefix, start, end, switch_name in strings:
        lines += ruled(f"{title}, {start} to {end}, segments toward {end}")
        name = "XR" + prefix[1:].upper()
        names = [None] * (len(FIXED_SEGMENTS) - 1) + [f"{prefix}_s{bit}" for bit, _ in SEGMENTS]
        rows, boundaries = chain(units, prefix, name, start, end, string_segments(), jumpers, names)
        lines += table(rows)
        fixed = len(FIXED_SEGMENTS)
        for index, (bit, shape) in enumerate(SEGMENTS):
            near, far = boundaries[fixed + index], boundaries[fixed + index + 1]
            count = switch_units(shape)
            lines += ["", f"* bit {bit}, {segment_ohm(shape) / 1000:g} kOhm"]
            lines += table([switch(f"{switch_name}_{bit}_{unit + 1:02d}", far, f"g{bit}", near, near)
                            for unit in range(count)])
            wells.append(well_junction(f"CDW{switch_name[3:]}_{bit}", near, count))
            taps += [node for node in (near, far) if node != end]

    lines += ruled("balancing dummies, channel and well at p")
    lines += ["* R2 has two switches a bit and R1 one, so one more gate a bit couples into p."]
    rows = []
    for bit, shape in SEGMENTS:
        rows += [switch(f"XDUM_{bit}_{unit + 1:02d}", "p", f"g{bit}", "p", "p")
                 for unit in range(switch_units(shape))]
    lines += table(rows)
    wells.append(well_junction("CDWDUM", "p", sum(switch_units(shape) for _, shape in SEGMENTS)))

    lines += ruled("switch wells, deep n-well to substrate")
    lines += ["* Each deep n-well is tied to its own p-well, so the p-well junction carries no bias and",
              "* only the deep n-well's junction to the substrate is left. It stands as its capacitance",
              f"* at {number(DNW_REVERSE_V)} V reverse bias, because the kit's diode on these nodes can leave ngspice",
              "* at a false operating point, and reverse-biased only its capacitance matters."]
    lines += table(wells)

    lines += ruled("C1, bottom plates at p")
    rows = []
    for index in range(units.cap_units):
        rows.append(units.capacitor(f"XC1_{index + 1:02d}", "x", "p"))
    lines += table(rows)

    lines += ruled("C2, bottom plates at x, never at m")
    rows = []
    for index in range(2 * units.cap_units):
        rows.append(units.capacitor(f"XC2_{index + 1:02d}", "m", "x"))
    lines += table(rows)

    lines += ruled("wire loads")
    lines += ["* ports and gate lines"]
    rows = [load(f"CW_{node}", node, units.trunk_ff) for node in ("x", "p", "n", "m")]
    rows.append(load("CW_iin", "iin", units.link_ff))
    rows += [load(f"CW_g{bit}", f"g{bit}", units.gate_line_ff) for bit in range(len(SEGMENTS))]
    lines += table(rows)
    lines += ["", "* resistor jumpers"]
    lines += table([load(f"CW_{node}", node, units.jumper_ff) for node in jumpers])
    lines += ["", "* switch taps"]
    tapped = sorted(set(taps), key=taps.index)
    lines += table([load(f"CT_{node}", node, units.tap_ff) for node in tapped])

    lines += ruled("MIM plates")
    lines += ["* bottom plates"]
    rows = [load(f"CB1_{index + 1:02d}", "p", units.bottom_plate_ff) for index in range(units.cap_units)]
    rows += [load(f"CB2_{index + 1:02d}", "x", units.bottom_plate_ff) for index in range(2 * units.cap_units)]
    lines += table(rows)
    lines += ["", "* top-plate straps"]
    rows = [load(f"CS1_{index + 1:02d}", "x", units.top_strap_ff) for index in range(units.cap_units)]
    rows += [load(f"CS2_{index + 1:02d}", "m", units.top_strap_ff) for index in range(2 * units.cap_units)]
    lines += table(rows)

    lines += ["", ".ends notch_rc"]
    return "\n".join(lines) + "\n"


def rz(units):
    lines = banner("rz.spice", "transresistance R_z (generated by scripts/passives.py, do not edit)")
    lines += [
        "*",
        f"* {RZ_UNITS} units of the notch_rc resistor in series, "
        f"{RZ_UNITS * units.res_ohm / 1000:.2f} kOhm nominal. Loads as in notch_rc.spice:",
        f"* jumpers {femto(units.jumper_ff)} (metal1 0.5 um x 20 um), ends "
        f"{femto(units.end_ff)} (metal2 1 um x 100 um).",
        "",
        ".subckt rz a b vss",
    ]
    jumpers = []
    lines += ruled("R_z, a (vref) to b (z)")
    rows, _ = chain(units, "rz", "XRZ", "a", "b", [(1, 1)] * RZ_UNITS, jumpers)
    lines += table(rows)
    lines += ruled("C_z, top plates on b (z), bottom plates on a (vref)")
    lines += [
        f"* {CZ_UNITS} unit MIMs, {CZ_UNITS * units.cap_ff / 1000:.2f} pF nominal. z carries the difference",
        "* of the two copies, so supply ripple that the core injects there is filtered",
        "* before the buffer. The bottom plates sit on vref, which the reference drives.",
    ]
    lines += table([units.capacitor(f"XCZ_{index + 1:02d}", "b", "a") for index in range(CZ_UNITS)])
    lines += ["", "* bottom plates"]
    lines += table([load(f"CBZ_{index + 1:02d}", "a", units.bottom_plate_ff) for index in range(CZ_UNITS)])
    lines += ruled("wire loads")
    lines += table([load("CW_a", "a", units.end_ff), load("CW_b", "b", units.end_ff)]
                   + [load(f"CW_{node}", node, units.jumper_ff) for node in jumpers])
    lines += ["", ".ends rz"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    args = parse(sys.argv[1:] if argv is None else argv)
    units = Units(args)
    for filename, text in (("notch_rc.spice", notch_rc(units)), ("rz.spice", rz(units))):
        (args.out / filename).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
