# The spectrum script on synthetic records with spurs placed by hand

import contextlib
import importlib.util
import io
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "cace" / "scripts" / "spectrum.py"
SPEC = importlib.util.spec_from_file_location("spectrum", SCRIPT)
spectrum = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(spectrum)
FS = 196e6
START = 1.2345e-6
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$", re.M)
CLK_RISE = 1 / 16


def sine_table(samples=32, bins=(3,), offset=28):
    """The tones sharing full scale, sampled offset/64 of a sample late and rounded half up."""
    index = np.arange(samples) + offset / 64
    amplitude = 127.5 / len(bins)
    level = 127.5 + sum(amplitude * np.sin(2 * np.pi * tone * index / samples) for tone in bins)
    return np.floor(level + 0.5).astype(np.int64)


def bench_table(name):
    text = (ROOT / "benches" / name).read_text()
    match = re.search(r"^compose codes values (.*?)\n(?!\+)", text, re.M | re.S)
    return np.array([int(token) for token in match.group(1).replace("+", " ").split()])


def lines(samples, points, parts):
    """A record made of cosines, each given as (offset from the LO bin, dB against the USB, phase)."""
    index = np.arange(points)
    lo = 2 * samples
    return sum(10 ** (level / 20) * np.cos(2 * np.pi * (lo + offset) * index / points + phase)
               for offset, level, phase in parts)


def ideal(codes, points, clk_rise=CLK_RISE):
    """The ideal DAC output: 2c - 255 changing at each CLK rise, times a +/-1 LO at 2 Fs starting high."""
    samples = len(codes)
    per_sample = points // samples
    index = np.arange(points)
    lo = np.where(index * 4 * samples // points % 2 == 0, 1, -1)
    held = np.roll(np.repeat(2 * codes - 255, per_sample), round(clk_rise * per_sample))
    return held * lo


def write_bench(folder, values, codes, closing=True, clk_rise="0.0625"):
    """record.txt in the two-column form of wrdata, 13 digits, codes.txt and timing.txt."""
    samples = len(codes)
    step = samples / FS / len(values)
    if closing:
        values = np.append(values, values[0])
    times = START + step * np.arange(len(values))
    text = "".join("% .12e\t% .12e\n" % (time, value) for time, value in zip(times, values))
    (folder / "record.txt").write_text(text)
    (folder / "codes.txt").write_text("".join("%d\n" % code for code in codes))
    (folder / "timing.txt").write_text("clk_rise %s\n" % clk_rise)


# Most runs call main() in this process, because loading numpy in a new
# interpreter costs most of a second here.
def run(folder, *options):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        status = spectrum.main(["--folder", str(folder), *options])
    return status, output.getvalue()


def run_program(folder, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), "--folder", str(folder), *options],
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout


def figures(folder, *options):
    status, output = run(folder, *options)
    assert status == 0 and "Error" not in output, output
    return {name: float(value) for name, value in FIGURE.findall(output)}


def single(tmp_path, parts, samples=32, per_lo=16, closing=True):
    points = 2 * samples * per_lo
    write_bench(tmp_path, lines(samples, points, parts), sine_table(samples), closing)
    return figures(tmp_path)


# USB and LSB at 0 dB, LO at -70 dB
TONE = [(3, 0, 0.3), (-3, 0, 1.1), (0, -70, 0.0)]


# One spur
@pytest.mark.parametrize("closing", [True, False])
def test_one_spur(tmp_path, closing):
    values = single(tmp_path, TONE + [(5, -50, 0.7), (-7, -63, 2.0)], closing=closing)
    assert values["sfdr_dbc"] == pytest.approx(50, abs=0.1)
    assert values["lo_feedthrough_dbc"] == pytest.approx(-70, abs=0.1)
    assert values["usb_v"] == pytest.approx(1, rel=1e-3)


# Worst of two spurs, either one first in frequency, far from and next to the tone
@pytest.mark.parametrize("first, second", [(-44, -51), (-51, -44)])
@pytest.mark.parametrize("low, high", [(-9, 6), (2, 4)])
def test_worst_spur(tmp_path, first, second, low, high):
    values = single(tmp_path, TONE + [(low, first, 0.2), (high, second, 2.5)])
    assert values["sfdr_dbc"] == pytest.approx(44, abs=0.1)


# Window edges at LO +/- Fs/2, which is 16 bins for 32 samples
@pytest.mark.parametrize("inside, outside", [(16, 17), (-16, -17)])
def test_window_edge(tmp_path, inside, outside):
    values = single(tmp_path, TONE + [(inside, -41, 0.4), (outside, -20, 1.3), (-outside, -20, 0.1), (3, -55, 0)])
    assert values["sfdr_dbc"] == pytest.approx(41, abs=0.1)


# A tone on the lower sideband alone must not read as a good SFDR
def test_lower_sideband_only(tmp_path):
    values = single(tmp_path, [(-3, 0, 0.3), (0, -70, 0), (5, -50, 0.7)])
    assert values["sfdr_dbc"] < -100
    assert values["lo_feedthrough_dbc"] > 100


# LO feedthrough
@pytest.mark.parametrize("level", [-43, -18])
def test_lo_feedthrough(tmp_path, level):
    values = single(tmp_path, [(3, 0, 0.3), (-3, 0, 1.1), (0, level, 0.9), (4, -60, 0)])
    assert values["lo_feedthrough_dbc"] == pytest.approx(level, abs=0.1)
    assert values["lo_feedthrough_dbc"] < 0
    assert values["sfdr_dbc"] == pytest.approx(60, abs=0.1)


# Broken inputs
def short_record(folder):
    write_bench(folder, lines(32, 2 * 32 * 15, TONE), sine_table())


def garbled_line(folder):
    text = (folder / "record.txt").read_text().splitlines()
    text[100] = text[100][:5] + "x" + text[100][6:]
    (folder / "record.txt").write_text("\n".join(text) + "\n")


def replace_line(name, number, line):
    def change(folder):
        text = (folder / name).read_text().splitlines()
        text[number] = line
        (folder / name).write_text("\n".join(text) + "\n")
    return change


def drop_lines(name, count):
    def change(folder):
        text = (folder / name).read_text().splitlines()
        (folder / name).write_text("\n".join(text[:-count]) + "\n")
    return change


def uneven_step(folder):
    text = (folder / "record.txt").read_text().splitlines()
    time, value = text[300].split()
    text[300] = "% .12e\t%s" % (float(time) + 1e-15, value)
    (folder / "record.txt").write_text("\n".join(text) + "\n")


BROKEN = {
    "missing_record": lambda folder: (folder / "record.txt").unlink(),
    "empty_record": lambda folder: (folder / "record.txt").write_text(""),
    "short_record": short_record,
    "cut_record": drop_lines("record.txt", 40),
    "garbled_line": garbled_line,
    "three_columns": replace_line("record.txt", 7, " 1.2345e-06 0.5 0.5"),
    "one_column": replace_line("record.txt", 7, " 1.2345e-06"),
    "nan_value": replace_line("record.txt", 7, " 1.2347e-06 nan"),
    "huge_value": replace_line("record.txt", 7, " 1.2347e-06 1e999"),
    "uneven_step": uneven_step,
    "missing_codes": lambda folder: (folder / "codes.txt").unlink(),
    "short_codes": drop_lines("codes.txt", 1),
    "code_range": replace_line("codes.txt", 3, "256"),
    "code_fraction": replace_line("codes.txt", 3, "12.5"),
    "missing_timing": lambda folder: (folder / "timing.txt").unlink(),
    "empty_timing": lambda folder: (folder / "timing.txt").write_text(""),
    "timing_garbled": replace_line("timing.txt", 0, "clk_rise 0.06x5"),
    "timing_no_value": replace_line("timing.txt", 0, "clk_rise"),
    "timing_two_values": replace_line("timing.txt", 0, "clk_rise 0.0625 0.0625"),
    "timing_other_name": replace_line("timing.txt", 0, "clk_fall 0.5625"),
    "timing_nan": replace_line("timing.txt", 0, "clk_rise nan"),
    "timing_twice": lambda folder: (folder / "timing.txt").write_text("clk_rise 0.0625\nclk_rise 0.0625\n"),
}


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_broken_input(tmp_path, name):
    write_bench(tmp_path, lines(32, 1024, TONE + [(5, -50, 0)]), sine_table())
    BROKEN[name](tmp_path)
    status, output = run(tmp_path)
    assert status == 1
    assert output.startswith("Error: spectrum: ") and len(output.splitlines()) == 1, output
    assert not FIGURE.search(output)


# The testbench echoes its code table on one line
def test_codes_on_one_line(tmp_path):
    write_bench(tmp_path, lines(32, 1024, TONE + [(5, -50, 0)]), sine_table())
    (tmp_path / "codes.txt").write_text(" ".join(str(code) for code in sine_table()) + "\n")
    assert figures(tmp_path)["sfdr_dbc"] == pytest.approx(50, abs=0.1)


@pytest.mark.parametrize("token", ["x12", "256", "-1", "12.5"])
def test_codes_on_one_line_garbled(tmp_path, token):
    write_bench(tmp_path, lines(32, 1024, TONE + [(5, -50, 0)]), sine_table())
    codes = [str(code) for code in sine_table()]
    codes[17] = token
    (tmp_path / "codes.txt").write_text(" ".join(codes) + "\n")
    status, output = run(tmp_path)
    assert status == 1 and output.startswith("Error: spectrum: ") and not FIGURE.search(output), output


# A grid step rounded to six digits stretches the record by parts in 1e7
@pytest.mark.parametrize("stretch, good", [(1.5e-7, True), (-5e-7, True), (2e-6, False), (-2e-6, False)])
def test_record_span(tmp_path, stretch, good):
    write_bench(tmp_path, lines(32, 1024, TONE + [(5, -50, 0)]), sine_table())
    rows = [line.split() for line in (tmp_path / "record.txt").read_text().splitlines()]
    start = float(rows[0][0])
    text = "".join("% .12e\t%s\n" % (start + (float(time) - start) * (1 + stretch), value) for time, value in rows)
    (tmp_path / "record.txt").write_text(text)
    status, output = run(tmp_path)
    if good:
        assert status == 0 and float(dict(FIGURE.findall(output))["sfdr_dbc"]) == pytest.approx(50, abs=0.1), output
    else:
        assert status == 1 and output.startswith("Error: spectrum: "), output


def test_exit_status(tmp_path):
    write_bench(tmp_path, lines(32, 1024, TONE + [(5, -50, 0)]), sine_table())
    status, output = run_program(tmp_path)
    assert status == 0 and float(dict(FIGURE.findall(output))["sfdr_dbc"]) == pytest.approx(50, abs=0.1), output
    drop_lines("codes.txt", 1)(tmp_path)
    status, output = run_program(tmp_path)
    assert status == 1 and output.startswith("Error: spectrum: ") and not FIGURE.search(output), output


# CLK rise from 0 up to just under one sample
@pytest.mark.parametrize("clk_rise, good", [("0", True), ("-0.001", False), ("0.999", True), ("1", False),
                                            ("1e999", False)])
def test_timing_limits(tmp_path, clk_rise, good):
    write_bench(tmp_path, lines(32, 1024, TONE + [(5, -50, 0)]), sine_table(), clk_rise=clk_rise)
    status, output = run(tmp_path)
    if good:
        assert status == 0 and float(dict(FIGURE.findall(output))["sfdr_dbc"]) == pytest.approx(50, abs=0.1), output
    else:
        assert status == 1 and output.startswith("Error: spectrum: ") and not FIGURE.search(output), output


# Bins that share a factor with the record are refused
@pytest.mark.parametrize("options", [["--tone", "16"], ["--tone", "0"], ["--tone", "2"],
                                     ["--tones", "9,11"], ["--twotone", "--tones", "10,11"],
                                     ["--twotone", "--tones", "9,31"], ["--fs", "0"], ["--bogus"]])
def test_bad_option(tmp_path, options):
    write_bench(tmp_path, lines(32, 1024, TONE + [(5, -50, 0)]), sine_table())
    status, output = run(tmp_path, *options)
    assert status == 1 and output.startswith("Error: spectrum: ") and not FIGURE.search(output), output


# The old tables: bin 2 of 32 plays 16 codes twice, and bin 10 of 128 shares a factor 2
@pytest.mark.parametrize("samples, bins, options", [(32, (2,), ["--tone", "2"]),
                                                    (128, (10, 11), ["--twotone", "--tones", "10,11"]),
                                                    (128, (9, 12), ["--twotone", "--tones", "9,12"])])
def test_bins_sharing_a_factor(tmp_path, samples, bins, options):
    parts = [(tone, 0, 0.5) for tone in bins] + [(-tone, 0, 0) for tone in bins] + [(0, -60, 0)]
    write_bench(tmp_path, lines(samples, samples * 128, parts), sine_table(samples, bins, 0))
    status, output = run(tmp_path, *options)
    assert status == 1 and "shares a factor" in output and not FIGURE.search(output), output


# The first and last coherent bins of 32 samples
@pytest.mark.parametrize("tone", [1, 15])
def test_tone_limits(tmp_path, tone):
    parts = [(tone, 0, 0.3), (-tone, 0, 1.1), (0, -70, 0), (5 if tone == 1 else -5, -50, 0.7)]
    write_bench(tmp_path, lines(32, 1024, parts), sine_table(32, (tone,)))
    values = figures(tmp_path, "--tone", str(tone))
    assert values["sfdr_dbc"] == pytest.approx(50, abs=0.1)


# Hand calculation of the ideal record
def hand_levels(codes, clk_rise):
    """Magnitude at LO + k for k in -N/2..N/2 from the plain N-point DFT of 2c - 255.

    The hold is a pulse of one sample period starting at the CLK rise, and
    the LO has a component 2/(j pi q) at every odd multiple q of 2 Fs, so
    bin k of the DFT lands at LO + k as a sum over q of these factors."""
    samples = len(codes)
    dft = np.fft.fft(2 * codes - 255) / samples
    q = np.arange(-1999, 2000, 2)
    levels = {}
    for offset in range(-samples // 2, samples // 2 + 1):
        harmonic = offset + 2 * samples * (1 - q)
        hold = np.exp(-1j * np.pi * harmonic * (1 + 2 * clk_rise) / samples) * np.sinc(harmonic / samples)
        levels[offset] = abs(dft[offset % samples] * np.sum(2 / (1j * np.pi * q) * hold))
    return levels


def hand_sfdr(codes, tone, clk_rise):
    levels = hand_levels(codes, clk_rise)
    return 20 * np.log10(levels[tone] / max(level for offset, level in levels.items() if offset not in (0, tone, -tone)))


def hand_im3(codes, low, high, clk_rise):
    levels = hand_levels(codes, clk_rise)
    return 20 * np.log10(max(levels[2 * low - high], levels[2 * high - low]) / min(levels[low], levels[high]))


def test_bench_tables():
    tran = bench_table("tran.sch")
    assert list(tran) == list(sine_table(32, (3,), 28))
    assert tran.min() == 0 and tran.max() == 255
    twotone = bench_table("twotone.sch")
    assert list(twotone) == list(sine_table(128, (9, 11), 15))

    # exactly mid-scale, so the ideal LO bin is empty
    for table in (tran, twotone, sine_table(256, (19,), 22), sine_table(256, (19, 21), 1)):
        assert 2 * table.sum() == 255 * len(table)
        assert hand_levels(table, CLK_RISE)[0] < 1e-9


# The ideal record has nothing on the LO bin, which the script refuses as a
# reference, so a line far below every spur is put there.
LO_LINE = [(0, -100, 0)]


@pytest.mark.parametrize("clk_rise", [0, CLK_RISE, 0.1, 0.5625])
def test_ideal_sfdr(tmp_path, clk_rise):
    codes = bench_table("tran.sch")
    expected = hand_sfdr(codes, 3, clk_rise)
    write_bench(tmp_path, ideal(codes, 4096, clk_rise) + lines(32, 4096, LO_LINE), codes, clk_rise=repr(clk_rise))
    values = figures(tmp_path)
    assert values["sfdr_ideal_dbc"] == pytest.approx(expected, abs=0.01)
    if clk_rise in (0, CLK_RISE):
        assert values["sfdr_dbc"] == pytest.approx(expected, abs=0.01)


def test_ideal_figures_by_hand():
    codes = bench_table("tran.sch")

    # The bench's table: 58.22 dB in the plain DFT, 60.01 dB with the CLK
    # rising Ts/16 into each sample and 58.51 dB with the data aligned to
    # the LO edges. Half a sample later is one LO period, which gives the
    # same spectrum, so the falling edge cannot be told from the rising one.
    plain = np.abs(np.fft.fft(2 * codes - 255))
    assert 20 * np.log10(plain[3] / np.delete(plain, [0, 3, 29]).max()) == pytest.approx(58.22, abs=0.01)
    assert hand_sfdr(codes, 3, CLK_RISE) == pytest.approx(60.01, abs=0.01)
    assert hand_sfdr(codes, 3, 0) == pytest.approx(58.51, abs=0.01)
    assert hand_sfdr(codes, 3, CLK_RISE + 0.5) == pytest.approx(60.01, abs=0.01)

    # The plan's figures (about 54.3 dB at bin 3 of 32, 60 dB at bin 19 of
    # 256) are those of phase-0 tables with the data aligned to the LO edges.
    # Those tables sit off mid-scale, and with the bench's timing they give
    # 55.57 dB and 60.33 dB. Our tables give 60.01 dB and 64.22 dB.
    for samples, tone, offset, plan, timed, ours in ((32, 3, 28, 54.30, 55.57, 60.01),
                                                     (256, 19, 22, 59.95, 60.33, 64.22)):
        index = np.arange(samples)
        phase_zero = np.floor(127.5 + 127.5 * np.sin(2 * np.pi * tone * index / samples) + 0.5 + 1e-9).astype(np.int64)
        assert 2 * phase_zero.sum() > 255 * samples
        assert hand_sfdr(phase_zero, tone, 0) == pytest.approx(plan, abs=0.01)
        assert hand_sfdr(phase_zero, tone, CLK_RISE) == pytest.approx(timed, abs=0.01)
        assert hand_sfdr(sine_table(samples, (tone,), offset), tone, CLK_RISE) == pytest.approx(ours, abs=0.01)


# A 256-sample record on the bench's grid, as make records256 reads it
def test_ideal_256(tmp_path):
    codes = sine_table(256, (19,), 22)
    write_bench(tmp_path, ideal(codes, 256 * 128) + lines(256, 256 * 128, LO_LINE), codes)
    values = figures(tmp_path, "--samples", "256", "--tone", "19")
    assert values["sfdr_ideal_dbc"] == pytest.approx(hand_sfdr(codes, 19, CLK_RISE), abs=0.01)
    assert values["sfdr_ideal_dbc"] == pytest.approx(64.22, abs=0.01)


# Two tones
TWO_TONES = [(9, 0, 0.2), (11, -0.5, 1.0), (-9, 0, 0.5), (-11, -0.5, 2.0), (0, -50, 0), (20, -35, 0.3)]


@pytest.mark.parametrize("lower, upper", [(-61, -67), (-67, -61)])
def test_two_tone(tmp_path, lower, upper):
    codes = bench_table("twotone.sch")
    record = lines(128, 4096, TWO_TONES + [(7, lower, 0.4), (13, upper, 1.7), (-7, -30, 0), (-13, -30, 0)])
    write_bench(tmp_path, record, codes)
    values = figures(tmp_path, "--twotone")
    assert set(values) == {"im3_dbc", "im3_ideal_dbc"}
    assert values["im3_dbc"] == pytest.approx(-60.5, abs=0.1)

    expected = hand_im3(codes, 9, 11, CLK_RISE)
    assert expected == pytest.approx(-66.72, abs=0.01)
    assert values["im3_ideal_dbc"] == pytest.approx(expected, abs=0.01)


def test_two_tone_256(tmp_path):
    codes = sine_table(256, (19, 21), 1)
    write_bench(tmp_path, ideal(codes, 256 * 128), codes)
    values = figures(tmp_path, "--samples", "256", "--twotone", "--tones", "19,21")
    assert values["im3_ideal_dbc"] == pytest.approx(hand_im3(codes, 19, 21, CLK_RISE), abs=0.01)
    assert values["im3_dbc"] == pytest.approx(values["im3_ideal_dbc"], abs=0.01)


# CACE hook, with the code column on the record grid
def hook_columns():
    codes = bench_table("tran.sch")
    points = 1024
    values = ideal(codes, points) * 1e-3 + lines(32, points, [(5, -40, 0.2)]) * 0.2
    index = np.arange(points + 1)
    return {"time": list(START + 32 / FS / points * index),
            "vdiff": list(np.append(values, values[0])),
            "code": [float(codes[i * 32 // points]) for i in index[:-1]] + [float(codes[0])]}


def test_postprocess():
    result = spectrum.postprocess(hook_columns(), {"temperature": 27, "clk_rise": 0.0625})
    assert set(result) == {"sfdr_dbc", "sfdr_ideal_dbc", "lo_feedthrough_dbc", "usb_v"}
    assert all(len(value) == 1 for value in result.values())
    assert result["sfdr_ideal_dbc"][0] == pytest.approx(hand_sfdr(bench_table("tran.sch"), 3, CLK_RISE), abs=0.02)
    assert result["sfdr_dbc"][0] < 45


@pytest.mark.parametrize("change", ["no_code", "no_clk_rise", "clk_rise_text", "clk_rise_one"])
def test_postprocess_broken(change):
    columns = hook_columns()
    conditions = {"clk_rise": 0.0625}
    if change == "no_code":
        del columns["code"]
    elif change == "no_clk_rise":
        del conditions["clk_rise"]
    elif change == "clk_rise_text":
        conditions["clk_rise"] = "1/16"
    else:
        conditions["clk_rise"] = 1.0
    with pytest.raises(spectrum.SpectrumError):
        spectrum.postprocess(columns, conditions)
