import cmath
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


def sampled(samples, bins, offset):
    amplitude = 127.5 / len(bins)
    levels = [127.5 + sum(amplitude * math.sin(2 * math.pi * b * (n + offset / 64) / samples) for b in bins)
              for n in range(samples)]
    if any(abs(level - math.floor(level) - 0.5) < 1e-6 for level in levels):
        return None
    return [math.floor(level + 0.5) for level in levels]


def floor_ratio(codes, bins):
    """Worst spur against the tone, or the larger IM3 product against the smaller tone, in the plain DFT."""
    samples = len(codes)
    size = [abs(sum((2 * c - 255) * cmath.exp(-2j * math.pi * k * n / samples) for n, c in enumerate(codes)))
            for k in range(samples // 2 + 1)]
    if len(bins) == 1:
        return max(size[k] for k in range(1, samples // 2 + 1) if k != bins[0]) / size[bins[0]]
    low, high = sorted(bins)
    return max(size[2 * low - high], size[2 * high - low]) / min(size[low], size[high])


def hand_table(samples, bins):
    """The offset k/64 with no tie, a mid-scale mean and the lowest floor, the first of equals."""
    best = None
    for offset in range(64):
        codes = sampled(samples, bins, offset)
        if codes is None or 2 * sum(codes) != 255 * samples:
            continue
        ratio = floor_ratio(codes, bins)
        if best is None or ratio < best[0] * (1 - 1e-9):
            best = (ratio, offset, codes)
    return best[1], best[2]


def test_committed_twotone_is_the_generated_one(tmp_path):
    result = generate(tmp_path / "twotone.sch", 128, "9,11")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "twotone.sch").read_text() == (ROOT / "benches" / "twotone.sch").read_text()


def test_tran_table_follows_the_same_rule(tmp_path):
    result = generate(tmp_path / "tran.sch", 32, "3")
    assert result.returncode == 0, result.stderr
    table = code_table(tmp_path / "tran.sch")
    assert table == code_table(ROOT / "benches" / "tran.sch")
    assert "* code table: bin 3 of 32, sampled 28/64 of a sample late, 127.5 codes" in (ROOT / "benches" / "tran.sch").read_text()
    assert table[:5] == [160, 223, 254, 242, 192]
    assert min(table) == 0 and max(table) == 255


# k and 64 - k give mirrored tables with equal floors; the smaller k is kept
@pytest.mark.parametrize("samples, bins, offset", [(32, [3], 28), (128, [9, 11], 15), (256, [19], 22),
                                                   (256, [19, 21], 1)])
def test_offsets_by_hand(samples, bins, offset):
    chosen, codes = hand_table(samples, bins)
    assert chosen == offset
    assert 2 * sum(codes) == 255 * samples
    mirror = sampled(samples, bins, 64 - offset)
    assert floor_ratio(mirror, bins) == pytest.approx(floor_ratio(codes, bins), rel=1e-9)


def test_only_the_record_changes(tmp_path):
    assert generate(tmp_path / "tran256.sch", 256, "19").returncode == 0
    old = (ROOT / "benches" / "tran.sch").read_text().splitlines()
    new = (tmp_path / "tran256.sch").read_text().splitlines()
    assert "let nrecord = 256" in new
    assert "* code table: bin 19 of 256, sampled 22/64 of a sample late, 127.5 codes" in new
    assert code_table(tmp_path / "tran256.sch") == hand_table(256, [19])[1]
    kept = [line for line in old if not line.startswith(("T {tran:", "let nrecord", "* code table", "compose codes", "+ ",
                                                          "let firstpart"))]
    assert "let clkphase = 1 / 16" in kept and "echo clk_rise $&clkphase > timing.txt" in kept
    assert [line for line in new if line in kept] == kept
    assert "let firstpart = 0" in old and "let firstpart = 1" in new and "let firstpart = 0" not in new


def test_two_tones_in_both_orders(tmp_path):
    assert generate(tmp_path / "a.sch", 256, "19,21").returncode == 0
    assert generate(tmp_path / "a2.sch", 256, "21,19").returncode == 0
    first = (tmp_path / "a.sch").read_text()
    assert first == (tmp_path / "a2.sch").read_text().replace("a2:", "a:")
    table = code_table(tmp_path / "a.sch")
    assert table == hand_table(256, [19, 21])[1]
    assert 2 * sum(table) == 255 * 256 and min(table) >= 0 and max(table) <= 255


# limits of samples and bins, bins sharing a factor, IM3 products out of the band
@pytest.mark.parametrize("samples, bins, good", [
    (32, "15", True), (32, "16", False), (32, "1", True), (32, "0", False),
    (8, "3", True), (7, "2", False), (1025, "2", False), (32, "9,9", False), (32, "3,5,7", False),
    (32, "9;11", False), (32, "x", False), ("3x", "3", False),
    (32, "2", False), (128, "10,11", False), (256, "20,22", False), (128, "9,12", False),
    (32, "7,11", True), (32, "9,13", False), (32, "5,9", True), (32, "5,11", False),
    (10, "3", True), (9, "2", False),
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
    result = generate(tmp_path / "x.sch", 32, "3", copy / "scripts" / "record_benches.tcl")
    assert result.returncode == 1 and "cannot read" in result.stderr

    (copy / "benches").mkdir()
    text = (ROOT / "benches" / "tran.sch").read_text()
    (copy / "benches" / "tran.sch").write_text(text.replace("let nrecord = 32\n", ""))
    result = generate(tmp_path / "x.sch", 32, "3", copy / "scripts" / "record_benches.tcl")
    assert result.returncode == 1 and "0 places for the nrecord" in result.stderr
    assert not (tmp_path / "x.sch").exists()

    (copy / "benches" / "tran.sch").write_text(text.replace("compose codes values", "compose table values"))
    result = generate(tmp_path / "x.sch", 32, "3", copy / "scripts" / "record_benches.tcl")
    assert result.returncode == 1 and "0 places for the table" in result.stderr
    assert not (tmp_path / "x.sch").exists()


def test_template_without_its_power_up_switch_fails(tmp_path):
    copy = tmp_path / "copy"
    (copy / "scripts").mkdir(parents=True)
    (copy / "benches").mkdir()
    shutil.copy(SCRIPT, copy / "scripts")
    text = (ROOT / "benches" / "tran.sch").read_text()
    (copy / "benches" / "tran.sch").write_text(text.replace("let firstpart = 0\n", "let firstpart = 1\n"))
    result = generate(tmp_path / "x.sch", 32, "3", copy / "scripts" / "record_benches.tcl")
    assert result.returncode == 1 and "0 places for the firstpart" in result.stderr
    assert not (tmp_path / "x.sch").exists()
