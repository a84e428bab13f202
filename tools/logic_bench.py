#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# logic_bench.py    Icarus testbenches of the trim register
# -----------------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
TIMEOUT_S = 60

# ---- testbenches ---------------------------------------------------------------

# sources, top module, figure, plusargs; the model's parameters are those of
# the typical corner
BENCHES = (
    (("rtl/trim_reg.sv", "rtl/tb/tb_trim_reg_reset.sv"), "tb_trim_reg_reset", "reset_failures", ()),
    (("rtl/trim_reg.sv", "model/ammnotch.sv", "rtl/tb/tb_trim_notch.sv"), "tb_trim_notch",
     "bench_failures", (f"+ammnotch_params={ROOT / 'model' / 'params' / 'tt.txt'}",)),
)


class LogicError(Exception):
    pass


# ---- simulator output ----------------------------------------------------------

def parse_figure(text, figure):
    """The count on the one line 'figure = N' of a testbench's output."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{re.escape(figure)}\b", line)]
    if not lines:
        raise LogicError(f"no '{figure} = N' line in the output")
    if len(lines) > 1:
        raise LogicError(f"{len(lines)} '{figure}' lines in the output, where one is expected")
    match = re.fullmatch(rf"{re.escape(figure)} = (\d+)", lines[0])
    if not match:
        raise LogicError(f"unreadable line '{lines[0]}'")
    return int(match.group(1))


# ---- tools ---------------------------------------------------------------------

def find_tools():
    """iverilog and the vvp beside it, so compiler and runtime are one release."""
    compiler = shutil.which("iverilog")
    if not compiler:
        raise LogicError("iverilog is not on the PATH")
    runtime = pathlib.Path(compiler).resolve().parent / "vvp"
    if not os.access(runtime, os.X_OK):
        raise LogicError(f"no vvp beside {compiler}")
    return compiler, str(runtime)


def run(command, log, cwd):
    try:
        result = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} did not finish in {TIMEOUT_S} s")
    except OSError as error:
        raise LogicError(f"{command[0]} can't be started: {error}")
    log.write_text(result.stdout)
    return result.returncode, result.stdout


def run_bench(sources, top, figure, plusargs, work, tools):
    compiler, runtime = tools
    paths = [ROOT / source for source in sources]
    for path in paths:
        if not path.is_file():
            raise LogicError(f"missing source {path}")
    image = work / f"{top}.vvp"
    image.unlink(missing_ok=True)

    status, output = run([compiler, "-g2012", "-I", str(ROOT / "model"), "-o", str(image), "-s", top,
                          *map(str, paths)],
                         work / f"{top}_compile.log", work)
    if status != 0 or not image.is_file():
        raise LogicError(f"{top} does not compile (exit {status}):\n{output.strip()}")

    status, output = run([runtime, "-n", str(image), *plusargs], work / f"{top}.log", work)
    if status != 0:
        raise LogicError(f"{top} stopped with exit {status}:\n{output.strip()}")
    return parse_figure(output, figure), output


# ---- main ----------------------------------------------------------------------

def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Every figure is held back until every testbench has run, so a failed one
    # leaves no figure at all.
    figures = []
    try:
        tools = find_tools()
        for sources, top, figure, plusargs in BENCHES:
            value, output = run_bench(sources, top, figure, plusargs, work, tools)
            for line in output.splitlines():
                if line.startswith("FAIL"):
                    print(f"{top}: {line}", file=sys.stderr)
            figures.append((figure, value))
    except LogicError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for figure, value in figures:
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
