# -----------------------------------------------------------------------------
# test_model.py    The real-number model and its centre bench
# -----------------------------------------------------------------------------

import cmath
import importlib.util
import math
import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MODEL = ROOT / "model" / "ammnotch.sv"
CENTRE_BENCH = ROOT / "model" / "tb_centre.sv"
UNIT_BENCH = CASES / "model_bench.sv"
IDEAL = CASES / "model_ideal.txt"
LAG = CASES / "model_lag.txt"
DEPTH = CASES / "model_depth.txt"
TYPICAL = CASES / "model_typical.txt"
CENTRE_STEP = 50e-9
BENCH_STEP = 20e-9


# ---- parameter files and the model's equations ---------------------------------

def read_params(path):
    scalars, op_rows, codes = {}, [], {}
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split("#")[0].split()
        if not fields:
            continue
        if fields[0] == "op":
            op_rows.append([float(value) for value in fields[1:]])
        elif fields[0] == "code":
            codes[int(fields[1])] = [float(value) for value in fields[2:]]
        elif fields[0] != "corner":
            scalars[fields[0]] = float(fields[1])
    return scalars, np.array(op_rows), codes


def at_op(op_rows, ipd, column):
    names = ["zp_r", "zp_l", "zn_r", "zn_l", "pn_ratio", "pn_lag_deg", "sup_dc", "sup_re_1m",
             "sup_im_1m"]
    return float(np.interp(ipd, op_rows[:, 0], op_rows[:, 1 + names.index(column)]))


def warp(f, step):
    """Analog frequency that the bilinear transform maps onto f."""
    return f if step is None else math.tan(math.pi * f * step) / (math.pi * step)


def response(path, code, ipd, f, step=None):
    """vout per ampere of photocurrent, from the continuous-time equations."""
    scalars, op_rows, codes = read_params(path)
    g1, c1, r2, c2 = codes[code]
    w_c = 1 / math.sqrt(r2 * c1 * c2 / g1)
    y_p = 1 / (1 / (g1 + 1j * w_c * c1) + at_op(op_rows, ipd, "zp_r")
               + 1j * w_c * at_op(op_rows, ipd, "zp_l"))
    g1_f, c1_f = y_p.real, y_p.imag / w_c
    r2_f = r2 + at_op(op_rows, ipd, "zn_r")
    c2_f = 1 / (1 / c2 - w_c ** 2 * at_op(op_rows, ipd, "zn_l"))
    s = 2j * math.pi * warp(f, step)
    d_p = g1_f + s * c1_f
    n_n = 1 + s * r2_f * c2_f
    branches = s * c2_f + n_n * d_p
    q = branches + s * scalars["c_pd"] * (scalars["r_s"] * branches + n_n)
    i_p, i_n = n_n * d_p / q, s * c2_f / q
    lag = math.radians(at_op(op_rows, ipd, "pn_lag_deg"))
    lagging = 1 / math.cos(lag) / (1 + s * math.tan(abs(lag)) / (2 * math.pi * scalars["f_ref"]))
    ratio = at_op(op_rows, ipd, "pn_ratio")
    i_z = ratio * i_p * lagging - i_n if lag >= 0 else ratio * i_p - i_n * lagging
    z_pole = 1 / (1 + s * scalars["tau_z"])
    return -scalars["g_buf"] * scalars["r_z"] * scalars["alpha_n"] * i_z * z_pole


def supply(path, ipd):
    _, op_rows, _ = read_params(path)
    return complex(at_op(op_rows, ipd, "sup_re_1m"), at_op(op_rows, ipd, "sup_im_1m"))


def transresistance(path, ipd):
    scalars, op_rows, _ = read_params(path)
    lag = math.radians(at_op(op_rows, ipd, "pn_lag_deg"))
    rho = at_op(op_rows, ipd, "pn_ratio") / (math.cos(lag) if lag > 0 else 1)
    return scalars["g_buf"] * scalars["r_z"] * scalars["alpha_n"] * rho


def notch_frequency(path, code):
    _, _, codes = read_params(path)
    g1, c1, r2, c2 = codes[code]
    return 1 / (2 * math.pi * math.sqrt(r2 * c1 * c2 / g1))


# ---- simulator ------------------------------------------------------------------

@pytest.fixture(scope="module")
def build(tmp_path_factory):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog (iverilog, vvp) is not on the PATH"
    version = subprocess.run([iverilog, "-V"], capture_output=True, text=True).stdout
    major = re.match(r"Icarus Verilog version (\d+)", version)
    assert major and int(major.group(1)) >= 13, f"Icarus Verilog 13 or newer needed: {version[:60]}"
    folder = tmp_path_factory.mktemp("model")
    images = {}
    for name, top, bench, step in [("centre", "tb_centre", CENTRE_BENCH, CENTRE_STEP),
                                   ("bench", "model_bench", UNIT_BENCH, BENCH_STEP)]:
        images[name] = folder / f"{name}.vvp"
        run = subprocess.run([iverilog, "-g2012", "-Wall", f"-P{top}.STEP={step}", "-I", str(MODEL.parent),
                              "-o", str(images[name]), str(MODEL), str(bench)],
                             capture_output=True, text=True, timeout=60)
        assert run.returncode == 0, run.stdout + run.stderr
        warnings = [line for line in run.stderr.splitlines() if "warning" in line.lower()]
        assert not warnings, "\n".join(warnings)
    images["vvp"] = vvp
    return images


def simulate(build, image, params, *plusargs):
    return subprocess.run([build["vvp"], "-n", str(build[image]), f"+ammnotch_params={params}",
                           *plusargs], cwd=ROOT, capture_output=True, text=True, timeout=120)


def values(run, label):
    found = [line.split()[1:] for line in run.stdout.splitlines() if line.split()[:1] == [label]]
    assert found, f"no '{label}' line:\n{run.stdout}{run.stderr}"
    return [[float(field) for field in fields if field != "="] for fields in found]


def centre(build, params, code, ipd):
    run = simulate(build, "centre", params, f"+code={code}", f"+ipd={ipd}")
    assert run.returncode == 0, run.stdout + run.stderr
    assert "ERROR" not in run.stdout + run.stderr
    assert values(run, "centre_failures") == [[0.0]]
    (found_ipd, found_code, hz), = values(run, "centre")
    assert (found_ipd, found_code) == (ipd, code)
    return hz


def bench(build, params, test, *plusargs):
    run = simulate(build, "bench", params, f"+test={test}", *plusargs)
    assert run.returncode == 0, run.stdout + run.stderr
    assert test == "trim_unknown" or "ERROR" not in run.stdout + run.stderr
    return run


def test_cases_are_current(tmp_path):
    spec = importlib.util.spec_from_file_location("model_cases", CASES / "model_cases.py")
    cases = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(cases)
    cases.main(tmp_path)
    for name in cases.FILES:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


# ---- centre ---------------------------------------------------------------------

@pytest.mark.parametrize("code", [0, 12, 31])
def test_ideal_centre(build, code):
    f0 = notch_frequency(IDEAL, code)
    assert f0 == pytest.approx(127.3e3 / (0.76 + 0.02 * code), rel=1e-3)
    assert centre(build, IDEAL, code, 4e-6) == pytest.approx(f0, rel=1e-3)


def test_lag_moves_centre_up(build):
    # The null sits where Re[rho (1 + u)^2 - 2u (1 + u w0 tau)] = 0 with u = j f/f0,
    # rho = 1/cos(lag) and w0 tau = (f0/f_ref) tan(lag): f = f0 / sqrt(1 - 2 (f0/f_ref) sin(lag)),
    # +3.68 % for 2 deg. The bilinear transform at the bench's step sets it 0.013 % lower.
    scalars, op_rows, _ = read_params(LAG)
    f0 = notch_frequency(LAG, 12)
    lag = math.radians(at_op(op_rows, 4e-6, "pn_lag_deg"))
    expected = f0 / math.sqrt(1 - 2 * f0 / scalars["f_ref"] * math.sin(lag))
    found = centre(build, LAG, 12, 4e-6)
    assert found == pytest.approx(expected, rel=3e-4)
    assert (found / f0 - 1) == pytest.approx(lag, rel=0.2)


def test_depth_of_unequal_copies(build):
    # With u = j f/f0 the z current is (rho (1 + u)^2 - 2u) / (1 + 4.88u + 2.12u^2 + 0.08u^3)
    # for this network with c_pd and r_s. At f0 the numerator leaves 2j (rho - 1) = 0.02j
    # over |Q| = 4.93, and at 10 kHz the ratio is 0.948, so the p copy 1 % high gives
    # 20 log10(0.948 x 4.93 / 0.02) = 47.4 dB.
    f_centre = centre(build, DEPTH, 12, 4e-6)
    grid = np.linspace(0.98, 1.02, 4001) * notch_frequency(DEPTH, 12)
    floor = min(abs(response(DEPTH, 12, 4e-6, f)) for f in grid)
    expected_db = 20 * math.log10(abs(response(DEPTH, 12, 4e-6, 10e3)) / floor)
    assert expected_db == pytest.approx(47.4, abs=0.1)
    pass_band = complex(*values(bench(build, DEPTH, "response", "+freq=10e3"), "response")[0][1:])
    null = complex(*values(bench(build, DEPTH, "response", f"+freq={f_centre}"), "response")[0][1:])
    assert 20 * math.log10(abs(pass_band) / abs(null)) == pytest.approx(expected_db, abs=1.5)


def test_centre_out_of_range_is_counted(build, tmp_path):
    params = tmp_path / "low.txt"
    text = re.sub(r"2\.5e-11 (\S+) +5e-11", r"1e-10 \1 2e-10", IDEAL.read_text())
    params.write_text(text)
    run = simulate(build, "centre", params, "+code=12", "+ipd=4e-6")
    assert run.returncode == 0, run.stdout + run.stderr
    assert values(run, "centre_failures") == [[1.0]]
    assert not re.search(r"^centre ", run.stdout, re.M)


# ---- transfers ------------------------------------------------------------------

@pytest.mark.parametrize("f", [10e3, 60e3, 127.3e3, 300e3, 1e6])
def test_response_follows_equations(build, f):
    run = bench(build, TYPICAL, "response", "+ipd=4e-6", f"+freq={f}")
    found = complex(*values(run, "response")[0][1:])
    expected = response(TYPICAL, 12, 4e-6, f, BENCH_STEP)
    assert abs(found - expected) < 1e-4 * transresistance(TYPICAL, 4e-6)


@pytest.mark.parametrize("f", [60e3, 127.3e3])
def test_negative_lag_delays_n_copy(build, tmp_path, f):
    params = tmp_path / "negative_lag.txt"
    params.write_text(re.sub(r"^(op +\S+( +\S+){5} +)2 ", r"\1-2 ", LAG.read_text(), flags=re.M))
    assert at_op(read_params(params)[1], 4e-6, "pn_lag_deg") == -2
    found = complex(*values(bench(build, params, "response", "+ipd=4e-6", f"+freq={f}"),
                            "response")[0][1:])
    expected = response(params, 12, 4e-6, f, BENCH_STEP)
    assert abs(found - expected) < 1e-4 * transresistance(params, 4e-6)


def test_dc_step(build):
    scalars, _, _ = read_params(TYPICAL)
    run = bench(build, TYPICAL, "dc", "+ipd=8e-6")
    (_, at_zero), (_, at_full) = values(run, "vout")
    step = transresistance(TYPICAL, 8e-6) * 8e-6
    assert at_zero == pytest.approx(scalars["vout_zero"], abs=1e-9)
    assert at_full == pytest.approx(scalars["vout_zero"] - step, abs=1e-3 * step)


def test_dc_between_op_rows(build):
    scalars, _, _ = read_params(TYPICAL)
    (_, _), (_, found) = values(bench(build, TYPICAL, "dc", "+ipd=6e-6"), "vout")
    step = transresistance(TYPICAL, 6e-6) * 6e-6
    assert found == pytest.approx(scalars["vout_zero"] - step, abs=1e-5 * step)


def test_z_pole_known_answer(build, tmp_path):
    # The pole alone is the response with tau_z over the one without. At
    # f = 1/(2 pi tau_z) it is 1/(1 + j): -3.01 dB and -45 deg from its DC gain of 1.
    # The bilinear transform at the bench's step adds 0.001 dB and 0.004 deg.
    tau_z = 5e-7
    f = 1 / (2 * math.pi * tau_z)
    params = tmp_path / "pole.txt"
    params.write_text(re.sub(r"^tau_z .*$", f"tau_z      {tau_z}", IDEAL.read_text(), flags=re.M))
    with_pole, without = (
        complex(*values(bench(build, path, "response", "+ipd=4e-6", f"+freq={f}"),
                        "response")[0][1:]) for path in (params, IDEAL))
    pole = with_pole / without
    assert 20 * math.log10(abs(pole)) == pytest.approx(-3.0103, abs=0.01)
    assert math.degrees(cmath.phase(pole)) == pytest.approx(-45.0, abs=0.1)


def test_supply_ripple(build):
    run = bench(build, TYPICAL, "supply_ac", "+ipd=2e-6", "+freq=1e6", "+dvdd=10e-3")
    found = complex(*values(run, "supply_ac")[0][1:])
    expected = supply(TYPICAL, 2e-6)
    assert abs(found) * 10e-3 == pytest.approx(abs(expected) * 10e-3, rel=0.02)
    assert abs(found - expected) < 0.02 * abs(expected)


def test_supply_step(build):
    _, op_rows, _ = read_params(TYPICAL)
    run = bench(build, TYPICAL, "supply_dc", "+ipd=8e-6", "+dvdd=50e-3")
    assert values(run, "supply_dc")[0][0] == pytest.approx(at_op(op_rows, 8e-6, "sup_dc"), rel=0.02)


# ---- trim and parameter files ---------------------------------------------------

def test_unknown_trim_holds_code(build):
    run = bench(build, TYPICAL, "trim_unknown", "+code=5")
    assert values(run, "code") == [[5.0], [13.0], [13.0]]
    assert len(re.findall(r"trim is unknown", run.stdout + run.stderr)) == 2


BROKEN = {
    "missing code row": (lambda text: re.sub(r"^code +17 .*\n", "", text, flags=re.M),
                         "code 17 missing"),
    "garbled number": (lambda text: text.replace("r_z        50012", "r_z        50O12"),
                       "not a number: 50O12"),
    "unit suffix": (lambda text: text.replace("c_pd       20e-12", "c_pd       20p"),
                    "not a number: 20p"),
    "unknown key": (lambda text: text + "r_x 5\n", "unknown key: r_x"),
    "key twice": (lambda text: text + "g_buf 1\n", "g_buf given twice"),
    "key missing": (lambda text: re.sub(r"^alpha_n .*\n", "", text, flags=re.M),
                    "alpha_n missing"),
    "tau_z missing": (lambda text: re.sub(r"^tau_z .*\n", "", text, flags=re.M),
                      "tau_z missing"),
    "tau_z negative": (lambda text: text.replace("tau_z      5.26e-7", "tau_z      -5.26e-7"),
                       "tau_z must not be negative"),
    "op column missing": (lambda text: re.sub(r"(^op +4e-6 .*) \S+$", r"\1", text, flags=re.M),
                          "op takes 10 values"),
    "op rows out of order": (lambda text: text + "op 6e-6" + " 1" * 9 + "\n",
                             "strictly increasing"),
    "code out of range": (lambda text: text + "code 32 1e-5 1e-11 1e4 1e-11\n", "bad code: 32"),
}


@pytest.mark.parametrize("case", list(BROKEN))
def test_broken_file_stops(build, tmp_path, case):
    edit, message = BROKEN[case]
    params = tmp_path / "broken.txt"
    text = edit(TYPICAL.read_text())
    assert text != TYPICAL.read_text()
    params.write_text(text)
    run = simulate(build, "bench", params, "+test=dc")
    assert run.returncode != 0
    assert message in run.stdout + run.stderr


def test_missing_file_stops(build, tmp_path):
    run = simulate(build, "centre", tmp_path / "absent.txt")
    assert run.returncode != 0
    assert "cannot open the parameter file" in run.stdout + run.stderr
    assert not re.search(r"^centre", run.stdout, re.M)


def test_step_other_than_compiled_stops(build):
    run = simulate(build, "centre", IDEAL, "+step=20e-9", "+code=12", "+ipd=4e-6")
    assert run.returncode != 0
    assert "-Ptb_centre.STEP" in run.stdout + run.stderr
