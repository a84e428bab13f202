#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model_cases.py    Types out the model's test parameter files
# -----------------------------------------------------------------------------

import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent

R1 = 50e3
R2 = 25e3
C1 = 25e-12
C2 = 50e-12

SCALARS = [
    ("f_ref", "127300"),
    ("vdd", "1.8"),
    ("vout_zero", "0.90020"),
    ("r_z", "50012"),
    ("tau_z", "5.26e-7"),
    ("g_buf", "0.9934"),
    ("alpha_n", "0.99916"),
    ("r_s", "5000"),
    ("c_pd", "20e-12"),
]

IDEAL_SCALARS = [
    ("f_ref", "127300"),
    ("vdd", "1.8"),
    ("vout_zero", "0.9"),
    ("r_z", "50000"),
    ("tau_z", "0"),
    ("g_buf", "1"),
    ("alpha_n", "1"),
    ("r_s", "5000"),
    ("c_pd", "20e-12"),
]

OP_COLUMNS = ["I_pd", "zp_r", "zp_l", "zn_r", "zn_l", "pn_ratio", "pn_lag_deg", "sup_dc",
              "sup_re_1m", "sup_im_1m"]

IDEAL_OP = [
    ("0", "0", "0", "0", "0", "1", "0", "0", "0", "0"),
    ("8e-6", "0", "0", "0", "0", "1", "0", "0", "0", "0"),
]

LAG_OP = [
    ("0", "0", "0", "0", "0", "1", "2", "0", "0", "0"),
    ("8e-6", "0", "0", "0", "0", "1", "2", "0", "0", "0"),
]

DEPTH_OP = [
    ("0", "0", "0", "0", "0", "1.01", "0", "0", "0", "0"),
    ("8e-6", "0", "0", "0", "0", "1.01", "0", "0", "0", "0"),
]

TYPICAL_OP = [
    ("0", "52.1", "2.9e-4", "-27.3", "1.6e-4", "0.99921", "0.91", "9.05e-4", "-1.2e-2", "-6.0e-3"),
    ("4e-6", "41.7", "2.4e-4", "-21.0", "1.3e-4", "0.99950", "1.84", "1.10e-3", "-1.6e-2", "-9.0e-3"),
    ("8e-6", "36.2", "2.1e-4", "-17.5", "1.1e-4", "0.99890", "2.93", "1.40e-3", "-2.2e-2", "-1.3e-2"),
]

FILES = {
    "model_ideal.txt": ("ideal network, inputs and copies", "ideal", IDEAL_SCALARS, IDEAL_OP),
    "model_lag.txt": ("ideal network, p copy lagging by 2 deg", "lag", IDEAL_SCALARS, LAG_OP),
    "model_depth.txt": ("ideal network, p copy 1 % high", "depth", IDEAL_SCALARS, DEPTH_OP),
    "model_typical.txt": ("test values of the tt kind, not from a bench", "typical",
                          SCALARS, TYPICAL_OP),
}


def code_rows():
    rows = []
    for code in range(32):
        scale = 0.76 + 0.02 * code
        rows.append(f"code  {code:<3d} {1 / (R1 * scale):<17.10e} {C1:<7.3g} "
                    f"{R2 * scale:<9.6g} {C2:.3g}")
    return rows


def text(name):
    about, corner, scalars, op_rows = FILES[name]
    lines = [
        "# " + "-" * 77,
        f"# {name}    {about}",
        "# " + "-" * 77,
        "# Typed out by model_cases.py.",
        "",
        f"corner     {corner}",
    ]
    lines += [f"{key:<10} {value}" for key, value in scalars]
    lines += ["", "# op " + "".join(f"{column:<11}" for column in OP_COLUMNS).rstrip()]
    lines += ["op   " + "".join(f"{value:<11}" for value in row).rstrip() for row in op_rows]
    lines += ["", "# code  g1 (S)  c1 (F)  r2 (Ohm)  c2 (F)"]
    lines += code_rows()
    return "\n".join(lines) + "\n"


def main(folder):
    for name in FILES:
        (pathlib.Path(folder) / name).write_text(text(name))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else HERE)
