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


def sine_table(samples=32, tones=((2, 127.5),)):
    """Codes rounded half up from 127.5 plus sines of the given bins and amplitudes, phase 0."""
    index = np.arange(samples)
    level = 127.5 + sum(amplitude * np.sin(2 * np.pi * tone * index / samples) for tone, amplitude in tones)
    # The small offset keeps sin(2 pi) from rounding sample 16 down to 127
    return np.floor(level + 0.5 + 1e-9).astype(int)


def lines(samples, points, parts):
    """A record made of cosines, each given as (offset from the LO bin, dB against the USB, phase)."""
    index = np.arange(points)
    lo = 2 * samples
    return sum(10 ** (level / 20) * np.cos(2 * np.pi * (lo + offset) * index / points + phase)
               for offset, level, phase in parts)


def ideal(codes, points):
    """The ideal DAC output: 2c - 255 held per sample, times a +/-1 LO at 2 Fs starting high."""
    samples = len(codes)
    index = np.arange(points)
    lo = np.where(index * 4 * samples // points % 2 == 0, 1, -1)
    return (2 * codes[index * samples // points] - 255) * lo


def write_bench(folder, values, codes, closing=True):
    """record.txt in the two-column form of wrdata, 13 digits, and codes.txt."""
    samples = len(codes)
    step = samples / FS / len(values)
    if closing:
        values = np.append(values, values[0])
    times = START + step * np.arange(len(values))
    text = "".join("% .12e\t% .12e\n" % (time, value) for time, value in zip(times, values))
    (folder / "record.txt").write_text(text)
    (folder / "codes.txt").write_text("".join("%d\n" % code for code in codes))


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
TONE = [(2, 0, 0.3), (-2, 0, 1.1), (0, -70, 0.0)]


# One spur
@pytest.mark.parametrize("closing", [True, False])
def test_one_spur(tmp_path, closing):
    values = single(tmp_path, TONE + [(5, -50, 0.7), (-7, -63, 2.0)], closing=closing)
    assert values["sfdr_dbc"] == pytest.approx(50, abs=0.1)
    assert values["lo_feedthrough_dbc"] == pytest.approx(-70, abs=0.1)
    assert values["usb_v"] == pytest.approx(1, rel=1e-3)


# Worst of two spurs, either one first in frequency
@pytest.mark.parametrize("first, second", [(-44, -51), (-51, -44)])
def test_worst_spur(tmp_path, first, second):
    values = single(tmp_path, TONE + [(-9, first, 0.2), (6, second, 2.5)])
    assert values["sfdr_dbc"] == pytest.approx(44, abs=0.1)


# Window edges at LO +/- Fs/2, which is 16 bins for 32 samples
@pytest.mark.parametrize("inside, outside", [(16, 17), (-16, -17)])
def test_window_edge(tmp_path, inside, outside):
    values = single(tmp_path, TONE + [(inside, -41, 0.4), (outside, -20, 1.3), (-outside, -20, 0.1), (3, -55, 0)])
    assert values["sfdr_dbc"] == pytest.approx(41, abs=0.1)


# A tone on the lower sideband alone must not read as a good SFDR
def test_lower_sideband_only(tmp_path):
    values = single(tmp_path, [(-2, 0, 0.3), (0, -70, 0), (5, -50, 0.7)])
    assert values["sfdr_dbc"] < -100
    assert values["lo_feedthrough_dbc"] > 100


# LO feedthrough
@pytest.mark.parametrize("level", [-43, -18])
def test_lo_feedthrough(tmp_path, level):
    values = single(tmp_path, [(2, 0, 0.3), (-2, 0, 1.1), (0, level, 0.9), (4, -60, 0)])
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


@pytest.mark.parametrize("options", [["--tone", "16"], ["--tone", "0"], ["--tones", "10,11"],
                                     ["--twotone", "--tones", "10,30"], ["--fs", "0"], ["--bogus"]])
def test_bad_option(tmp_path, options):
    write_bench(tmp_path, lines(32, 1024, TONE + [(5, -50, 0)]), sine_table())
    status, output = run(tmp_path, *options)
    assert status == 1 and output.startswith("Error: spectrum: ") and not FIGURE.search(output), output


# Hand calculation of the ideal record
def hand_levels(codes):
    """Magnitude at LO + k for k in -N/2..N/2 from the plain N-point DFT of 2c - 255.

    The hold is a pulse of one sample period, and the LO has a component
    2/(j pi q) at every odd multiple q of 2 Fs, so bin k of the DFT lands at
    LO + k as a sum over q of these factors."""
    samples = len(codes)
    dft = np.fft.fft(2 * codes - 255) / samples
    q = np.arange(-1999, 2000, 2)
    levels = {}
    for offset in range(-samples // 2, samples // 2 + 1):
        harmonic = offset + 2 * samples * (1 - q)
        total = np.sum(2 / (1j * np.pi * q) * np.exp(-1j * np.pi * harmonic / samples) * np.sinc(harmonic / samples))
        levels[offset] = abs(dft[offset % samples] * total)
    return levels


def hand_sfdr(codes, tone):
    levels = hand_levels(codes)
    return 20 * np.log10(levels[tone] / max(level for offset, level in levels.items() if offset not in (0, tone, -tone)))


def test_ideal_table(tmp_path):
    codes = sine_table()
    assert codes.min() == 0 and codes.max() == 255
    assert codes[0] == codes[16] == 128

    # The plain DFT gives 52.18 dB. The hold and the LO harmonics leave the
    # worst spur 0.81 dB lower against the USB.
    plain = np.abs(np.fft.fft(2 * codes - 255))
    assert 20 * np.log10(plain[2] / np.delete(plain, [0, 2, 30]).max()) == pytest.approx(52.18, abs=0.01)
    expected = hand_sfdr(codes, 2)
    assert expected == pytest.approx(52.99, abs=0.01)

    write_bench(tmp_path, ideal(codes, 4096), codes)
    values = figures(tmp_path)
    assert values["sfdr_ideal_dbc"] == pytest.approx(expected, abs=0.01)
    assert values["sfdr_dbc"] == pytest.approx(expected, abs=0.01)


# Two tones
TWO_TONES = [(10, 0, 0.2), (11, -0.5, 1.0), (-10, 0, 0.5), (-11, -0.5, 2.0), (0, -50, 0), (20, -35, 0.3)]


@pytest.mark.parametrize("lower, upper", [(-61, -67), (-67, -61)])
def test_two_tone(tmp_path, lower, upper):
    codes = sine_table(128, ((10, 63.75), (11, 63.75)))
    record = lines(128, 4096, TWO_TONES + [(9, lower, 0.4), (12, upper, 1.7), (-9, -30, 0), (-12, -30, 0)])
    write_bench(tmp_path, record, codes)
    values = figures(tmp_path, "--twotone")
    assert set(values) == {"im3_dbc", "im3_ideal_dbc"}
    assert values["im3_dbc"] == pytest.approx(-60.5, abs=0.1)

    levels = hand_levels(codes)
    expected = 20 * np.log10(max(levels[9], levels[12]) / min(levels[10], levels[11]))
    assert expected == pytest.approx(-68.5, abs=0.1)
    assert values["im3_ideal_dbc"] == pytest.approx(expected, abs=0.05)


# CACE hook, with the code column on the record grid
def test_postprocess():
    codes = sine_table()
    points = 1024
    values = ideal(codes, points) * 1e-3 + lines(32, points, [(5, -40, 0.2)]) * 0.2
    index = np.arange(points + 1)
    columns = {"time": list(START + 32 / FS / points * index),
               "vdiff": list(np.append(values, values[0])),
               "code": [float(codes[i * 32 // points]) for i in index[:-1]] + [float(codes[0])]}
    result = spectrum.postprocess(columns, {"temperature": 27})
    assert set(result) == {"sfdr_dbc", "sfdr_ideal_dbc", "lo_feedthrough_dbc", "usb_v"}
    assert all(len(value) == 1 for value in result.values())
    assert result["sfdr_ideal_dbc"][0] == pytest.approx(53.01, abs=0.01)
    assert result["sfdr_dbc"][0] < 45

    del columns["code"]
    with pytest.raises(spectrum.SpectrumError):
        spectrum.postprocess(columns, {})
