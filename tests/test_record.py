# -----------------------------------------------------------------------------
# test_record.py    Readings of the long-record testbench
# -----------------------------------------------------------------------------

import pathlib
import shutil
import subprocess

import pytest

from test_model import TYPICAL, response, supply, transresistance

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
STEP = 50e-9
CODE = 12


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on the PATH"
    path = tmp_path_factory.mktemp("record") / "tb_record.vvp"
    build = subprocess.run(["iverilog", "-g2012", f"-Ptb_record.STEP={STEP}", "-I", str(MODEL),
                            "-o", str(path), "-s", "tb_record", str(MODEL / "ammnotch.sv"),
                            str(MODEL / "tb_record.sv")], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    return path


def record(image, params, *plusargs):
    run = subprocess.run(["vvp", "-n", str(image), f"+ammnotch_params={params}", f"+code={CODE}",
                          *plusargs], capture_output=True, text=True, timeout=120)
    figures = {}
    for line in run.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            figures[words[0]] = float(words[2])
    return run, figures


def test_beat_carrier_and_ripple_known_answers(image):
    run, figures = record(image, TYPICAL, "+record=0.03", "+settle=0.005", "+beat_hz=20")
    assert run.returncode == 0, run.stdout + run.stderr
    beat = transresistance(TYPICAL, 4e-6) * 0.01 * 4e-6
    carrier = abs(response(TYPICAL, CODE, 4e-6, 127.3e3, STEP)) * 2e-6
    ripple = abs(supply(TYPICAL, 4e-6)) * 10e-3
    assert figures["pulse_mv"] == pytest.approx(1e3 * beat, rel=0.03)
    assert figures["carrier_uv"] == pytest.approx(1e6 * carrier, rel=0.03)
    assert figures["ripple_uv"] == pytest.approx(1e6 * ripple, rel=0.03)


def test_nothing_to_read_or_no_parameters_fails(image, tmp_path):
    run, figures = record(image, TYPICAL, "+record=0.001", "+settle=0.002")
    assert run.returncode != 0 and "pulse_mv" not in figures
    run, figures = record(image, tmp_path / "missing.txt", "+record=0.002", "+settle=0.001")
    assert run.returncode != 0 and "pulse_mv" not in figures
