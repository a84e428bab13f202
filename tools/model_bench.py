#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model_bench.py    Model parameters from block benches, centre against transistors
# -----------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
MODEL = ROOT / "model"
CURRENTS = (0.0, 4e-6, 8e-6)
CODES = range(32)
F_REF = 127.3e3
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6, "g": 1e9}

OP_FIGURES = ("vout_v", "level_p_v", "level_n_v", "rz_ohm", "tau_z_s", "gbuf", "zp_r_ohm",
              "zp_l_h", "zn_r_ohm", "zn_l_h", "alpha_n", "pn_ratio", "pn_lag_deg", "sup_dc",
              "sup_re_1m", "sup_im_1m")


class ModelBenchError(Exception):
    pass


# ---- numbers -------------------------------------------------------------------

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?",
                         text.strip().lower())
    if not match:
        raise ModelBenchError(f"not a number: {text!r}")
    value = float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)
    if not math.isfinite(value):
        raise ModelBenchError(f"not a finite number: {text!r}")
    return value


def current_key(value):
    for current in CURRENTS:
        if abs(value - current) < 1e-9:
            return current
    raise ModelBenchError(f"photocurrent {value} is not one of the bench's")


# ---- decks ---------------------------------------------------------------------

def compose(bench, header, netlist, replace=None):
    """A block bench with the sign-off's models and cells ahead of its body."""
    lines = (BENCHES / bench).read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.I)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {ROOT / match.group(1)}"
        body.append(line)
    text = "\n".join(body) + "\n"
    for pattern, new in (replace or {}).items():
        text, count = re.subn(pattern, new, text, flags=re.M)
        if count != 1:
            raise ModelBenchError(f"{bench}: {pattern!r} matched {count} lines")
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{text}"


def run_ngspice(ngspice, folder, name, deck):
    (folder / f"{name}.spice").write_text(deck)
    try:
        run = subprocess.run([ngspice, "-b", f"{name}.spice"], cwd=folder,
                             capture_output=True, text=True, timeout=1800)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ModelBenchError(f"{name}: ngspice did not run: {error}")
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0 or re.search(r"^\s*Error", log, re.M):
        raise ModelBenchError(f"{name}: ngspice failed; see {name}.log")
    return log


# ---- block bench figures ------------------------------------------------------

def parse_core(log):
    """Per photocurrent, every figure of model_core.spice."""
    points, current = {}, None
    for line in log.splitlines():
        match = re.match(r"model_(\w+) = (.*)$", line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name == "point":
            current = current_key(spice_number(value))
            if current in points:
                raise ModelBenchError(f"photocurrent {current} read twice")
            points[current] = {}
        elif name in OP_FIGURES:
            if current is None:
                raise ModelBenchError(f"{name} ahead of any photocurrent")
            if name in points[current]:
                raise ModelBenchError(f"{name} read twice at {current}")
            points[current][name] = spice_number(value)
    for current in CURRENTS:
        missing = [name for name in OP_FIGURES if name not in points.get(current, {})]
        if missing:
            raise ModelBenchError(f"core bench: no {', '.join(missing)} at {current} A")
    return points


def parse_network(log):
    """R_s and the branch elements (g1, c1, r2, c2) of every code."""
    rs, codes = None, {}
    for line in log.splitlines():
        line = line.strip()
        if line.startswith("model_rs_ohm = "):
            if rs is not None:
                raise ModelBenchError("R_s read twice")
            rs = spice_number(line.split("=", 1)[1])
        elif line.startswith("model_code = "):
            words = line.split("=", 1)[1].split()
            if len(words) != 5:
                raise ModelBenchError(f"unreadable line: {line!r}")
            code = int(words[0])
            values = [spice_number(word) for word in words[1:]]
            if code not in CODES or code in codes:
                raise ModelBenchError(f"code {code} out of range or read twice")
            if min(values) <= 0:
                raise ModelBenchError(f"code {code}: element not positive: {line!r}")
            codes[code] = values
    if rs is None or rs <= 0:
        raise ModelBenchError("network bench: no R_s")
    missing = [code for code in CODES if code not in codes]
    if missing:
        raise ModelBenchError(f"network bench: no figures for codes {missing}")
    return rs, codes


def parse_centres(text, tag):
    """(photocurrent, code) -> centre in Hz, from lines 'TAG IPD CODE HZ'."""
    centres = {}
    for line in text.splitlines():
        words = line.replace("=", " ").split()
        if not words or words[0] != tag:
            continue
        if len(words) != 4:
            raise ModelBenchError(f"unreadable line: {line!r}")
        key = (current_key(spice_number(words[1])), int(words[2]))
        hertz = spice_number(words[3])
        if key in centres:
            raise ModelBenchError(f"{tag}: {key} read twice")
        if key[1] not in CODES or hertz <= 0:
            raise ModelBenchError(f"unreadable line: {line!r}")
        centres[key] = hertz
    return centres


def complete(centres, what):
    missing = [(current, code) for current in CURRENTS for code in CODES
               if (current, code) not in centres]
    if missing:
        raise ModelBenchError(f"{what}: no centre at {len(missing)} points, first {missing[0]}")
    return centres


def worst_error(model, whole):
    """Largest |f_model/f_whole - 1| in percent, with its point."""
    worst = None
    for key in sorted(whole):
        error = 100 * abs(model[key]/whole[key] - 1)
        if worst is None or error > worst[0]:
            worst = (error, key)
    if worst is None:
        raise ModelBenchError("no centre to compare")
    return worst


# ---- parameter file -----------------------------------------------------------

def parameters(corner, vdd, core, rs, codes):
    op0 = core[0.0]
    gains = [core[current]["gbuf"] for current in CURRENTS]
    # tau_z is averaged over the points, because the core's own load on z
    # moves it by about 3 % with the photocurrent.
    taus = [core[current]["tau_z_s"] for current in CURRENTS]
    if min(taus) <= 0:
        raise ModelBenchError(f"core bench: tau_z not positive: {taus}")
    rows = [("corner", corner), ("f_ref", f"{F_REF:.6g}"), ("vdd", f"{vdd:.6g}"),
            ("vout_zero", f"{op0['vout_v']:.6g}"), ("r_z", f"{op0['rz_ohm']:.6g}"),
            ("tau_z", f"{sum(taus)/len(taus):.6g}"),
            ("g_buf", f"{sum(gains)/len(gains):.6g}"), ("alpha_n", f"{core[4e-6]['alpha_n']:.6g}"),
            ("r_s", f"{rs:.6g}"), ("c_pd", "20e-12")]
    lines = ["# ammnotch model parameters, written by tools/model_bench.py from the block",
             "# benches model_core and model_network; do not edit",
             *[f"{key:<10} {value}" for key, value in rows], "",
             "# op    I_pd     zp_r      zp_l        zn_r      zn_l        pn_ratio   "
             "pn_lag_deg  sup_dc       sup_re_1m    sup_im_1m"]
    for current in CURRENTS:
        point = core[current]
        lines.append(("op      " + "  ".join(f"{value:<10.6g}" for value in (
            current, point["zp_r_ohm"], point["zp_l_h"], point["zn_r_ohm"], point["zn_l_h"],
            point["pn_ratio"], point["pn_lag_deg"], point["sup_dc"], point["sup_re_1m"],
            point["sup_im_1m"]))).rstrip())
    lines += ["", "# code  g1           c1           r2           c2"]
    for code in CODES:
        lines.append((f"code    {code:<4d}  "
                      + "  ".join(f"{value:<11.6g}" for value in codes[code])).rstrip())
    return "\n".join(lines) + "\n"


# ---- model in Icarus ------------------------------------------------------------

def build_model(folder, step):
    """The centre testbench around the model, compiled for the given step."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise ModelBenchError(f"{tool} is not on the PATH")
    image = folder / "tb_centre.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "tb_centre",
                            f"-Ptb_centre.STEP={step}", "-I", str(MODEL),
                            str(MODEL / "ammnotch.sv"), str(MODEL / "tb_centre.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        (folder / "iverilog.log").write_text(build.stdout + build.stderr)
        raise ModelBenchError("iverilog failed; see iverilog.log")
    return image


def simulate(image, params, *plusargs, log=None, timeout=900):
    """The compiled testbench on one parameter file; its output, or an error."""
    try:
        run = subprocess.run(["vvp", "-n", str(image), f"+ammnotch_params={params}", *plusargs],
                             cwd=image.parent, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ModelBenchError(f"the model timed out on {params.name}")
    text = run.stdout + run.stderr
    if log:
        log.write_text(text)
    if run.returncode != 0 or re.search(r"^(ERROR|FATAL)", text, re.M | re.I):
        raise ModelBenchError(f"the model failed on {params.name}:\n{text[-400:]}")
    return run.stdout


def run_model(folder, params, step):
    log = simulate(build_model(folder, step), params, log=folder / "model.log")
    failures = re.findall(r"^centre_failures = (\d+)\s*$", log, re.M)
    if len(failures) != 1:
        raise ModelBenchError("the model printed no centre_failures line")
    if int(failures[0]):
        raise ModelBenchError(f"the model found no centre at {failures[0]} points")
    return complete(parse_centres(log, "centre"), "model")


def block_parameters(ngspice, folder, header, netlist):
    """The core's and the network's figures from their block benches."""
    core = parse_core(run_ngspice(ngspice, folder, "model_core",
                                  compose("model_core.spice", header, netlist)))
    levels = (f".param level_p = {core[4e-6]['level_p_v']:.6g} "
              f"level_n = {core[4e-6]['level_n_v']:.6g}")
    rs, codes = parse_network(run_ngspice(
        ngspice, folder, "model_network",
        compose("model_network.spice", header, netlist, {r"^\.param level_p = .*$": levels})))
    return core, rs, codes


# ---- main ------------------------------------------------------------------------

def signoff_env():
    """Models, cells, work folder, corner and supply of a command bench's run."""
    return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            pathlib.Path(os.environ["SIGNOFF_DIR"]), os.environ.get("SIGNOFF_CORNER", "tt"),
            spice_number(os.environ["SIGNOFF_VDD"]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model_bench.py")
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--step", default="50e-9", help="model step of the centre search, s")
    parser.add_argument("--params-out", help="also copy the parameter file here")
    options = parser.parse_args(argv)
    try:
        header, netlist, folder, corner, vdd = signoff_env()
    except KeyError as missing:
        print(f"model_bench: {missing} is not set", file=sys.stderr)
        return 2
    try:
        core, rs, codes = block_parameters(options.ngspice, folder, header, netlist)
        params = folder / f"ammnotch_{corner}.txt"
        params.write_text(parameters(corner, vdd, core, rs, codes))
        if options.params_out:
            shutil.copyfile(params, options.params_out)
        model = run_model(folder, params, options.step)
        whole = complete(parse_centres(
            run_ngspice(options.ngspice, folder, "model_whole",
                        compose("model_whole.spice", header, netlist)), "model_whole"), "transistors")
        error, (current, code) = worst_error(model, whole)
    except (ModelBenchError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    print(f"model_bench: worst at code {code}, {current*1e6:g} uA: model "
          f"{model[(current, code)]:.1f} Hz, transistors {whole[(current, code)]:.1f} Hz",
          file=sys.stderr)
    print(f"centre_err_pct = {error:.4g}")
    print(f"worst_code = {code}")
    print(f"centre_code12_khz = {whole[(4e-6, 12)]/1e3:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
