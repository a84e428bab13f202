# -----------------------------------------------------------------------------
# test_measure.py    Tests of the measurement library and post scripts
# -----------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402
import post_stab  # noqa: E402
import post_tran  # noqa: E402

from measure import MeasureError  # noqa: E402


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

def write_wrdata(path, vectors):
    """Write vectors as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names, columns = [], []
    for name, values in vectors.items():
        values = np.asarray(values)
        if values.dtype.kind == "c":
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values)
    lines = [" " + " ".join(name.ljust(15) for name in names)]
    for row in zip(*columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def uneven_grid(t_stop, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(5e-9, 150e-9, int(2 * t_stop / 77e-9))
    times = np.concatenate(([0.0], np.cumsum(steps)))
    times = times[times < t_stop]
    return np.append(times, t_stop)


def figures(text):
    result = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        result[name] = float(value)
    return result


def one_pole(freq, gain, pole):
    return gain / (1 + 1j * freq / pole)


def crossover(magnitude, low, high):
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    return math.sqrt(low * high)


FREQ = np.logspace(1, 9, 321)


# -----------------------------------------------------------------------------
# wrdata reader
# -----------------------------------------------------------------------------

def test_reader_real_and_complex(tmp_path):
    freq = np.array([1.0, 10.0, 100.0])
    response = np.array([0.5 - 0.25j, -0.125 + 2j, 3e-9 - 4e-7j])
    level = np.array([1.0, -2.0, 3.5])
    write_wrdata(tmp_path / "ac.dat", {"frequency": freq, "h": response, "v(out)": level})

    data = measure.read_wrdata(tmp_path / "ac.dat", ["h", "v(out)"])
    assert data.scale == "frequency"
    assert list(data) == ["frequency", "h", "v(out)"]
    assert data["h"].dtype.kind == "c"
    assert np.allclose(data["h"], response, rtol=1e-8)
    assert data["v(out)"].dtype.kind == "f"
    assert np.allclose(data["v(out)"], level, rtol=1e-8)
    assert np.allclose(data["frequency"], freq)


GARBLED = {
    "empty": "",
    "blank": "\n\n",
    "header only": " time            v(vout)        \n",
    "no header": " 0.00000000e+00  1.00000000e+00 \n",
    "wrong count": (" time            v(vout)        \n"
                    " 0.00000000e+00  1.00000000e+00 \n"
                    " 1.00000000e-09 \n"),
    "extra field": (" time            v(vout)        \n"
                    " 0.00000000e+00  1.00000000e+00  2.00000000e+00 \n"),
    "non-numeric": (" time            v(vout)        \n"
                    " 0.00000000e+00  1.0000000Oe+00 \n"),
    "nan": (" time            v(vout)        \n"
            " 0.00000000e+00  1.00000000e+00 \n"
            " 1.00000000e-09 -nan \n"),
    "inf": (" time            v(vout)        \n"
            " 0.00000000e+00  inf \n"),
    "scale repeated": (" time            v(vout)         time            v(iin)         \n"
                       " 0.00000000e+00  1.00000000e+00  0.00000000e+00  2.00000000e+00 \n"),
    "appended table": (" time            v(vout)        \n"
                       " 0.00000000e+00  1.00000000e+00 \n"
                       " time            v(vout)        \n"
                       " 0.00000000e+00  1.00000000e+00 \n"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_reader_rejects_garbled(tmp_path, case):
    path = tmp_path / "tran.dat"
    path.write_text(GARBLED[case])
    message = "fields" if case in ("wrong count", "extra field") else None
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(path, ["v(vout)"])


def test_reader_rejects_missing_file_and_vector(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_wrdata(tmp_path / "absent.dat")
    write_wrdata(tmp_path / "tran.dat", {"time": [0.0, 1e-9], "v(vout)": [0.9, 0.8]})
    with pytest.raises(MeasureError, match="v\\(iin\\)"):
        measure.read_wrdata(tmp_path / "tran.dat", ["v(vout)", "v(iin)"])
    data = measure.read_wrdata(tmp_path / "tran.dat")
    with pytest.raises(MeasureError):
        data["v(iin)"]


# -----------------------------------------------------------------------------
# Transient measurements
# -----------------------------------------------------------------------------

def test_window_mean_is_time_weighted():
    # Dense early samples would pull a plain average of the ramp low.
    times = np.concatenate((np.linspace(0, 1e-6, 1001), np.linspace(1.1e-6, 4e-6, 30)))
    ramp = 0.2 + 1e5 * times
    assert measure.window_mean(times, ramp, 0.35e-6, 3.95e-6) == pytest.approx(
        0.2 + 1e5 * 2.15e-6, rel=1e-12)


def test_window_mean_rejects_uncovered_window():
    times = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.window_mean(times, times, 0.5e-6, 1.5e-6)
    with pytest.raises(MeasureError):
        measure.window_mean(times, times, 0.6e-6, 0.5e-6)


def two_tones(times):
    return (0.9 + 2e3 * times
            + 0.37 * np.cos(2 * np.pi * 10e3 * times + math.radians(35.0))
            + 0.0123 * np.cos(2 * np.pi * 127.3e3 * times - math.radians(110.0)))


def test_sine_fit_two_tones_on_uneven_grid():
    times = uneven_grid(400e-6)
    fit = measure.sine_fit(times, two_tones(times), [10e3, 127.3e3], 50e-6, 350e-6)
    assert fit.amplitude[0] == pytest.approx(0.37, rel=1e-3)
    assert fit.amplitude[1] == pytest.approx(0.0123, rel=1e-3)
    assert fit.phase_deg[0] == pytest.approx(35.0, abs=0.05)
    assert fit.phase_deg[1] == pytest.approx(-110.0, abs=0.05)
    assert fit.drift == pytest.approx(2e3, rel=1e-3)
    assert fit.residual_rms < 1e-6


@pytest.mark.parametrize("case", ["short window", "few samples", "outside data", "nan"])
def test_sine_fit_refuses(case):
    times = uneven_grid(400e-6)
    values = two_tones(times)
    start, stop = 50e-6, 350e-6
    if case == "short window":
        stop = start + 1.9 / 10e3
    elif case == "few samples":
        times = np.linspace(0, 400e-6, int(400e-6 * 127.3e3 * 5))
        values = two_tones(times)
    elif case == "outside data":
        stop = 450e-6
    else:
        values[len(values) // 2] = np.nan
    with pytest.raises(MeasureError):
        measure.sine_fit(times, values, [10e3, 127.3e3], start, stop)


def filter_output(times, gain_sig, gain_int, rt=50e3):
    return (0.7 - rt * gain_sig * 0.5e-6 * np.sin(2 * np.pi * 10e3 * times)
            - rt * gain_int * 2e-6 * np.sin(2 * np.pi * 127.3e3 * times + 0.4))


def test_rejection_known_ratio_and_sign():
    times = uneven_grid(400e-6)
    vout = filter_output(times, 0.95, 0.0095)
    forward = measure.rejection_db(times, vout, 10e3, 0.5e-6, 127.3e3, 2e-6, 100e-6, 300e-6)
    assert forward == pytest.approx(40.0, abs=0.01)
    swapped = measure.rejection_db(times, vout, 127.3e3, 2e-6, 10e3, 0.5e-6, 100e-6, 300e-6)
    assert swapped == pytest.approx(-40.0, abs=0.01)


def test_rejection_refuses_bad_amplitude():
    times = uneven_grid(400e-6)
    vout = filter_output(times, 0.95, 0.0095)
    with pytest.raises(MeasureError):
        measure.rejection_db(times, vout, 10e3, 0.0, 127.3e3, 2e-6, 100e-6, 300e-6)


# -----------------------------------------------------------------------------
# Loop stability
# -----------------------------------------------------------------------------

def test_loop_from_closed_inverts_closed_loop():
    loop = one_pole(FREQ, 100, 1e3) / (1 + 1j * FREQ / 30e6)
    assert np.allclose(measure.loop_from_closed(loop / (1 + loop)), loop, rtol=1e-10)


def test_phase_margin_one_pole():
    loop = one_pole(FREQ, 100, 1e3)
    expected = 180 - math.degrees(math.atan(math.sqrt(100**2 - 1)))
    closed = loop / (1 + loop)
    assert measure.phase_margin(FREQ, measure.loop_from_closed(closed)) == pytest.approx(
        expected, abs=0.05)
    assert expected == pytest.approx(90.57, abs=0.01)


def test_phase_margin_two_poles():
    coincident = 1e4 / (1 + 1j * FREQ / 1e3) ** 2
    expected = 180 - 2 * math.degrees(math.atan(math.sqrt(1e4 - 1)))
    assert measure.phase_margin(FREQ, coincident) == pytest.approx(expected, abs=0.05)
    assert expected < 2

    split = one_pole(FREQ, 1e3, 1e3) / (1 + 1j * FREQ / 2e6)
    fc = crossover(lambda f: abs(1e3 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 2e6))), 1e3, 1e9)
    expected = 180 - math.degrees(math.atan(fc / 1e3) + math.atan(fc / 2e6))
    assert measure.phase_margin(FREQ, split) == pytest.approx(expected, abs=0.05)
    assert measure.unity_crossing(FREQ, split)[0] == pytest.approx(fc, rel=1e-3)


def test_phase_margin_negative_past_minus_180():
    loop = 10 / (1 + 1j * FREQ / 1e3) ** 3
    x = math.sqrt(10 ** (2 / 3) - 1)
    expected = 180 - 3 * math.degrees(math.atan(x))
    assert expected < -6
    assert measure.phase_margin(FREQ, loop) == pytest.approx(expected, abs=0.05)

    # |T| = 1 exactly where the phase passes -180 degrees, between two points
    edge = 8 / (1 + 1j * FREQ / 1e3) ** 3
    assert measure.phase_margin(FREQ, edge) == pytest.approx(0.0, abs=0.05)


def test_gain_margin():
    loop = 4 / (1 + 1j * FREQ / 1e3) ** 3
    assert measure.gain_margin(FREQ, loop) == pytest.approx(20 * math.log10(2), abs=0.02)
    assert measure.gain_margin(FREQ, one_pole(FREQ, 100, 1e3)) == math.inf


@pytest.mark.parametrize("case", ["above", "below", "nan", "unsorted", "unity closed loop"])
def test_phase_margin_refuses(case):
    freq = FREQ.copy()
    loop = one_pole(freq, 100, 1e3)
    if case == "above":
        loop = one_pole(freq, 1e15, 1e-3)
    elif case == "below":
        loop = one_pole(freq, 0.9, 1e3)
    elif case == "nan":
        loop[100] = complex("nan")
    elif case == "unsorted":
        freq[[50, 51]] = freq[[51, 50]]
    if case == "unity closed loop":
        closed = loop / (1 + loop)
        closed[3] = 1.0
        with pytest.raises(MeasureError):
            measure.loop_from_closed(closed)
        return
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, loop)


# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------

# Band edges (0.5 Hz, 7 kHz, 10 kHz) fall between points of this grid.
NOISE_FREQ = np.logspace(-1.05, 5.95, 71)


def test_integrate_rms_white():
    density = np.full_like(NOISE_FREQ, 3e-12)
    assert measure.integrate_rms(NOISE_FREQ, density, 1, 10e3) == pytest.approx(
        3e-12 * math.sqrt(9999), rel=1e-9, abs=0)
    assert measure.integrate_rms(NOISE_FREQ, density, 0.5, 7e3) == pytest.approx(
        3e-12 * math.sqrt(7e3 - 0.5), rel=1e-9, abs=0)


def test_integrate_rms_flicker():
    white, corner = (3e-12) ** 2, 200.0
    density = np.sqrt(white * (1 + corner / NOISE_FREQ))
    expected = math.sqrt(white * ((10e3 - 0.5) + corner * math.log(10e3 / 0.5)))
    assert measure.integrate_rms(NOISE_FREQ, density, 0.5, 10e3) == pytest.approx(
        expected, rel=1e-3, abs=0)
    pure = np.sqrt(1e-22 / NOISE_FREQ)
    assert measure.integrate_rms(NOISE_FREQ, pure, 0.5, 10e3) == pytest.approx(
        math.sqrt(1e-22 * math.log(2e4)), rel=1e-9, abs=0)


@pytest.mark.parametrize("case", ["low edge", "high edge", "empty band", "nan", "unsorted",
                                  "negative"])
def test_integrate_rms_refuses(case):
    freq = np.logspace(0, 4, 41)
    density = np.full_like(freq, 3e-12)
    band = (1, 10e3)
    if case == "low edge":
        band = (0.5, 10e3)
    elif case == "high edge":
        band = (1, 20e3)
    elif case == "empty band":
        band = (100, 100)
    elif case == "nan":
        density[7] = np.nan
    elif case == "unsorted":
        freq[[7, 8]] = freq[[8, 7]]
    else:
        density[7] = -3e-12
    with pytest.raises(MeasureError):
        measure.integrate_rms(freq, density, *band)


# -----------------------------------------------------------------------------
# Worst case
# -----------------------------------------------------------------------------

def test_worst_both_orders():
    assert measure.worst([1, 2], "min") == (1, 0)
    assert measure.worst([2, 1], "min") == (1, 1)
    assert measure.worst([1, 2], "max") == (2, 1)
    assert measure.worst([2, 1], "max") == (2, 0)
    assert measure.worst({"tt": 61.0, "ss": 48.5}, "min") == (48.5, "ss")
    assert measure.worst({"ss": 48.5, "tt": 61.0}, "min") == (48.5, "ss")
    assert measure.worst({"tt": -3.0, "ff": 2.0}, "max") == (2.0, "ff")


@pytest.mark.parametrize("values, kind", [([], "min"), ([1.0, float("nan")], "min"),
                                          ([1.0, 2.0], "mean")])
def test_worst_refuses(values, kind):
    with pytest.raises(MeasureError):
        measure.worst(values, kind)


# -----------------------------------------------------------------------------
# post_tran.py
# -----------------------------------------------------------------------------

TRAN_ARGS = ["--step", "30e-6,70e-6", "--ipd", "8e-6", "--fit", "100e-6,300e-6",
             "--sig", "10e3,0.5e-6", "--int", "127.3e3,2e-6"]


def write_tran(folder, drop=None):
    times = uneven_grid(320e-6)
    vout = np.where(times < 31e-6, 0.9, 0.5)
    vout = np.where(times < 72e-6, vout, filter_output(times, 0.95, 0.0095))
    iin = 0.65 - 0.02 * np.exp(-((times - 200e-6) / 5e-6) ** 2)
    iin = np.where(times < 15e-6, 0.05, iin)
    vectors = {"time": times, "v(vout)": vout, "v(iin)": iin}
    if drop:
        del vectors[drop]
    write_wrdata(Path(folder) / "tran.dat", vectors)
    return float(iin[times >= 20e-6].min())


def test_post_tran_figures(tmp_path, monkeypatch, capsys):
    lowest = write_tran(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_tran.main(TRAN_ARGS) == 0
    result = figures(capsys.readouterr().out)
    assert set(result) == {"rt_kohm", "rejection_db", "iin_min_v"}
    assert result["rt_kohm"] == pytest.approx(50.0, abs=1e-3)
    assert result["rejection_db"] == pytest.approx(40.0, abs=0.01)
    assert result["iin_min_v"] == pytest.approx(lowest, abs=1e-6)
    assert lowest == pytest.approx(0.63, abs=1e-3)


@pytest.mark.parametrize("case", ["no file", "no vout", "steps reversed", "short fit"])
def test_post_tran_fails(tmp_path, monkeypatch, capsys, case):
    arguments = list(TRAN_ARGS)
    if case != "no file":
        write_tran(tmp_path, drop="v(vout)" if case == "no vout" else None)
    if case == "steps reversed":
        arguments[1] = "70e-6,30e-6"
    elif case == "short fit":
        arguments[5] = "100e-6,250e-6"
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_tran.main(arguments) == 1
    assert capsys.readouterr().out == ""


def test_post_tran_command_line(tmp_path):
    write_tran(tmp_path)
    script = str(ROOT / "tools" / "post_tran.py")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, script] + TRAN_ARGS, env=environment,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["rt_kohm"] == pytest.approx(50.0, abs=1e-3)

    (tmp_path / "tran.dat").unlink()
    run = subprocess.run([sys.executable, script] + TRAN_ARGS, env=environment,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "tran.dat" in run.stderr


# -----------------------------------------------------------------------------
# post_stab.py
# -----------------------------------------------------------------------------

def closed(loop):
    return loop / (1 + loop)


SAFE = one_pole(FREQ, 100, 1e3)
MARGINAL = one_pole(FREQ, 1e3, 1e3) / (1 + 1j * FREQ / 150e3)


def stab_margin(folder, monkeypatch, capsys, *arguments):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post_stab.main(list(arguments))
    return code, figures(capsys.readouterr().out) if code == 0 else None


@pytest.mark.parametrize("order", ["worse first", "worse last"])
def test_post_stab_worst_in_both_orders(tmp_path, monkeypatch, capsys, order):
    first, last = (MARGINAL, SAFE) if order == "worse first" else (SAFE, MARGINAL)
    write_wrdata(tmp_path / "stab_buffer_a.dat", {"frequency": FREQ, "h": closed(first)})
    write_wrdata(tmp_path / "stab_buffer_b.dat", {"frequency": FREQ, "h": closed(last)})
    write_wrdata(tmp_path / "stab_fvf_p_i0.dat", {"frequency": FREQ, "h": closed(SAFE)})
    code, result = stab_margin(tmp_path, monkeypatch, capsys, "--loop", "buffer=stab_buffer_*",
                               "--loop", "fvf_p=stab_fvf_p_*.dat")
    assert code == 0
    assert result["pm_buffer_deg"] == pytest.approx(measure.phase_margin(FREQ, MARGINAL),
                                                    abs=1e-3)
    assert result["pm_buffer_deg"] < 30
    assert result["pm_fvf_p_deg"] == pytest.approx(90.57, abs=0.05)


def test_post_stab_normalize(tmp_path, monkeypatch, capsys):
    # A copy ratio of 0.97 moves the inverted margin unless the response is normalized.
    write_wrdata(tmp_path / "stab_copy_p.dat", {"frequency": FREQ, "h": 0.97 * closed(SAFE)})
    code, plain = stab_margin(tmp_path, monkeypatch, capsys, "--loop", "copy=stab_copy_*")
    assert code == 0
    code, normalized = stab_margin(tmp_path, monkeypatch, capsys, "--loop", "copy=stab_copy_*",
                                   "--normalize")
    assert code == 0
    assert normalized["pm_copy_deg"] == pytest.approx(90.57, abs=1.0)
    assert abs(plain["pm_copy_deg"] - normalized["pm_copy_deg"]) > 1.5


@pytest.mark.parametrize("case", ["no match", "unclaimed file", "real vector", "nan",
                                  "no crossing", "two vectors"])
def test_post_stab_fails(tmp_path, monkeypatch, capsys, case):
    response = closed(SAFE)
    vectors = {"frequency": FREQ, "h": response}
    if case == "real vector":
        vectors["h"] = np.abs(response)
    elif case == "nan":
        response[40] = complex("nan")
    elif case == "no crossing":
        vectors["h"] = closed(0.5 * np.ones_like(FREQ) + 0j)
    elif case == "two vectors":
        vectors["g"] = response
    write_wrdata(tmp_path / "stab_buffer_a.dat", vectors)
    if case == "unclaimed file":
        write_wrdata(tmp_path / "stab_fvf_n_a.dat", {"frequency": FREQ, "h": response})
    pattern = "stab_fvf_*" if case == "no match" else "stab_buffer_*"
    code, _ = stab_margin(tmp_path, monkeypatch, capsys, "--loop", f"buffer={pattern}")
    assert code == 1


# -----------------------------------------------------------------------------
# Real ngspice output
# -----------------------------------------------------------------------------

def test_ngspice_rc_deck(tmp_path, monkeypatch, capsys):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, so the wrdata format check cannot run")
    deck = tmp_path / "rc_wrdata.sp"
    shutil.copy(ROOT / "tests" / "cases" / "rc_wrdata.sp", deck)
    run = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    # complex AC vector against the RC pole
    data = measure.read_wrdata(tmp_path / "stab_rc.dat", ["h"])
    pole = 1 / (2 * math.pi * 50e3 * 25e-12)
    expected = 1 / (1 + 1j * data["frequency"] / pole)
    assert np.max(np.abs(data["h"] - expected)) < 1e-6

    # figures from the transient
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_tran.main(TRAN_ARGS) == 0
    result = figures(capsys.readouterr().out)
    assert result["rt_kohm"] == pytest.approx(50.0, abs=1e-3)
    magnitude = [1 / math.hypot(1, f / pole) for f in (10e3, 127.3e3)]
    assert result["rejection_db"] == pytest.approx(
        20 * math.log10(magnitude[0] / magnitude[1]), abs=0.01)
    assert result["iin_min_v"] == pytest.approx(0.9 - 8e-6 * 60e3, abs=1e-5)

    # An integrator loop has exactly 90 degrees.
    assert post_stab.main(["--loop", "rc=stab_rc.dat"]) == 0
    assert figures(capsys.readouterr().out)["pm_rc_deg"] == pytest.approx(90.0, abs=0.05)
