import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "record_benches.tcl"


def generate(out, samples, bins, script=SCRIPT):
    return subprocess.run(["tclsh", str(script), str(out), str(samples), bins],
                          capture_output=True, text=True, timeout=60)


def code_table(path):
    text = path.read_text()
    match = re.search(r"^compose codes values (.*?)\n(?!\+)", text, re.M | re.S)
    assert match, "no code table in %s" % path
    return [int(token) for token in match.group(1).replace("+", " ").split()]


def hand_table(samples, bins):
    amplitude = 127.5 / len(bins)
    return [math.floor(127.5 + sum(amplitude * math.sin(2 * math.pi * b * n / samples) for b in bins) + 0.5 + 1e-9)
            for n in range(samples)]


def test_committed_twotone_is_the_generated_one(tmp_path):
    result = generate(tmp_path / "twotone.sch", 128, "10,11")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "twotone.sch").read_text() == (ROOT / "benches" / "twotone.sch").read_text()


def test_tran_table_follows_the_same_formula(tmp_path):
    result = generate(tmp_path / "tran.sch", 32, "2")
    assert result.returncode == 0, result.stderr
    table = code_table(tmp_path / "tran.sch")
    assert table == code_table(ROOT / "benches" / "tran.sch")
    # sin(2 pi) is just under zero in floating point, the exact half rounds up
    assert table[16] == 128
    assert table[:5] == [128, 176, 218, 245, 255]


def test_only_the_record_changes(tmp_path):
    assert generate(tmp_path / "tran256.sch", 256, "20").returncode == 0
    old = (ROOT / "benches" / "tran.sch").read_text().splitlines()
    new = (tmp_path / "tran256.sch").read_text().splitlines()
    assert "let nrecord = 256" in new
    assert code_table(tmp_path / "tran256.sch") == hand_table(256, [20])
    kept = [line for line in old if not line.startswith(("T {tran:", "let nrecord", "* code table", "compose codes", "+ "))]
    assert [line for line in new if line in kept] == kept


def test_two_tones_in_both_orders(tmp_path):
    assert generate(tmp_path / "a.sch", 256, "20,22").returncode == 0
    assert generate(tmp_path / "b.sch", 256, "22,20").returncode == 0
    assert code_table(tmp_path / "a.sch") == code_table(tmp_path / "b.sch") == hand_table(256, [20, 22])
    assert max(code_table(tmp_path / "a.sch")) <= 255 and min(code_table(tmp_path / "a.sch")) >= 0


@pytest.mark.parametrize("samples, bins, good", [
    (32, "15", True), (32, "16", False), (32, "1", True), (32, "0", False),
    (8, "3", True), (7, "2", False), (32, "10,10", False), (32, "2,3,4", False),
    (32, "10;11", False), (32, "x", False), ("3x", "2", False),
])
def test_arguments_at_their_limits(tmp_path, samples, bins, good):
    result = generate(tmp_path / "bench.sch", samples, bins)
    assert (result.returncode == 0) == good, result.stderr
    assert (tmp_path / "bench.sch").exists() == good
    if not good:
        assert result.stderr.startswith("record_benches: ")


def test_missing_or_broken_template_fails(tmp_path):
    copy = tmp_path / "copy"
    (copy / "scripts").mkdir(parents=True)
    shutil.copy(SCRIPT, copy / "scripts")
    result = generate(tmp_path / "x.sch", 32, "2", copy / "scripts" / "record_benches.tcl")
    assert result.returncode == 1 and "cannot read" in result.stderr

    (copy / "benches").mkdir()
    text = (ROOT / "benches" / "tran.sch").read_text()
    (copy / "benches" / "tran.sch").write_text(text.replace("let nrecord = 32\n", ""))
    result = generate(tmp_path / "x.sch", 32, "2", copy / "scripts" / "record_benches.tcl")
    assert result.returncode == 1 and "0 places for the nrecord" in result.stderr
    assert not (tmp_path / "x.sch").exists()
