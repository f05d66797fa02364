# The block latch check of scripts/latch_limits.sh, on stand-in latches of known timing

import os
import re
import subprocess
from pathlib import Path

from standin import with_cell

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "latch_limits.sh"
CASES = ROOT / "tests" / "cases" / "benches"
DECK = ROOT / "build" / "xschem" / "tran.spice"

# the stand-in's CLK falling delay as an LTRA line of 70 ps
FALL = "l=3.5n c=1.4p"


def standin(tmp_path, replacement="standin_timing.spice", edits=()):
    """The exported tran bench with every cell replaced by a stand-in latch."""
    assert DECK.exists(), "no exported %s; run make schematics first" % DECK
    text = with_cell(DECK.read_text(), (CASES / replacement).read_text(), edits)
    path = tmp_path / "tran.spice"
    path.write_text(text)
    return path


def run(tmp_path, deck):
    result = subprocess.run(["bash", str(SCRIPT), str(tmp_path / "run"), "tt"], cwd=ROOT,
                            env=dict(os.environ, TRAN_DECK=str(deck)),
                            capture_output=True, text=True, timeout=1200)
    figures = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] == "tt:":
            figures = {name: float(value) for name, value in zip(fields[1::2], fields[2::2])}
    return result, figures


def test_latch_within_limits_holds_every_bit(tmp_path):
    # setup 134.65 ps and hold -13.75 ps: the 0 ps hold window is met
    result, figures = run(tmp_path, standin(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures["wrong_bits"] == 0
    assert figures["checked_bits"] == 19 * 32
    assert 0.85 < figures["margin_v"] <= 0.9


def test_clk_delay_of_an_ideal_line(tmp_path):
    # the CLK buffer swapped for a 40 ps lossless line: both delays 40 ps, the window as before
    text = standin(tmp_path).read_text()
    text, count = re.subn(r"^XBC[PN][12] .*\n(\+.*\n)*", "", text, flags=re.M)
    assert count == 4
    line = "Oclk clk_in 0 clk 0 clkline\n.model clkline ltra r=0 g=0 l=2n c=0.8p len=1\nRclk clk 0 50\n"
    deck = tmp_path / "tran.spice"
    deck.write_text(text.replace("Vbuf vdd vbuf 0\n", "Vbuf vdd vbuf 0\n" + line))
    result, figures = run(tmp_path, deck)
    assert result.returncode == 0, result.stderr
    assert abs(figures["clk_rise_delay"] - 40e-12) < 0.5e-12
    assert abs(figures["clk_fall_delay"] - 40e-12) < 0.5e-12
    assert figures["wrong_bits"] == 0
    assert figures["checked_bits"] == 19 * 32


def test_latch_closing_late_fails(tmp_path):
    # CLK falling at 200 ps instead of 70 ps gives a hold of 116.75 ps, past the 0 ps window
    deck = standin(tmp_path, edits=[(FALL, "l=10n c=4p")])
    result, figures = run(tmp_path, deck)
    assert result.returncode == 0, result.stderr
    assert figures["wrong_bits"] > 0
    assert figures["margin_v"] < 0


def test_transparent_latch_fails(tmp_path):
    result, figures = run(tmp_path, standin(tmp_path, "standin_timing_transparent.spice"))
    assert result.returncode == 0, result.stderr
    assert figures["wrong_bits"] > 0


def test_missing_deck_fails(tmp_path):
    result, _ = run(tmp_path, tmp_path / "none.spice")
    assert result.returncode == 1 and "latch_limits: no deck" in result.stderr


def test_deck_without_record_length_fails(tmp_path):
    deck = standin(tmp_path, edits=[("let nrecord = 32\n", "")])
    result, _ = run(tmp_path, deck)
    assert result.returncode == 1 and "no record length" in result.stderr


def test_deck_without_power_up_part_fails(tmp_path):
    deck = standin(tmp_path, edits=[("let firstpart = 0\n", "let stage = 0\n")])
    result, _ = run(tmp_path, deck)
    assert result.returncode == 1 and "lacks ^let firstpart = 1$" in result.stderr
