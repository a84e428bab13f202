# -----------------------------------------------------------------------------
# test_trim_step.py    The trim step fragment on known traps
# -----------------------------------------------------------------------------

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "trim_step_trap.spice"
FRAGMENT = ROOT / "benches" / "trim_step.inc"
FIRST_PERIOD = 1 / 170e3
LAST_PERIOD = 1 / 95e3


def expected(defects):
    """Largest step error of the trap's period law, in steps of the mean."""
    step = (LAST_PERIOD - FIRST_PERIOD) / 31
    periods = [FIRST_PERIOD + step * (code + sum(size for at, size in defects if code >= at))
               for code in range(32)]
    mean = (periods[31] - periods[0]) / 31
    return max(abs((periods[code + 1] - periods[code]) / mean - 1) for code in range(31))


def run_case(tmp_path, first=0.5, first_code=16, second=0.0, second_code=24, shift=1.0,
             fragment=FRAGMENT, currents="0 4u 8u"):
    deck = CASE.read_text().replace("TRIM_STEP", str(fragment))
    deck = deck.replace("set step_currents = ( 0 4u 8u )", f"set step_currents = ( {currents} )")
    deck = deck.replace(
        ".param first = 0.5 first_code = 16 second = 0 second_code = 24 shift = 1",
        f".param first = {first} first_code = {first_code} second = {second} "
        f"second_code = {second_code} shift = {shift}")
    path = tmp_path / "case.spice"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    return run, [float(value) for value in re.findall(r"^step_error_lsb = (\S+)$", run.stdout, re.M)]


def test_even_steps(tmp_path):
    _, figures = run_case(tmp_path, first=0.0)
    assert len(figures) == 1
    assert figures[0] < 0.005


@pytest.mark.parametrize("size", [0.5, -0.4])
def test_one_long_or_short_step(tmp_path, size):
    _, figures = run_case(tmp_path, first=size)
    assert figures == [pytest.approx(expected([(16, size)]), abs=0.005)]


@pytest.mark.parametrize("first, second", [(0.2, -0.45), (-0.45, 0.2)])
def test_worst_of_two_steps_in_either_order(tmp_path, first, second):
    _, figures = run_case(tmp_path, first=first, first_code=8, second=second, second_code=24)
    assert figures == [pytest.approx(expected([(8, first), (24, second)]), abs=0.005)]
    assert figures[0] > 0.4


def test_one_photocurrent(tmp_path):
    _, figures = run_case(tmp_path, first=0.5, currents="4u")
    assert figures == [pytest.approx(expected([(16, 0.5)]), abs=0.005)]


def test_centres_out_of_range_fail(tmp_path):
    run, figures = run_case(tmp_path, shift=10.0)
    assert figures == []
    assert "centre found at 0 of 96 codes" in run.stdout


def test_one_centre_out_of_range_fails(tmp_path):
    run, figures = run_case(tmp_path, first=-60.0, first_code=31, currents="4u")
    assert figures == []
    assert "centre found at 31 of 32 codes" in run.stdout


def test_missing_fragment_fails(tmp_path):
    _, figures = run_case(tmp_path, fragment=tmp_path / "nothing.inc")
    assert figures == []
