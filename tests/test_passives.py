# ----------------------------------------------------------------------------------------------
# test_passives.py    checks of scripts/passives.py and its netlists
# ----------------------------------------------------------------------------------------------

import importlib.util
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "passives.py"
OUTPUTS = ("notch_rc.spice", "rz.spice")
RESISTOR = "sky130_fd_pr__res_high_po"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
SWITCH = "sky130_fd_pr__nfet_01v8"
JUNCTION_MODELS = ("sky130_fd_pr__model__parasitic__diode_ps2dn", "sky130_fd_pr__model__parasitic__diode_pw2dn")
STRINGS = (("r1", "x"), ("r2a", "m"), ("r2b", "m"))


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True)


def devices(path, name):
    """Instances of one .subckt as (name, nodes, model, params)."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    inside = False
    found = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            split = next(index for index, word in enumerate(words) if "=" in word)
            params = dict(word.lower().split("=") for word in words[split:])
            found.append((words[0], words[1:split - 1], words[split - 1], params))
    return found


def capacitors(path, name):
    """Plain capacitors of one .subckt as (name, first node, second node, value in fF)."""
    found = []
    inside = False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Cc":
            assert words[3].endswith("f"), line
            found.append((words[0], words[1], words[2], float(words[3][:-1])))
    return found


def resistance(resistors, shorts, first, second):
    """Exact resistance in units between two nodes, by eliminating every other node."""
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for a, b in shorts:
        parent[root(a)] = root(b)
    conductance = {}
    for a, b in resistors:
        a, b = root(a), root(b)
        if a != b:
            conductance.setdefault(a, {}).setdefault(b, Fraction(0))
            conductance.setdefault(b, {}).setdefault(a, Fraction(0))
            conductance[a][b] += 1
            conductance[b][a] += 1
    first, second = root(first), root(second)
    if first == second:
        return Fraction(0)
    while True:
        inner = [node for node in conductance if node not in (first, second)]
        if not inner:
            break
        node = min(inner, key=lambda candidate: len(conductance[candidate]))
        links = conductance.pop(node)
        total = sum(links.values())
        for a in links:
            del conductance[a][node]
        for a in links:
            for b in links:
                if a < b:
                    added = links[a] * links[b] / total
                    conductance[a][b] = conductance[a].get(b, Fraction(0)) + added
                    conductance[b][a] = conductance[b].get(a, Fraction(0)) + added
    return 1 / conductance[first][second]


def network(code):
    """Resistors and closed switches of notch_rc at one trim code (gate high = bit 0)."""
    resistors, shorts = [], []
    for _, nodes, model, _ in devices(ROOT / "spice" / "notch_rc.spice", "notch_rc"):
        if model == RESISTOR:
            resistors.append((nodes[0], nodes[1]))
        elif model == SWITCH and nodes[0] != nodes[2]:
            bit = int(nodes[1].removeprefix("g"))
            if not code >> bit & 1:
                shorts.append((nodes[0], nodes[2]))
    return resistors, shorts


@pytest.fixture(scope="module")
def script():
    spec = importlib.util.spec_from_file_location("passives", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ---- outputs ---------------------------------------------------------------------------------

def test_committed_netlists_are_generated(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    assert run("--out", str(first)).returncode == 0
    assert run("--out", str(second)).returncode == 0
    for name in OUTPUTS:
        committed = (ROOT / "spice" / name).read_bytes()
        assert (first / name).read_bytes() == committed
        assert (second / name).read_bytes() == committed
        assert b"generated by scripts/passives.py" in committed.splitlines()[1]


# ---- trim law --------------------------------------------------------------------------------

@pytest.mark.parametrize("code", range(32))
def test_trim_law(code):
    resistors, shorts = network(code)
    r1 = resistance(resistors, shorts, "x", "p")
    r2 = resistance(resistors, shorts, "m", "n")
    unit = Fraction(2000)
    assert r1 * unit == 50000 * (Fraction(77, 100) + Fraction(2, 100) * code)
    assert r1 == 2 * r2


def test_fifty_kilohm_half_a_code_below_nominal(script):
    code = script.NOMINAL_CODE
    nominal = resistance(*network(code), "x", "p") * 2000
    below = resistance(*network(code - 1), "x", "p") * 2000
    assert nominal == 50500
    assert (nominal + below) / 2 == 50000


def test_trim_law_sees_an_open_switch():
    resistors, shorts = network(12)
    swapped = [(a, b) for a, b in shorts if "r2b" not in a]
    assert resistance(resistors, swapped, "m", "n") != resistance(resistors, shorts, "m", "n")


def test_source_and_transresistance():
    resistors, shorts = network(12)
    assert resistance(resistors, shorts, "iin", "x") == Fraction(5, 2)
    rz = [(nodes[0], nodes[1]) for _, nodes, model, _ in devices(ROOT / "spice" / "rz.spice", "rz")
          if model == RESISTOR]
    assert resistance(rz, [], "a", "b") == 25


def test_one_unit_resistor_of_two_kilohm(script):
    sizes = set()
    for path, name in ((ROOT / "spice" / "notch_rc.spice", "notch_rc"), (ROOT / "spice" / "rz.spice", "rz")):
        for _, nodes, model, params in devices(path, name):
            if model == RESISTOR:
                sizes.add((params["w"], params["l"]))
                assert nodes[2] == "vss"
            assert "m" not in params and "mult" not in params
    assert len(sizes) == 1
    width, length = (float(value) for value in sizes.pop())
    args = script.parse(["--res-width", str(width), "--res-length", str(length)])
    assert script.Units(args).res_ohm == pytest.approx(2000, rel=1e-3)


# ---- switches --------------------------------------------------------------------------------

def switches():
    return [(name, nodes, params) for name, nodes, model, params
            in devices(ROOT / "spice" / "notch_rc.spice", "notch_rc") if model == SWITCH]


def string_of(node):
    """The string that a node lies in, and that string's resistors alone."""
    prefix, start = next((prefix, start) for prefix, start in STRINGS if node.startswith(prefix + "_"))
    resistors, _ = network(0)
    return start, [(a, b) for a, b in resistors if a.startswith(prefix + "_") or b.startswith(prefix + "_")]


def test_switches_keep_one_share_of_their_segment():
    groups = {}
    for _, (drain, gate, source, _), _ in switches():
        if drain != source:
            groups.setdefault((drain, source, gate), 0)
            groups[(drain, source, gate)] += 1
    assert len(groups) == 15
    shares = {count * resistance(string_of(source)[1], [], drain, source)
              for (drain, source, _), count in groups.items()}
    assert shares == {8}


def test_one_switch_size_body_at_the_string_start_in_its_own_well():
    wells = {first: second for name, first, second, _ in capacitors(ROOT / "spice" / "notch_rc.spice", "notch_rc")
             if name.startswith("CDW")}
    sizes = set()
    for name, (drain, _, source, body), params in switches():
        sizes.add((params["w"], params["l"], params["nf"]))
        assert "m" not in params and "mult" not in params
        assert body == source and wells.get(body) == "vss", name
        if drain != source:
            start, resistors = string_of(source)
            assert resistance(resistors, [], start, source) < resistance(resistors, [], start, drain), name
        else:
            assert drain == "p", name
    assert len(sizes) == 1


# ---- well junctions -------------------------------------------------------------------------

def test_no_junction_diode_in_the_network():
    for path, name in ((ROOT / "spice" / "notch_rc.spice", "notch_rc"), (ROOT / "spice" / "rz.spice", "rz")):
        assert not [device for device in devices(path, name) if device[2] in JUNCTION_MODELS]


def test_junction_capacitance_against_the_kit(script):
    # AC runs of the kit's ps2dn at 0.7 V reverse, tt: 18.50 fF for 360 um2 alone, 76.51 fF with 84 um
    assert script.junction_ff(360, 0) == pytest.approx(18.50, rel=0.005)
    assert script.junction_ff(360, 84) == pytest.approx(76.51, rel=0.005)
    assert script.junction_ff(360, 84, reverse=1.5) < script.junction_ff(360, 84) < script.junction_ff(360, 84, reverse=0)


def test_largest_well_written_at_its_capacitance(script):
    values = {name: value for name, _, _, value in capacitors(ROOT / "spice" / "notch_rc.spice", "notch_rc")}
    area, perimeter = script.well(16)
    assert (area, perimeter) == (360, 84)
    for name in ("CDW1_0", "CDW2A_0", "CDW2B_0"):
        assert values[name] == pytest.approx(76.5, abs=0.05)


def test_dummies_match_each_bit_of_one_string():
    count = {}
    for _, (drain, gate, source, _), _ in switches():
        key = "dummy" if drain == source else "string"
        count.setdefault((key, gate), 0)
        count[(key, gate)] += 1
    for bit in range(5):
        assert count[("string", f"g{bit}")] == 3 * count[("dummy", f"g{bit}")]


# ---- capacitors ------------------------------------------------------------------------------

def test_capacitor_ratio_and_plates():
    c1, c2, sizes = 0, 0, set()
    for _, nodes, model, params in devices(ROOT / "spice" / "notch_rc.spice", "notch_rc"):
        if model != CAPACITOR:
            continue
        sizes.add((params["w"], params["l"]))
        top, bottom = nodes
        if (top, bottom) == ("x", "p"):
            c1 += 1
        elif (top, bottom) == ("m", "x"):
            c2 += 1
        else:
            pytest.fail(f"unit MIM from {top} to {bottom}")
    assert len(sizes) == 1
    assert c1 > 0 and c2 == 2 * c1


# ---- arguments -------------------------------------------------------------------------------

@pytest.mark.parametrize("args, message", [
    (["--bogus"], "unrecognized arguments"),
    (["--cap-units", "0"], "not a positive count"),
    (["--cap-units", "-3"], "not a positive count"),
    (["--cap-units", "2.5"], "not a whole number"),
    (["--res-width", "abc"], "not a number"),
    (["--res-length", "-16"], "not a positive size"),
    (["--cap-side", "nan"], "not a positive size"),
])
def test_bad_argument(args, message, tmp_path):
    result = run("--out", str(tmp_path), *args)
    assert result.returncode != 0
    assert message in result.stderr
    assert not any(tmp_path.iterdir())


def test_missing_output_folder(tmp_path):
    result = run("--out", str(tmp_path / "absent"))
    assert result.returncode != 0
    assert "does not exist" in result.stderr
