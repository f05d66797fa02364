# The latch timing bench's search, on stand-in latches of known timing

import math
import re
import subprocess
from pathlib import Path

import pytest
from standin import with_cell

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "scripts" / "run_bench.sh"
CASES = ROOT / "tests" / "cases" / "benches"
DECK = ROOT / "build" / "xschem" / "cell_timing.spice"
SIZES = (1, 2, 4, 8, 16)
CELLS = {1: ("1", "1", "1.25"), 2: ("2", "2", "2.5"), 4: ("4", "4", "5"), 8: ("8", "8", "10"), 16: ("16", "16", "20")}


def run(deck, folder):
    result = subprocess.run(["bash", str(RUNNER), str(deck), "tt", str(folder)],
                            cwd=ROOT, capture_output=True, text=True, timeout=1800)
    return result.returncode, result.stdout, result.stderr


def figures(stdout):
    return {name: float(value) for name, value in (line.split() for line in stdout.splitlines())}


def exported():
    assert DECK.exists(), "no exported %s; run make schematics first" % DECK
    return DECK.read_text()


def standin(tmp_path, replacement, edits=()):
    """The exported bench with its cell replaced by a stand-in and each (old, new) edit made once."""
    text = with_cell(exported(), (CASES / replacement).read_text(), edits)
    path = tmp_path / "cell_timing.spice"
    path.write_text(text)
    return path


def expected(data, rise, fall):
    """Setup, hold and clock to output in ps of the stand-in latch with these delays in ps.

    DP = q + g (D' - q), where g is the delayed CLK over VDD, D' the delayed data and
    q the held bit, and both ramps take 100 ps. Count t from the moment g crosses one
    half as CLK rises, and let the delayed data cross mid-rail at a. DP crosses mid-rail
    where (0.5 + t/100) (0.5 + (t - a)/100) = 0.5, at t = 0 for early data and at
    t = 2 ps for a = 2 + 100 (0.5 - 0.5/0.52) = -44.15 ps. As CLK falls, with the data
    crossing at b after g crosses one half, the glitch on DP peaks at 1.8 V (0.5 - b/200)^2,
    which is 10 % of VDD for b = 100 - 200 sqrt(0.1) = 36.75 ps.
    """
    late = 2 + 100 * (0.5 - 0.5 / 0.52)
    return data - rise - late, fall - data + 100 - 200 * math.sqrt(0.1), rise


def check(values, setup, hold, delay):
    for units in SIZES:
        # both limits are searched on a 1 ps grid
        assert values["setup_ps_u%d" % units] == pytest.approx(setup, abs=1.0), units
        assert values["hold_ps_u%d" % units] == pytest.approx(hold, abs=1.0), units
        assert values["clk_out_ps_u%d" % units] == pytest.approx(delay, abs=0.1), units
        assert values["code_ok_u%d" % units] == 1, units


def test_bench_sizes():
    text = exported()
    for units, (wsw, wlo, wcas) in CELLS.items():
        cell = "Xu%d outp%d outn%d d%d clk lop lon cs%d vbs vbc vc vdd 0 cell units=%d wsw=%s wlo=%s wcas=%s" % (
            units, units, units, units, units, units, wsw, wlo, wcas)
        assert re.search("^%s$" % re.escape(cell), text, re.M), cell
        assert re.search(r"^XMS%d cs%d vbs 0 0 sky130_fd_pr__nfet_g5v0d10v5 .*(\n\+.*)* m=%d$" % (units, units, 2 * units),
                         text, re.M), units
        assert re.search(r"^Vd%d d%d 0 " % (units, units), text, re.M), units


def test_known_latch(tmp_path):
    status, stdout, stderr = run(standin(tmp_path, "standin_timing.spice"), tmp_path / "run")
    assert status == 0, stderr
    check(figures(stdout), *expected(120.5, 30, 70))


def test_swapped_clock_edges(tmp_path):
    """Swapping the rising and falling clock delays moves setup, hold and delay by 40 ps."""
    status, stdout, stderr = run(standin(tmp_path, "standin_timing_swapped.spice"), tmp_path / "run")
    assert status == 0, stderr
    values = figures(stdout)
    setup, hold, delay = expected(120.5, 70, 30)
    check(values, setup, hold, delay)
    normal = expected(120.5, 30, 70)
    assert abs(setup - normal[0]) > 30 and abs(hold - normal[1]) > 30 and abs(delay - normal[2]) > 30


@pytest.mark.parametrize("old, new", [
    ("let start = rise - setup$u - edge / 2", "let start = rise - setup$u - edge / 2 + 3p"),
    ("let width = half + setup$u + hold$u - edge", "let width = half + setup$u + hold$u - edge - 3p"),
], ids=["data_late", "data_leaves_early"])
def test_code_check_fails_past_limits(tmp_path, old, new):
    """Data 3 ps past either limit in the closing run must show as a wrong code."""
    status, stdout, stderr = run(standin(tmp_path, "standin_timing.spice", [(old, new)]), tmp_path / "run")
    assert status == 0, stderr
    values = figures(stdout)
    for units in SIZES:
        assert values["code_ok_u%d" % units] == 0, units


def test_latch_that_never_closes_fails(tmp_path):
    status, _, stderr = run(standin(tmp_path, "standin_timing_transparent.spice"), tmp_path / "run")
    assert status != 0
    assert "has no number ('unbracketed')" in stderr, stderr


def test_missing_data_source_fails(tmp_path):
    deck = standin(tmp_path, "standin_timing.spice")
    text, count = re.subn(r"^Vd4 .*\n", "", deck.read_text(), flags=re.M)
    assert count == 1
    deck.write_text(text)
    status, _, stderr = run(deck, tmp_path / "run")
    assert status != 0
    assert "ngspice" in stderr, stderr
