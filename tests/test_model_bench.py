# -----------------------------------------------------------------------------
# test_model_bench.py    Model bench parsing, parameters and comparison
# -----------------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import model_bench  # noqa: E402

CASES = ROOT / "tests" / "cases"


def network_log(skip=None, rs="4993.8"):
    lines = [f"model_rs_ohm = {rs}"]
    for code in range(32):
        if code != skip:
            r1 = 1/(38e3 + 1e3*code)
            lines.append(f"model_code = {code} {r1:.6E} 2.49E-11 {19e3 + 500*code:g} 5.01E-11")
    return "\n".join(lines) + "\n"


def centre_text(tag, scale=1.0, skip=None):
    lines = []
    for current in ("0", "4u", "8u"):
        for code in range(32):
            if (current, code) != skip:
                lines.append(f"{tag} = {current} {code} {scale*127.3e3/(0.76 + 0.02*code):.1f}")
    return "\n".join(lines) + "\n"


# ---- numbers ---------------------------------------------------------------------

def test_spice_numbers():
    assert model_bench.spice_number("4u") == pytest.approx(4e-6)
    assert model_bench.spice_number("127.3k") == pytest.approx(127.3e3)
    assert model_bench.spice_number("2.49E-11") == pytest.approx(2.49e-11)
    assert model_bench.spice_number("-28.2") == pytest.approx(-28.2)
    for text in ("", "abc", "1.2.3", "nan", "4x"):
        with pytest.raises(model_bench.ModelBenchError):
            model_bench.spice_number(text)


# ---- block benches -----------------------------------------------------------------

def test_core_figures_known_answer():
    core = model_bench.parse_core((CASES / "model_core_log.txt").read_text())
    assert core[8e-6]["pn_lag_deg"] == pytest.approx(3.0)
    assert core[0.0]["zn_r_ohm"] == pytest.approx(-28)
    assert core[4e-6]["sup_re_1m"] == pytest.approx(-1.3e-3)


def test_core_missing_or_repeated_figure_fails():
    text = (CASES / "model_core_log.txt").read_text()
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.parse_core(text.replace("model_pn_ratio = 0.9997\n", ""))
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.parse_core(text.replace("model_tau_z_s = 5.3e-07\n", ""))
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.parse_core(text + "model_point = 8u\n")
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.parse_core(text.replace("model_gbuf = 1.001", "model_gbuf = 1.0.01"))


def test_network_known_answer_and_gaps():
    rs, codes = model_bench.parse_network(network_log())
    assert rs == pytest.approx(4993.8)
    assert 1/codes[12][0] == pytest.approx(50e3, rel=1e-5)
    assert codes[31][2] == pytest.approx(34.5e3)
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.parse_network(network_log(skip=17))
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.parse_network(network_log(rs="-5"))
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.parse_network(network_log().replace("model_code = 3 ", "model_code = 3 x"))


# ---- parameters ------------------------------------------------------------------

def test_parameter_file_holds_every_row():
    core = model_bench.parse_core((CASES / "model_core_log.txt").read_text())
    rs, codes = model_bench.parse_network(network_log())
    text = model_bench.parameters("tt", 1.8, core, rs, codes)
    rows = [line.split() for line in text.splitlines() if line and not line.startswith("#")]
    keys = [row[0] for row in rows]
    assert keys.count("op") == 3 and keys.count("code") == 32
    op8 = [row for row in rows if row[0] == "op"][2]
    assert float(op8[1]) == pytest.approx(8e-6) and float(op8[7]) == pytest.approx(3.0)
    values = {row[0]: row[1] for row in rows if row[0] not in ("op", "code")}
    assert float(values["vout_zero"]) == pytest.approx(0.9)
    assert float(values["g_buf"]) == pytest.approx((1.0 + 1.001 + 0.993)/3)
    assert float(values["alpha_n"]) == pytest.approx(0.9991)
    assert float(values["tau_z"]) == pytest.approx(5.3e-7)


# ---- comparison ------------------------------------------------------------------

def test_centre_error_known_answer():
    whole = model_bench.complete(model_bench.parse_centres(centre_text("model_whole"), "model_whole"), "t")
    model = model_bench.complete(model_bench.parse_centres(centre_text("centre", 1.02), "centre"), "m")
    error, _ = model_bench.worst_error(model, whole)
    assert error == pytest.approx(2.0, abs=0.01)


def test_worst_point_in_both_orders():
    whole = model_bench.parse_centres(centre_text("model_whole"), "model_whole")
    for far, near in (((4e-6, 3), (8e-6, 20)), ((8e-6, 20), (4e-6, 3))):
        model = dict(whole)
        model[far] = whole[far]*0.95
        model[near] = whole[near]*1.01
        error, key = model_bench.worst_error(model, whole)
        assert key == far and error == pytest.approx(5.0, abs=0.01)


def test_missing_or_garbled_centre_fails():
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.complete(model_bench.parse_centres(
            centre_text("centre", skip=("4u", 9)), "centre"), "model")
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.parse_centres("centre 4u 9\n", "centre")
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.parse_centres("centre 5u 9 130000\n", "centre")
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.parse_centres(centre_text("centre") + "centre 0 0 170000\n", "centre")


def test_compose_rejects_a_missing_level_line():
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.compose("model_network.spice", "h.spice", "n.spice", {r"^\.param nothing.*$": ""})
    deck = model_bench.compose("model_network.spice", "h.spice", "n.spice",
                               {r"^\.param level_p = .*$": ".param level_p = 0.6 level_n = 0.7"})
    assert deck.splitlines()[1] == ".include h.spice"
    assert ".param level_p = 0.6 level_n = 0.7" in deck
