#!/usr/bin/env python3
# Spectrum figures of the mixing DAC from one coherent output record

import argparse
import math
import os
import re
import sys

import numpy as np

FS = 196e6
POINTS_PER_LO = 16
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
INTEGER = re.compile(r"[+-]?\d+")


class SpectrumError(Exception):
    pass


class Arguments(argparse.ArgumentParser):
    def error(self, message):
        raise SpectrumError(message)


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SpectrumError("cannot read %s (%s)" % (path, getattr(error, "strerror", None) or error))


def read_record(path):
    rows = []
    for number, line in enumerate(read_lines(path), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or not all(NUMBER.fullmatch(field) for field in fields):
            raise SpectrumError("%s line %d is not one time and one value: %r" % (path, number, line.strip()[:60]))
        rows.append([float(field) for field in fields])
    if not rows:
        raise SpectrumError("%s holds no points" % path)
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SpectrumError("%s holds a number out of range" % path)
    return table[:, 0], table[:, 1]


def read_codes(path, samples):
    codes = []
    for number, line in enumerate(read_lines(path), 1):
        for token in line.split():
            if not INTEGER.fullmatch(token) or not 0 <= int(token) <= 255:
                raise SpectrumError("%s line %d holds %r, which is not a code from 0 to 255" % (path, number, token[:60]))
            codes.append(int(token))
    if len(codes) != samples:
        raise SpectrumError("%s holds %d codes for a %d-sample record" % (path, len(codes), samples))
    return np.array(codes, dtype=np.int64)


def one_record(times, values, fs, samples):
    """Times and values of exactly one record, with the closing point of a periodic grid dropped."""
    period = samples / fs
    if len(times) < 2:
        raise SpectrumError("record has %d point" % len(times))
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise SpectrumError("record holds a number out of range")
    steps = np.diff(times)
    step = steps.mean()
    if steps.min() <= 0:
        raise SpectrumError("record time does not increase at point %d" % (int(np.argmin(steps)) + 2))
    if (steps.max() - steps.min()) / step >= 1e-6:
        raise SpectrumError("record step is not uniform (%.9g to %.9g ps)" % (steps.min() * 1e12, steps.max() * 1e12))

    # ngspice passes the grid step to linearize with six digits, so a long
    # record may end a fraction of a picosecond off the exact period.
    tolerance = 1e-6 * period
    span = times[-1] - times[0]
    if abs(span - period) <= tolerance:
        times, values = times[:-1], values[:-1]
    elif abs(span + step - period) > tolerance:
        raise SpectrumError("record spans %.6g ns in steps of %.6g ps, not one %d-sample record of %.6g ns"
                            % (span * 1e9, step * 1e12, samples, period * 1e9))

    needed = 2 * samples * POINTS_PER_LO
    if len(values) < needed:
        raise SpectrumError("record has %d points, %d are needed for %d per LO period"
                            % (len(values), needed, POINTS_PER_LO))
    return times, values


def read_timing(path):
    """The CLK rise within each sample, as a fraction of the sample period after the LOP rise."""
    rows = [line.split() for line in read_lines(path) if line.strip()]
    if len(rows) != 1 or len(rows[0]) != 2 or rows[0][0] != "clk_rise" or not NUMBER.fullmatch(rows[0][1]):
        raise SpectrumError("%s must hold one line 'clk_rise FRACTION'" % path)
    return check_clock(float(rows[0][1]))


def check_clock(clk_rise):
    if not 0 <= clk_rise < 1:
        raise SpectrumError("CLK rise at %g of a sample must lie from 0 to just under 1" % clk_rise)
    return clk_rise


def ideal_record(codes, points, clk_rise):
    """(2c - 255) held from each CLK rise, times a +/-1 LO at 2 Fs whose LOP rises at each sample start."""
    samples = len(codes)
    index = np.arange(points, dtype=np.int64)
    # the latches pass the new code on the CLK rise, so the previous code is held until then
    held = 2 * codes[np.floor((index * samples - clk_rise * points) / points).astype(np.int64) % samples] - 255
    lo = np.where(index * 4 * samples // points % 2 == 0, 1.0, -1.0)
    return held * lo


def magnitudes(values):
    return np.abs(np.fft.rfft(values)) / len(values)


def ratio_db(level, reference, what):
    if level == 0 or reference == 0:
        raise SpectrumError("%s is exactly zero" % what)
    return 20 * math.log10(level / reference)


def check_bins(samples, tone, tones):
    half = samples // 2
    if tones is None:
        if not 1 <= tone < half:
            raise SpectrumError("tone bin %d is outside 1 to %d" % (tone, half - 1))
        tones = (tone,)
    else:
        low, high = tones
        if low == high or not (1 <= low < half and 1 <= high < half):
            raise SpectrumError("tone bins %d and %d must differ and lie in 1 to %d" % (low, high, half - 1))
    # a bin sharing a factor with the record repeats a shorter record
    for number in tones:
        if math.gcd(number, samples) != 1:
            raise SpectrumError("tone bin %d shares a factor with the %d-sample record" % (number, samples))
    if len(tones) == 1:
        return
    for product in (2 * low - high, 2 * high - low):
        if not 1 <= product <= half:
            raise SpectrumError("IM3 product of bins %d and %d at baseband bin %d is outside 1 to %d"
                                % (low, high, product, half))


def single_tone(spectrum, samples, tone, name):
    lo = 2 * samples
    usb = spectrum[lo + tone]
    if usb == 0:
        raise SpectrumError("upper sideband of the %s record is exactly zero" % name)
    window = [m for m in range(lo - samples // 2, lo + samples // 2 + 1) if m not in (lo, lo - tone, lo + tone)]
    spur = spectrum[window].max()
    return usb, ratio_db(usb, spur, "largest spur of the %s record" % name)


def two_tone(spectrum, samples, tones, name):
    lo = 2 * samples
    low, high = tones
    product = max(spectrum[lo + 2 * low - high], spectrum[lo + 2 * high - low])
    tone = min(spectrum[lo + low], spectrum[lo + high])
    return ratio_db(product, tone, "upper sideband of a tone in the %s record" % name)


def measure(times, values, codes, clk_rise, fs=FS, samples=32, tone=3, tones=None):
    """Figures of one record against the ideal record of its codes; tones selects the two-tone figures."""
    check_bins(samples, tone, tones)
    check_clock(clk_rise)
    if len(codes) != samples:
        raise SpectrumError("%d codes for a %d-sample record" % (len(codes), samples))
    times, values = one_record(np.asarray(times, float), np.asarray(values, float), fs, samples)
    measured = magnitudes(values)
    ideal = magnitudes(ideal_record(np.asarray(codes, dtype=np.int64), len(values), clk_rise))

    if tones is not None:
        return {"im3_dbc": two_tone(measured, samples, tones, "measured"),
                "im3_ideal_dbc": two_tone(ideal, samples, tones, "ideal")}

    usb, sfdr = single_tone(measured, samples, tone, "measured")
    return {"sfdr_dbc": sfdr,
            "sfdr_ideal_dbc": single_tone(ideal, samples, tone, "ideal")[1],
            "lo_feedthrough_dbc": ratio_db(measured[2 * samples], usb, "LO bin of the measured record"),
            "usb_v": 2 * float(usb)}


def parse_tones(text):
    fields = text.split(",")
    if len(fields) != 2 or not all(INTEGER.fullmatch(field.strip()) for field in fields):
        raise SpectrumError("--tones wants two bins such as 9,11, not %r" % text)
    return tuple(int(field) for field in fields)


def postprocess(results, conditions):
    """CACE hook: the time and vdiff columns, and the code column read in the middle of each sample.

    The condition clk_rise (the CLK rise as a fraction of a sample) is
    required. fs, samples, tone and tones override the defaults, and tones
    (such as "9,11") selects the two-tone figures."""
    for column in ("time", "vdiff", "code"):
        if column not in results:
            raise SpectrumError("no %s column in the simulation results" % column)
    tones = conditions.get("tones")
    if tones is not None and not isinstance(tones, (list, tuple)):
        tones = parse_tones(str(tones))
    if "clk_rise" not in conditions:
        raise SpectrumError("no clk_rise condition")
    try:
        clk_rise = float(conditions["clk_rise"])
    except (TypeError, ValueError):
        raise SpectrumError("clk_rise condition %r is not a number" % (conditions["clk_rise"],))
    fs = float(conditions.get("fs", FS))
    samples = int(conditions.get("samples", 32 if tones is None else 128))
    tone = int(conditions.get("tone", 3))

    times = np.asarray(results["time"], float)
    values = np.asarray(results["vdiff"], float)
    column = np.asarray(results["code"], float)
    if not len(times) == len(values) == len(column):
        raise SpectrumError("time, vdiff and code columns differ in length")
    times, values = one_record(times, values, fs, samples)
    middles = column[(2 * np.arange(samples) + 1) * len(values) // (2 * samples)]
    codes = np.rint(middles)
    if np.any(np.abs(middles - codes) > 0.01) or codes.min() < 0 or codes.max() > 255:
        raise SpectrumError("code column is not a code from 0 to 255 in the middle of every sample")

    figures = measure(times, values, codes.astype(np.int64), clk_rise, fs, samples, tone, tones)
    return {name: [value] for name, value in figures.items()}


def run(argv):
    parser = Arguments(description="Spectrum figures of one mixing DAC record")
    parser.add_argument("--fs", type=float, default=FS, help="sample rate in Hz")
    parser.add_argument("--samples", type=int, help="record length in samples (32, or 128 with --twotone)")
    parser.add_argument("--tone", type=int, help="bin of the single tone (3)")
    parser.add_argument("--twotone", action="store_true", help="print the IM3 figures")
    parser.add_argument("--tones", help="bins of the two tones (9,11)")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or ".")
    parser.add_argument("--record", default="record.txt")
    parser.add_argument("--codes", default="codes.txt")
    parser.add_argument("--timing", default="timing.txt")
    options = parser.parse_args(argv)

    if options.twotone and options.tone is not None:
        raise SpectrumError("--tone is for the single tone, use --tones with --twotone")
    if options.tones is not None and not options.twotone:
        raise SpectrumError("--tones needs --twotone")
    if not options.fs > 0 or not math.isfinite(options.fs):
        raise SpectrumError("--fs must be a positive frequency")
    tones = parse_tones(options.tones or "9,11") if options.twotone else None
    tone = 3 if options.tone is None else options.tone
    samples = options.samples
    if samples is None:
        samples = 128 if options.twotone else 32
    if samples < 4 or samples % 2:
        raise SpectrumError("--samples must be an even count of 4 or more")

    check_bins(samples, tone, tones)
    times, values = read_record(os.path.join(options.folder, options.record))
    codes = read_codes(os.path.join(options.folder, options.codes), samples)
    clk_rise = read_timing(os.path.join(options.folder, options.timing))
    return measure(times, values, codes, clk_rise, options.fs, samples, tone, tones)


def main(argv=None):
    # Every failure must leave an Error line for signoff, so an unexpected
    # exception prints one too before its traceback.
    try:
        figures = run(argv)
    except SpectrumError as error:
        print("Error: spectrum: %s" % error)
        return 1
    except Exception as error:
        print("Error: spectrum: %s: %s" % (type(error).__name__, error), flush=True)
        raise
    for name, value in figures.items():
        print("%s = %s" % (name, "%.6g" % value if name == "usb_v" else "%.4f" % value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
