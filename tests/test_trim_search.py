# -----------------------------------------------------------------------------
# test_trim_search.py    The 27 C trim search fragment on known traps
# -----------------------------------------------------------------------------

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "trim_search_trap.spice"
FRAGMENT = ROOT / "benches" / "trim_search.inc"


def run_deck(tmp_path, deck):
    path = tmp_path / "case.spice"
    path.write_text(deck)
    return subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path,
                          capture_output=True, text=True, timeout=120)


def search_run(tmp_path, best):
    deck = CASE.read_text().replace("TRIM_SEARCH", str(FRAGMENT))
    run = run_deck(tmp_path, deck.replace("best = 17", f"best = {best}"))
    codes = re.findall(r"^code = (\S+)$", run.stdout, re.M)
    margins = re.findall(r"^code_margin = (\S+)$", run.stdout, re.M)
    assert len(codes) == 1 and len(margins) == 1, run.stdout + run.stderr
    return int(codes[0]), float(margins[0])


def search(tmp_path, best):
    return search_run(tmp_path, best)[0]


@pytest.mark.parametrize("best", [3, 17, 28])
def test_search_finds_the_trap(tmp_path, best):
    assert search(tmp_path, best) == best


def test_search_low_and_high_ends(tmp_path):
    assert search(tmp_path, 0) == 0
    assert search(tmp_path, 31) == 31


@pytest.mark.parametrize("best, margin", [(0, 0), (3, 3), (12, 12), (19, 12), (28, 3), (31, 0)])
def test_margin_from_the_nearer_end(tmp_path, best, margin):
    assert search_run(tmp_path, best) == (best, margin)


def test_missing_fragment_fails(tmp_path):
    deck = CASE.read_text().replace("TRIM_SEARCH", str(tmp_path / "nothing.inc"))
    run = run_deck(tmp_path, deck)
    assert not re.search(r"^code = ", run.stdout, re.M)
