# -----------------------------------------------------------------------------
# test_logic_flow.py    Logic bench and flow figures on small inputs
# -----------------------------------------------------------------------------

import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import flow_figures  # noqa: E402
import logic_bench  # noqa: E402

CASES = ROOT / "tests" / "cases"
FAULT = ROOT / "tests" / "faults" / "trim_reg_reset_code.patch"

def case(name):
    return (CASES / name).read_text()


# ---- logic bench: output -------------------------------------------------------

def test_figure_known_answer():
    text = "FAIL reset held at 21 ns: trim = 01101, expected 01100\nreset_failures = 3\n$finish called\n"
    assert logic_bench.parse_figure(text, "reset_failures") == 3


def test_figure_is_found_by_name_only():
    text = "bench_failures = 7\nreset_failures = 0\n"
    assert logic_bench.parse_figure(text, "reset_failures") == 0
    assert logic_bench.parse_figure(text, "bench_failures") == 7


@pytest.mark.parametrize("text", [
    "",
    "FAIL reset held\n",
    "reset_failures = 0\nreset_failures = 0\n",
    "reset_failures = x\n",
    "reset_failures = -1\n",
    "reset_failures = 2.5\n",
    "reset_failures =\n",
])
def test_figure_missing_duplicated_or_garbled(text):
    with pytest.raises(logic_bench.LogicError):
        logic_bench.parse_figure(text, "reset_failures")


# ---- logic bench: runs ---------------------------------------------------------

def write_bench(folder, body):
    source = folder / "tb_small.sv"
    source.write_text(f"module tb_small;\n    initial begin\n{body}\n    end\nendmodule\n")
    return (str(source),)


def test_testbenches_pass_on_the_register(tmp_path, monkeypatch, capsys):
    # The model reads the ideal test parameters here, because the committed
    # corner files follow the circuit and are written again by make model-params.
    params = f"+ammnotch_params={CASES / 'model_ideal.txt'}"
    benches = [(sources, top, figure, tuple(params if arg.startswith("+ammnotch_params=") else arg
                                            for arg in plusargs))
               for sources, top, figure, plusargs in logic_bench.BENCHES]
    assert any(params in plusargs for *_, plusargs in benches)
    monkeypatch.setattr(logic_bench, "BENCHES", tuple(benches))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main() == 0
    assert capsys.readouterr().out == "reset_failures = 0\nbench_failures = 0\n"


def test_reset_code_slip_is_caught(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    shutil.copy(FAULT, tmp_path)
    subprocess.run(["patch", "-s", "-p1", "-i", FAULT.name], cwd=tmp_path, check=True)
    sources, top, figure, plusargs = logic_bench.BENCHES[0]
    value, _ = logic_bench.run_bench([str(tmp_path / source) for source in sources], top, figure,
                                     plusargs, tmp_path, logic_bench.find_tools())
    assert value >= 1


def test_bench_that_does_not_compile_fails(tmp_path):
    sources = write_bench(tmp_path, "        $display(\"reset_failures = 0\")")
    with pytest.raises(logic_bench.LogicError, match="does not compile"):
        logic_bench.run_bench(sources, "tb_small", "reset_failures", (), tmp_path,
                                  logic_bench.find_tools())


def test_bench_that_stops_fails_despite_its_figure(tmp_path):
    sources = write_bench(tmp_path, "        $display(\"reset_failures = 0\");\n        $fatal(1, \"stopped\");")
    with pytest.raises(logic_bench.LogicError, match="exit"):
        logic_bench.run_bench(sources, "tb_small", "reset_failures", (), tmp_path,
                                  logic_bench.find_tools())


def test_bench_without_figure_fails(tmp_path):
    sources = write_bench(tmp_path, "        $display(\"done\");")
    with pytest.raises(logic_bench.LogicError, match="no 'reset_failures"):
        logic_bench.run_bench(sources, "tb_small", "reset_failures", (), tmp_path,
                                  logic_bench.find_tools())


def test_missing_simulator_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic_bench.main() != 0
    assert capsys.readouterr().out == ""


# ---- flow: routing -------------------------------------------------------------

def test_drc_report_known_count():
    assert flow_figures.count_drc_report(case("flow_route_drc.rpt")) == 2
    assert flow_figures.count_drc_report("") == 0


def test_route_log_takes_last_pass():
    assert flow_figures.parse_route_log(case("flow_route.log")) == (2, 1)


def test_violations_add_drc_and_antenna():
    assert flow_figures.count_violations(case("flow_route_drc.rpt"), case("flow_route.log")) == 3


def test_clean_route():
    log = "[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0002] Found 0 net violations.\n"
    assert flow_figures.count_violations("", log) == 0


def test_report_and_log_must_agree():
    log = case("flow_route.log").replace("Number of violations = 2.", "Number of violations = 4.")
    with pytest.raises(flow_figures.FlowError, match="route log counts 4"):
        flow_figures.count_violations(case("flow_route_drc.rpt"), log)


@pytest.mark.parametrize("drop", [1, 2, 3])
def test_drc_report_garbled(drop):
    lines = case("flow_route_drc.rpt").splitlines()
    del lines[drop]
    with pytest.raises(flow_figures.FlowError):
        flow_figures.count_drc_report("\n".join(lines))


def test_drc_report_bad_box():
    text = case("flow_route_drc.rpt").replace("( 30.5, 8.01 )", "( 30.5 )")
    with pytest.raises(flow_figures.FlowError, match="unreadable"):
        flow_figures.count_drc_report(text)


@pytest.mark.parametrize("pattern", ["Number of violations", "net violations"])
def test_route_log_without_count(pattern):
    log = "\n".join(line for line in case("flow_route.log").splitlines() if pattern not in line)
    with pytest.raises(flow_figures.FlowError, match="route log has no"):
        flow_figures.parse_route_log(log)


# ---- flow: timing --------------------------------------------------------------

def test_sta_known_slacks():
    assert flow_figures.parse_sta(case("flow_sta_slow.log")) == (5.8125, 0.4375)
    assert flow_figures.parse_sta(case("flow_sta_fast.log")) == (7.0625, 0.125)


def test_worst_corner_in_both_orders():
    slow = flow_figures.parse_sta(case("flow_sta_slow.log"))
    fast = flow_figures.parse_sta(case("flow_sta_fast.log"))
    assert flow_figures.worst_of({"slow": slow, "fast": fast}) == (5.8125, 0.125)
    assert flow_figures.worst_of({"slow": fast, "fast": slow}) == (5.8125, 0.125)
    assert flow_figures.worst_of({"slow": (-0.5, 0.3), "fast": (0.2, -0.1)}) == (-0.5, -0.1)
    assert flow_figures.worst_of({"slow": (0.2, -0.1), "fast": (-0.5, 0.3)}) == (-0.5, -0.1)


def test_no_corner_fails():
    with pytest.raises(flow_figures.FlowError):
        flow_figures.worst_of({})


def test_sta_check_setup_problems_fail():
    with pytest.raises(flow_figures.FlowError):
        flow_figures.parse_sta(case("flow_sta_unclocked.log"))


@pytest.mark.parametrize("old, new", [
    ("worst slack max 5.8125\n", ""),
    ("worst slack min 0.4375\n", ""),
    ("worst slack min 0.4375\n", "worst slack min 0.4375\nworst slack min 0.5000\n"),
    ("worst slack max 5.8125", "worst slack max INF"),
    ("worst slack max 5.8125", "worst slack max 5.8.1"),
    ("check_setup begin\n", ""),
])
def test_sta_missing_or_garbled(old, new):
    text = case("flow_sta_slow.log").replace(old, new)
    assert text != case("flow_sta_slow.log")
    with pytest.raises(flow_figures.FlowError):
        flow_figures.parse_sta(text)


# ---- flow: settings and files --------------------------------------------------

def test_flow_corners_are_slow_and_fast():
    libraries = flow_figures.corner_libraries()
    assert sorted(libraries) == ["fast", "slow"]
    assert [pathlib.Path(name).name for name in libraries["slow"]] == ["sky130_fd_sc_hd__ss_100C_1v60.lib"]
    assert [pathlib.Path(name).name for name in libraries["fast"]] == ["sky130_fd_sc_hd__ff_n40C_1v95.lib"]


def test_typical_corner_alone_fails(tmp_path):
    config = tmp_path / "config.mk"
    config.write_text("export CORNERS = typical\nexport TYPICAL_LIB_FILES = /dev/null\n")
    with pytest.raises(flow_figures.FlowError, match="not slow and fast"):
        flow_figures.corner_libraries(config)


def test_missing_flow_output_prints_no_figure(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["flow_figures.py", "--no-run", "--work", str(tmp_path)])
    assert flow_figures.main() != 0
    assert capsys.readouterr().out == ""
