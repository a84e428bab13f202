# -----------------------------------------------------------------------------
# test_depth_split.py    Depth split: parameter sets and readings
# -----------------------------------------------------------------------------

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import depth_split  # noqa: E402
import model_bench  # noqa: E402

CASES = ROOT / "tests" / "cases"


# ---- parameter sets ----------------------------------------------------------------

def test_ideal_codes_meet_the_notch_condition_and_the_trim_law():
    codes = depth_split.ideal_codes()
    for code in (0, 12, 31):
        g1, c1, r2, c2 = codes[code]
        r1 = 1/g1
        assert r1*c2 == pytest.approx(r1*c1 + r2*c2)
        centre = 1/(2*math.pi*math.sqrt(r1*r2*c1*c2))
        assert centre == pytest.approx(127.32e3/(0.77 + 0.02*code), rel=1e-3)


def test_shift_moves_every_centre_up_by_its_share():
    plain, moved = depth_split.ideal_codes(), depth_split.ideal_codes(0.02)
    for code in (0, 31):
        ratio = math.sqrt(plain[code][1]*plain[code][3]/(moved[code][1]*moved[code][3]))
        assert ratio == pytest.approx(1.02)


def test_core_keeps_only_the_chosen_imperfection():
    core = model_bench.parse_core((CASES / "model_core_log.txt").read_text())
    chosen = depth_split.core_with(core, depth_split.CORE_PARTS["pn"])
    assert chosen[8e-6]["pn_lag_deg"] == pytest.approx(3.0)
    assert chosen[8e-6]["zp_r_ohm"] == 0.0 and chosen[8e-6]["sup_dc"] == 0.0
    assert core[8e-6]["zp_r_ohm"] == pytest.approx(60)
    ideal = depth_split.core_with(core)
    assert ideal[0.0]["pn_ratio"] == 1.0 and ideal[0.0]["vout_v"] == pytest.approx(0.9)


# ---- readings ----------------------------------------------------------------------

def test_residual_picks_the_code_nearest_the_carrier_in_both_orders():
    for low, high in ((126.0e3, 127.9e3), (127.9e3, 126.0e3)):
        miss, code = depth_split.residual({5: low, 6: high})
        assert code == (6 if high == 127.9e3 else 5)
        assert miss == pytest.approx(127.9e3/127.3e3 - 1)


def test_summed_depth_known_answer():
    assert depth_split.summed([40.0, 40.0]) == pytest.approx(40 - 20*math.log10(2))
    assert depth_split.summed([60.0]) == pytest.approx(60.0)


def test_figure_needs_exactly_one_line():
    text = "centre 4e-06 12 129937.18\ndepth 4e-06 12 76.852\natten 4e-06 12 41.249\n"
    assert depth_split.figure(text, "depth") == pytest.approx(76.852)
    assert depth_split.figure(text, "atten") == pytest.approx(41.249)
    with pytest.raises(model_bench.ModelBenchError):
        depth_split.figure(text + "depth 4e-06 12 70.0\n", "depth")
    with pytest.raises(model_bench.ModelBenchError):
        depth_split.figure(text, "depth", code=13)
    with pytest.raises(ValueError):
        depth_split.figure("depth 4e-06 12 x\n", "depth")
