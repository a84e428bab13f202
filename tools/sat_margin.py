#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# sat_margin.py    Least V_DS - V_DSAT in the core's analog blocks
# -----------------------------------------------------------------------------

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CURRENTS = ("0", "8u")


class SatError(Exception):
    pass


# ---- netlist -------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise SatError("continuation line with nothing before it")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse_subckts(text):
    subckts, current = {}, None
    for line in logical_lines(text):
        words = re.sub(r"'[^']*'|\{[^}]*\}", "x", line).split()
        head = words[0].lower()
        if head == ".subckt":
            if current:
                raise SatError(f"subcircuit {current} has no .ends")
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            subckts[current] = (ports, [])
        elif head == ".ends":
            if not current:
                raise SatError(".ends outside a subcircuit")
            current = None
        elif current and head[0] == "x":
            subckts[current][1].append([word.lower() for word in words])
    if current:
        raise SatError(f"subcircuit {current} has no .ends")
    return subckts


def flatten(subckts, cell="core"):
    """Every MOSFET below cell as (path, model, d, g, s, b), nets joined with '_'."""
    if cell not in subckts:
        raise SatError(f"no subcircuit {cell} in the netlist")
    devices = []

    def walk(name, path, netmap):
        ports, instances = subckts[name]
        for words in instances:
            nodes = [word for word in words[1:] if "=" not in word]
            model, nodes = nodes[-1], nodes[:-1]
            inner = path + [words[0]]
            mapped = [netmap.get(node, "_".join(path + [node])) for node in nodes]
            if model in subckts:
                child_ports = subckts[model][0]
                if len(child_ports) != len(mapped):
                    raise SatError(f"{'.'.join(inner)}: {len(mapped)} nodes for {model}")
                walk(model, inner, dict(zip(child_ports, mapped)))
            elif re.search(r"[np]fet", model):
                if len(mapped) != 4:
                    raise SatError(f"{'.'.join(inner)}: a MOSFET needs four nodes")
                devices.append((".".join(inner), model, *mapped))

    walk(cell, [], {port: port for port in subckts[cell][0]})
    return devices


def checked(devices, skip_prefix="xbuf_"):
    """Devices that must be saturated: not the buffer's, not a capacitor or dummy."""
    chosen = []
    for path, model, drain, gate, source, bulk in devices:
        if drain == source:
            continue
        if any(net.startswith(skip_prefix) for net in (drain, gate, source)):
            continue
        chosen.append((path, model, drain, gate, source, bulk))
    if not chosen:
        raise SatError("no device left to check")
    return chosen


# ---- deck and log ----------------------------------------------------------------

def probe(path, model, quantity):
    return f"@m.xdut.xcore.{path}.m{model}[{quantity}]"


def deck(header, netlist, devices):
    lines = ["ammnotch saturation margin deck",
             f".include {header}", f".include {netlist}",
             f".include {ROOT / 'benches' / 'fixture.spice'}",
             f".include {ROOT / 'spice' / 'ammnotch.spice'}",
             "xdut iin vout vref iref trim0 trim1 trim2 trim3 trim4 vdd 0 ammnotch",
             ".param ipd = 0",
             "vsupply supply 0 {vdd}",
             "ipd iin 0 dc {ipd}",
             ".control", "set num_threads=1"]
    for current in CURRENTS:
        lines += [f"alterparam ipd = {current}", "reset", "op"]
        for index, (path, model, *_nets) in enumerate(devices):
            lines += [f"let sat_vds = {probe(path, model, 'vds')}",
                      f"let sat_vdsat = {probe(path, model, 'vdsat')}",
                      f"echo sat_dev {index} {current} $&sat_vds $&sat_vdsat"]
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def margins(log, count):
    """Least |V_DS| - |V_DSAT| of each device over the currents, from the deck's log."""
    seen = {}
    for line in log.splitlines():
        if not line.startswith("sat_dev"):
            continue
        words = line.split()
        try:
            index, current, vds, vdsat = int(words[1]), words[2], float(words[3]), float(words[4])
        except (IndexError, ValueError):
            raise SatError(f"unreadable line: {line!r}")
        if not 0 <= index < count:
            raise SatError(f"device index {index} out of range")
        seen.setdefault(index, {})[current] = abs(vds) - abs(vdsat)
    for index in range(count):
        missing = [current for current in CURRENTS if current not in seen.get(index, {})]
        if missing:
            raise SatError(f"device {index} has no value at {', '.join(missing)}")
    return [min(seen[index].values()) for index in range(count)]


def worst(devices, values):
    index = min(range(len(values)), key=values.__getitem__)
    return values[index], devices[index]


# ---- main ------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="sat_margin.py")
    parser.add_argument("--ngspice", default="ngspice")
    options = parser.parse_args(argv)
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"sat_margin: {missing} is not set", file=sys.stderr)
        return 2
    try:
        devices = checked(flatten(parse_subckts(pathlib.Path(netlist).read_text())))
        (folder / "sat.spice").write_text(deck(header, netlist, devices))
        run = subprocess.run([options.ngspice, "-b", "sat.spice"], cwd=folder,
                             capture_output=True, text=True, timeout=600)
        (folder / "sat.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or re.search(r"^Error", run.stdout + run.stderr, re.M):
            raise SatError("ngspice failed; see sat.log")
        value, device = worst(devices, margins(run.stdout, len(devices)))
    except (SatError, OSError, subprocess.TimeoutExpired) as error:
        print(f"sat_margin: {error}", file=sys.stderr)
        return 1
    print(f"sat_margin: worst {device[0]} ({device[2]} {device[3]} {device[4]})", file=sys.stderr)
    print(f"devices = {len(devices)}")
    print(f"sat_margin_v = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
