#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# flow_figures.py    Routing violations and corner slack of the trim register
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
CONFIG = ROOT / "flow" / "trim_reg" / "config.mk"
SDC = ROOT / "flow" / "trim_reg" / "constraint.sdc"
STA_SCRIPT = ROOT / "flow" / "sta_corners.tcl"
RUN_FLOW = ROOT / "flow" / "run_flow.sh"
STAGE = pathlib.PurePath("sky130hd", "trim_reg", "base")

FLOW_TIMEOUT_S = 1500
STA_TIMEOUT_S = 300


class FlowError(Exception):
    pass


# ---- routing reports -----------------------------------------------------------

BBOX = re.compile(r"bbox = \( *-?[\d.]+, *-?[\d.]+ *\) - \( *-?[\d.]+, *-?[\d.]+ *\) on Layer \S+")


def count_drc_report(text):
    """Markers in the detailed router's DRC report, three lines each."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise FlowError(f"DRC report has {len(lines)} lines, not whole markers of three")
    for start in range(0, len(lines), 3):
        kind, sources, box = lines[start:start + 3]
        if not re.fullmatch(r"violation type: \S.*", kind) or not sources.startswith("srcs:") \
                or not BBOX.fullmatch(box):
            raise FlowError(f"DRC report marker at line {start + 1} is unreadable: '{kind}'")
    return len(lines) // 3


def last_count(text, pattern, what):
    counts = re.findall(pattern, text, flags=re.MULTILINE)
    if not counts:
        raise FlowError(f"route log has no {what}")
    return int(counts[-1])


def parse_route_log(text):
    """(DRC markers after the last router pass, nets that break the antenna rule)."""
    drc = last_count(text, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$",
                     "count of routing violations")
    antenna = last_count(text, r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$",
                         "antenna check")
    return drc, antenna


def count_violations(report_text, log_text):
    """Routing DRC markers plus antenna nets; report and log must agree."""
    markers = count_drc_report(report_text)
    drc, antenna = parse_route_log(log_text)
    if markers != drc:
        raise FlowError(f"DRC report holds {markers} markers where the route log counts {drc}")
    return drc + antenna


# ---- timing --------------------------------------------------------------------

def parse_sta(text):
    """(worst setup slack, worst hold slack) in ns from one corner's session."""
    setup = slack_line(text, "max")
    hold = slack_line(text, "min")

    block = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, flags=re.MULTILINE | re.DOTALL)
    if not block:
        raise FlowError("STA log has no check_setup section")
    if block.group(1).strip():
        raise FlowError(f"check_setup reports problems:\n{block.group(1).strip()}")
    return setup, hold


def slack_line(text, side):
    values = re.findall(rf"^worst slack {side} (\S+)\s*$", text, flags=re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"{len(values)} 'worst slack {side}' lines in the STA log, where one is expected")
    try:
        value = float(values[0])
    except ValueError:
        raise FlowError(f"unreadable slack '{values[0]}'")
    # an unconstrained design reports a huge or infinite slack
    if not math.isfinite(value) or abs(value) > 1e3:
        raise FlowError(f"worst {side} slack {values[0]} shows no timed path")
    return value


def worst_of(slacks):
    """Least setup and least hold slack over {corner: (setup, hold)}."""
    if not slacks:
        raise FlowError("no corner timed")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


# ---- flow settings -------------------------------------------------------------

def make_value(config, name):
    """A variable of the flow's config.mk as make expands it."""
    program = f"include {config}\nshow:\n\t@echo '$({name})'\n"
    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    try:
        result = subprocess.run(["make", "-s", "--no-print-directory", "-f", "-", "show",
                                 f"DESIGN_CONFIG={config}"],
                                input=program, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=30, env=environment, cwd=ROOT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FlowError(f"make can't read {config}: {error}")
    if result.returncode != 0:
        raise FlowError(f"make can't read {config}:\n{result.stdout.strip()}")
    return result.stdout.split()


def corner_libraries(config=CONFIG):
    """{corner: [Liberty files]} from the flow's CORNERS."""
    corners = make_value(config, "CORNERS")
    if sorted(corners) != ["fast", "slow"]:
        raise FlowError(f"CORNERS is '{' '.join(corners)}', not slow and fast")

    libraries = {}
    for corner in corners:
        key = f"{corner.upper()}_LIB_FILES"
        files = make_value(config, key)
        if not files:
            raise FlowError(f"no {key} in {config}")
        for name in files:
            if not pathlib.Path(name).is_file():
                raise FlowError(f"missing Liberty file {name}")
        libraries[corner] = files
    return libraries


# ---- runs ----------------------------------------------------------------------

def run_flow(work):
    try:
        result = subprocess.run(["bash", str(RUN_FLOW), str(work)], stdout=sys.stderr,
                                timeout=FLOW_TIMEOUT_S, cwd=ROOT)
    except subprocess.TimeoutExpired:
        raise FlowError(f"the flow did not finish in {FLOW_TIMEOUT_S} s")
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with exit {result.returncode}")


def time_corner(corner, libraries, results, work):
    openroad = shutil.which("openroad")
    if not openroad:
        raise FlowError("openroad is not on the PATH")
    if len(libraries) != 1:
        raise FlowError(f"corner {corner} has {len(libraries)} Liberty files; the script reads one")
    environment = dict(os.environ,
                       TRIM_REG_LIB=libraries[0],
                       TRIM_REG_ODB=str(results / "6_final.odb"),
                       TRIM_REG_SPEF=str(results / "6_final.spef"),
                       TRIM_REG_SDC=str(SDC))
    log = work / f"sta_{corner}.log"
    try:
        result = subprocess.run([openroad, "-exit", "-no_init", "-no_splash", "-threads", "1", str(STA_SCRIPT)],
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=STA_TIMEOUT_S, env=environment, cwd=ROOT)
    except subprocess.TimeoutExpired:
        raise FlowError(f"STA at {corner} did not finish in {STA_TIMEOUT_S} s")
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise FlowError(f"STA at {corner} stopped with exit {result.returncode} (log {log})")
    try:
        return parse_sta(result.stdout)
    except FlowError as error:
        raise FlowError(f"{error} (corner {corner}, log {log})")


def read_text(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def measure(work):
    results = work / "results" / STAGE
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"missing {results / name}")

    # DRC markers of the last router pass plus nets that fail the final antenna check
    violations = count_violations(read_text(reports / "5_route_drc.rpt"), read_text(logs / "5_2_route.log"))

    slacks = {}
    for corner, libraries in corner_libraries().items():
        slacks[corner] = time_corner(corner, libraries, results, work)
    return violations, slacks


# ---- main ----------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--no-run", action="store_true", help="measure an existing flow output")
    parser.add_argument("--work", help="flow output folder (default $SIGNOFF_DIR, else build/flow)")
    options = parser.parse_args()

    work = pathlib.Path(options.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    try:
        if options.no_run:
            if not work.is_dir():
                raise FlowError(f"missing flow output folder {work}")
        else:
            run_flow(work)
        violations, slacks = measure(work)
        setup, hold = worst_of(slacks)
    except FlowError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    print(f"violations = {violations}")
    for corner, (corner_setup, corner_hold) in sorted(slacks.items(), reverse=True):
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
