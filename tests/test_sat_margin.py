# -----------------------------------------------------------------------------
# test_sat_margin.py    Saturation margin tool on small netlists
# -----------------------------------------------------------------------------

import os
import pathlib
import stat
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import sat_margin  # noqa: E402

CASES = ROOT / "tests" / "cases"


def devices_of(name):
    return sat_margin.flatten(sat_margin.parse_subckts((CASES / name).read_text()))


# ---- netlists --------------------------------------------------------------------

def test_hierarchical_paths_and_nets():
    devices = {device[0]: device[1:] for device in devices_of("sat_core_hier.spice")}
    assert devices["xfp.xm1"] == ("sky130_fd_pr__nfet_01v8", "mid", "vbias", "p", "vss")
    assert devices["xfp.xmp"] == ("sky130_fd_pr__pfet_01v8", "mid", "vbias", "vdd", "vdd")
    assert devices["xbuf.xmb"] == ("sky130_fd_pr__nfet_01v8", "vout", "z", "xbuf_s", "vss")
    assert "xfp.xr" not in devices


def test_flat_netlist_keeps_magic_names():
    devices = {device[0]: device[2:5] for device in devices_of("sat_core_flat.spice")}
    assert devices["x0"] == ("xfp_out", "xfp_vb", "p")
    assert set(devices) == {"x0", "x1", "x2", "x3", "x4"}


def test_capacitors_dummies_and_buffer_are_left_out():
    hier = [device[0] for device in sat_margin.checked(devices_of("sat_core_hier.spice"))]
    flat = [device[0] for device in sat_margin.checked(devices_of("sat_core_flat.spice"))]
    assert hier == ["xfp.xm1", "xfp.xmp"]
    assert flat == ["x0", "x1", "x4"]


def test_missing_cell_and_bad_node_count_fail():
    with pytest.raises(sat_margin.SatError):
        sat_margin.flatten(sat_margin.parse_subckts(".subckt other a\n.ends\n"))
    text = ".subckt blk a b\n.ends\n.subckt core a\nx1 a blk\n.ends\n"
    with pytest.raises(sat_margin.SatError):
        sat_margin.flatten(sat_margin.parse_subckts(text))
    with pytest.raises(sat_margin.SatError):
        sat_margin.parse_subckts(".subckt core a\nx1 a b c d sky130_fd_pr__nfet_01v8\n")


# ---- margins ---------------------------------------------------------------------

def log_of(rows):
    return "\n".join(f"sat_dev {index} {current} {vds} {vdsat}" for index, current, vds, vdsat in rows)


def test_margin_known_values_and_pmos_sign():
    log = log_of([(0, "0", 0.30, 0.10), (0, "8u", 0.25, 0.10),
                  (1, "0", -0.30, -0.12), (1, "8u", -0.40, -0.12)])
    assert sat_margin.margins(log, 2) == pytest.approx([0.15, 0.18])


def test_worst_in_both_orders():
    devices = [("a",), ("b",)]
    assert sat_margin.worst(devices, [0.05, 0.20]) == (0.05, ("a",))
    assert sat_margin.worst(devices, [0.20, 0.05]) == (0.05, ("b",))


def test_missing_current_and_garbled_line_fail():
    with pytest.raises(sat_margin.SatError):
        sat_margin.margins(log_of([(0, "0", 0.3, 0.1)]), 1)
    with pytest.raises(sat_margin.SatError):
        sat_margin.margins("sat_dev 0 0 0.3 nan-ish", 1)
    with pytest.raises(sat_margin.SatError):
        sat_margin.margins(log_of([(3, "0", 0.3, 0.1)]), 1)


# ---- command ---------------------------------------------------------------------

def fake_ngspice(tmp_path, body):
    script = tmp_path / "fake_ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(script)


def run_main(tmp_path, monkeypatch, capsys, body):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "sat_core_hier.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = sat_margin.main(["--ngspice", fake_ngspice(tmp_path, body)])
    return code, capsys.readouterr().out


def test_command_prints_the_least_margin(tmp_path, monkeypatch, capsys):
    body = ("echo sat_dev 0 0 0.30 0.10\necho sat_dev 0 8u 0.30 0.10\n"
            "echo sat_dev 1 0 -0.50 -0.10\necho sat_dev 1 8u -0.16 -0.10\n")
    code, out = run_main(tmp_path, monkeypatch, capsys, body)
    assert code == 0
    assert "sat_margin_v = 0.06" in out
    deck = (tmp_path / "sat.spice").read_text()
    assert "@m.xdut.xcore.xfp.xm1.msky130_fd_pr__nfet_01v8[vdsat]" in deck


def test_command_fails_on_simulator_error(tmp_path, monkeypatch, capsys):
    code, out = run_main(tmp_path, monkeypatch, capsys, "echo Error: no such vector\nexit 1\n")
    assert code == 1 and "sat_margin_v" not in out


def test_command_fails_without_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert sat_margin.main([]) == 2
