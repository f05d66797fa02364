# The dc testbench's INL, DNL, full-scale and carry arithmetic, on a stand-in
# block whose cell currents are chosen here and worked out by hand

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kit import header

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "build" / "xschem" / "dc.spice"
UNIT = 15.625e-6
WEIGHTS = [1, 2, 4, 8] + [16] * 15
PORTS = ["B[%d]" % bit for bit in range(4)] + ["T[%d]" % index for index in range(15)]


def standin(units, extra=""):
    """A mixdac of ideal cells: cell k steers units[k] unit currents to OUTP when its input is high."""
    lines = [".subckt mixdac OUTP OUTN B[3] B[2] B[1] B[0] " + " ".join("T[%d]" % k for k in range(14, -1, -1))
             + " CLK LOP LON IREF VDDA VDD VSS"]
    for index, (port, weight) in enumerate(zip(PORTS, units)):
        gain = weight * UNIT / 1.8
        lines.append("Gp%d OUTP VSS %s VSS %.12g" % (index, port, gain))
        lines.append("Gn%d OUTN VSS VDD %s %.12g" % (index, port, gain))
    lines += ["Edp xt7.dp VSS T[7] VSS 1", "Edn xt7.dn VSS VDD T[7] 1",
              "Riref IREF VSS 8k", "Rvbc vbc VSS 1meg", "Rvc vc VSS 1meg", extra, ".ends mixdac"]
    return "\n".join(lines) + "\n"


def run(tmp_path, block, temp=27, monitor=0.9):
    """Run the exported bench with the stand-in in place of mixdac; returns the printed figures.

    The process monitor becomes a resistor that sits at the given voltage, so
    that both sweeps of the bench can be chosen without the kit's models. A
    monitor of None leaves the bench without one."""
    assert DECK.exists(), "no exported %s; run make schematics first" % DECK
    text = DECK.read_text()
    replacement = "" if monitor is None else "Rmon monitor 0 %g" % (monitor / 100e-6)
    text, count = re.subn(r"^XMmon monitor .*(\n\+.*)*$", replacement, text, flags=re.M)
    assert count == 1, "no process monitor in %s" % DECK
    start = re.search(r"^\.subckt mixdac .*$", text, re.M)
    assert start, "no .subckt mixdac in %s" % DECK
    end = re.search(r"^\.ends\b.*$", text[start.end():], re.M)
    title, rest = text[:start.start()].split("\n", 1)
    # The stand-in's B-source converges loosely at the first point under the
    # default tolerance, so the arithmetic is tested at a tight one.
    deck = title + "\n.param vdd=1.8 vdda=3.3\n.temp %g\n.option reltol=1e-6\n" % temp + rest + block + text[start.end() + end.end():]
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset numdgt=10\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    errors = [line for line in log.splitlines() if re.search(r"(^|[^a-z_])error", line, re.I)]
    values = {}
    for name, value in re.findall(r"^([a-z][a-z0-9_]*) = (\S+)", log, re.M):
        values[name] = value
    # every plain operating point ends with a plot of one row
    values["operating_points"] = str(log.count("No. of Data Rows : 1\n"))
    return result.returncode, errors, values


def numbers(values):
    return {name: float(value) for name, value in values.items()}


def expected_inl(units):
    """Worst INL against the line through codes 0 and 255, and its code, from the unit counts."""
    total = sum(units)
    worst, where = 0.0, 0
    for code in range(256):
        level = sum(units[bit] for bit in range(4) if code >> bit & 1) + sum(units[4:4 + code // 16])
        inl = level * 255 / total - code
        if abs(inl) > abs(worst):
            worst, where = inl, code
    return worst, where


# The plain sweep, and the one carried down from 27 C that the fast cold
# corner gets: below 0 C with the monitor under 0.8 V
CORNERS = [(27, 0.9), (125, 0.7), (0, 0.75), (-1, 0.801), (-40, 0.85), (-1, 0.799), (-40, 0.75)]


def carried(temp, monitor):
    return temp < 0 and monitor < 0.8


@pytest.mark.parametrize("temp, monitor", CORNERS)
def test_ideal_cells(tmp_path, temp, monitor):
    status, errors, values = run(tmp_path, standin(WEIGHTS), temp, monitor)
    assert status == 0 and not errors, errors
    figures = numbers(values)
    assert figures["ifs_ma"] == pytest.approx(255 * UNIT * 1e3, rel=1e-6)
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["inl_pass"] == 1
    assert figures["carry_error_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["dp_code0"] == pytest.approx(0, abs=1e-9)
    assert figures["dn_code0"] == pytest.approx(1.8, abs=1e-9)
    assert figures["dp_code255"] == pytest.approx(1.8, abs=1e-9)
    assert figures["cold_sweep"] == carried(temp, monitor)
    if carried(temp, monitor):
        assert figures["op_check_lsb"] == pytest.approx(0, abs=1e-6)
    else:
        assert "op_check_lsb" not in figures


# Two plain operating points cost about a sixth of a nominal run at tt, so
# the bench solves one only to read the monitor below 0 C, and a second one
# after a carried sweep
@pytest.mark.parametrize("temp, monitor", CORNERS)
def test_operating_points_only_where_needed(tmp_path, temp, monitor):
    status, errors, values = run(tmp_path, standin(WEIGHTS), temp, monitor)
    assert status == 0 and not errors, errors
    expected = 2 if carried(temp, monitor) else 1 if temp < 0 else 0
    assert int(values["operating_points"]) == expected


# ngspice stops on the missing vector (it crashed with signal 11 in a trial)
def test_cold_corner_without_monitor_fails(tmp_path):
    status, errors, values = run(tmp_path, standin(WEIGHTS), -40, None)
    assert status != 0 or errors
    assert "ifs_ma" not in values


# A node X with two solutions at -40 C and one at 27 C: the carried sweep
# follows the upper one down, while the plain operating point from 0 V lands
# on the lower one. Between them X sits at 0.5 + u and 0.5 - u, where
# tanh(4 u) = u, and a current of gain * v(X) into OUTP moves code 0 by
# 2 u gain. One LSB of the stand-in is 2 units, 31.25 uA.
def bistable(gain):
    return "\n".join(["Bx VSS x I = tanh(4 * (v(x) - 0.5)) + 2 * (temper + 40) / 67",
                      "Rx x xr 1", "Vxr xr VSS 0.5", "Bk OUTP VSS I = %.9g * v(x)" % gain])


def branch():
    u = 1.0
    for _ in range(50):
        u -= (math.tanh(4 * u) - u) / (4 / math.cosh(4 * u) ** 2 - 1)
    return u


@pytest.mark.parametrize("check, valid", [(0.0101, False), (0.0099, True)])
def test_carried_sweep_off_the_operating_point(tmp_path, check, valid):
    gain = check * 2 * UNIT / (2 * branch())
    status, errors, values = run(tmp_path, standin(WEIGHTS, bistable(gain)), -40, 0.75)
    assert status == 0 and not errors, errors
    assert float(values["op_check_lsb"]) == pytest.approx(check, rel=1e-4)
    if valid:
        figures = numbers(values)
        assert figures["inl_lsb"] == pytest.approx(0, abs=1e-6)
        assert figures["inl_pass"] == 1
        assert figures["carry_error_lsb"] == pytest.approx(0, abs=1e-6)
    else:
        for name in ("ifs_ma", "inl_lsb", "inl_pass", "dnl_lsb", "carry_error_lsb"):
            assert values[name] == "invalid", name


# The same node away from the cold corner changes nothing: no plain
# operating point runs and the figures stand
def test_bistable_node_on_the_plain_sweep(tmp_path):
    status, errors, values = run(tmp_path, standin(WEIGHTS, bistable(1e-6)), 27, 0.9)
    assert status == 0 and not errors, errors
    assert "op_check_lsb" not in values
    assert float(values["inl_lsb"]) == pytest.approx(0, abs=1e-6)


# T[0] carries 16 + e units. By hand, codes 16 to 255 then sit e (255 - c) / (255 + e)
# LSB high, worst at code 16: e = 0.54 gives 0.5050 LSB (fails), e = 0.53 gives 0.4957.
# The step from code 15 to 16 is 1 + e units, a DNL of 254 e / (255 + e).
@pytest.mark.parametrize("excess, inl, passed", [(0.54, 0.54 * 239 / 255.54, 0), (0.53, 0.53 * 239 / 255.53, 1)])
@pytest.mark.parametrize("temp, monitor", [(27, 0.9), (-40, 0.75)])
def test_inl_just_past_and_under_the_limit(tmp_path, excess, inl, passed, temp, monitor):
    units = list(WEIGHTS)
    units[4] += excess
    status, errors, values = run(tmp_path, standin(units), temp, monitor)
    assert status == 0 and not errors, errors
    figures = numbers(values)
    assert figures["inl_lsb"] == pytest.approx(inl, abs=1e-6)
    assert figures["inl_worst"] == pytest.approx(inl, abs=1e-6)
    assert figures["inl_code"] == 16
    assert figures["inl_pass"] == passed
    assert figures["dnl_lsb"] == pytest.approx(254 * excess / (255 + excess), abs=1e-6)
    assert figures["dnl_code"] == 16
    assert figures["ifs_ma"] == pytest.approx((255 + excess) * UNIT * 1e3, rel=1e-6)


# A positive and a negative excursion of different size, in both orders
@pytest.mark.parametrize("first, seventh", [(0.6, -0.3), (-0.6, 0.3), (0.3, -0.6), (-0.3, 0.6)])
def test_worst_code_in_both_orders(tmp_path, first, seventh):
    units = list(WEIGHTS)
    units[4] += first
    units[11] += seventh
    worst, where = expected_inl(units)
    status, errors, values = run(tmp_path, standin(units))
    assert status == 0 and not errors, errors
    figures = numbers(values)
    assert figures["inl_worst"] == pytest.approx(worst, abs=1e-6)
    assert figures["inl_lsb"] == pytest.approx(abs(worst), abs=1e-6)
    assert figures["inl_code"] == where


# 3.2 uA that flows only with T[7] on and B[3] off reaches code 128 alone, so the
# loop misses it: 3.2 / 31.25 = 0.1024 LSB, just past the 0.1 LSB limit
def test_carry_catches_an_interaction(tmp_path):
    extra = "\n".join(["Et7 t7 VSS T[7] VSS 1", "Eb3 b3 VSS B[3] VSS 1",
                       "Bx OUTP VSS I = 3.2u * v(t7) / 1.8 * (1 - v(b3) / 1.8)"])
    status, errors, values = run(tmp_path, standin(WEIGHTS, extra))
    assert status == 0 and not errors, errors
    assert float(values["carry_error_lsb"]) == pytest.approx(0.1024, abs=1e-5)


@pytest.mark.parametrize("units", [[0] * 19, [-weight for weight in WEIGHTS]], ids=["no current", "outputs swapped"])
def test_broken_walk_prints_no_figure(tmp_path, units):
    status, errors, values = run(tmp_path, standin(units))
    for name in ("ifs_ma", "inl_lsb", "inl_pass", "dnl_lsb", "carry_error_lsb"):
        assert values[name] == "invalid", name


def test_missing_probe_fails(tmp_path):
    block = standin(WEIGHTS).replace("Edp xt7.dp VSS T[7] VSS 1\n", "")
    status, errors, values = run(tmp_path, block)
    # an ngspice error voids the whole run in the sign-off
    assert any("xdut.xt7.dp" in line for line in errors), errors


# Why the fast cold corner needs the carried sweep: one nfet_01v8 of W = 2
# and L = 0.15, fully on with nothing else on its drain, in the kit's ff
# corner. At -40 C Newton does not converge from scratch, so the operating
# point falls back to gmin stepping, and so do the first three points of a
# sweep of an unrelated source, while their starting points still hold the
# fallback's history. At 27 C, or carried down from 27 C in eight steps,
# nothing falls back.
def lone_nfet(tmp_path, temp, sweep):
    control = "\n".join([".control", "op", "set ngbehavior=a", "circbyline * compatibility reset",
                          "circbyline R0 n0 0 1", "circbyline .end", "setcirc 2", sweep, ".endc"])
    deck = "\n".join(["* lone nfet_01v8 at ff", header("ff"), ".temp %g" % temp, ".option klu",
                       "Vg g 0 1.8", "Vs s 0 0", "Rs s 0 1k",
                       "XN d g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
                       " nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1", control, ".end", ""])
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and "Data Rows" in log, log[-2000:]
    return log.count("Starting dynamic gmin stepping")


@pytest.mark.parametrize("temp, sweep, fallbacks", [
    (-40, "dc vs 0 0.4 0.1", 1 + 3),
    (27, "dc vs 0 0.4 0.1", 0),
    (27, "dc temp 27 -40 -8.375 vs 0 0.4 0.1", 0)])
def test_kit_nfet_at_ff_cold(tmp_path, temp, sweep, fallbacks):
    assert lone_nfet(tmp_path, temp, sweep) == fallbacks


SPEC_CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", -40), "ss_hot": ("ss", 125),
                "ff_cold": ("ff", -40), "ff_hot": ("ff", 125)}


def real_run(folder, corner, block=None, control=""):
    """Run the exported bench on the real block (or the given one) at a corner of the specification.

    The kit's own corner section is read with nominal resistors and
    capacitors, which the block does not use. Lines in control run after the
    bench's own control block."""
    process, temp = SPEC_CORNERS[corner]
    text = DECK.read_text()
    start = re.search(r"^\.subckt mixdac .*$", text, re.M)
    end = re.search(r"^\.ends\b.*$", text[start.end():], re.M)
    title, rest = text[:start.start()].split("\n", 1)
    if block is None:
        block = (ROOT / "build" / "xschem" / "mixdac.spice").read_text()
    rest = rest.replace("\n.endc\n", "\n" + control + ".endc\n", 1)
    deck = "\n".join([title, header(process), ".temp %g" % temp, ".param vdd=1.8 vdda=3.3", ".option klu", rest]) \
        + block + text[start.end() + end.end():]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset numdgt=10\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=900)
    return result.returncode, result.stdout + result.stderr


# Every state of the walk solved again as a plain operating point, against
# the sweep. 0.01 LSB is a tenth of the tightest dc limit (carry, 0.1 LSB).
@pytest.mark.parametrize("corner", list(SPEC_CORNERS))
def test_sweep_against_operating_points(tmp_path, corner):
    control = "".join("alter vsel dc = %d\nop\nlet op_idiff = (v(outn) - v(outp)) / 50\n"
                      "let sweep_idiff = dc1.idiff[%d]\nprint op_idiff sweep_idiff dc1.lsb\n" % (state, state)
                      for state in range(21))
    status, log = real_run(tmp_path, corner, control=control)
    assert status == 0, log[-3000:]
    assert not re.search(r"(^|[^a-z_])error", log, re.I | re.M), log[-3000:]
    # print names each vector with its plot when it prints several
    ops = [float(value) for value in re.findall(r"^(?:\w+\.)?op_idiff = (\S+)", log, re.M)]
    sweep = [float(value) for value in re.findall(r"^(?:\w+\.)?sweep_idiff = (\S+)", log, re.M)]
    lsb = [float(value) for value in re.findall(r"^(?:\w+\.)?dc1\.lsb = (\S+)", log, re.M)]
    assert len(ops) == len(sweep) == len(lsb) == 21, log[-3000:]
    assert 2 * 3.6e-3 / 255 < lsb[0] < 2 * 4.4e-3 / 255
    worst = max(abs(op - swept) for op, swept in zip(ops, sweep)) / lsb[0]
    print("%s: worst state %.3g LSB" % (corner, worst))
    assert worst < 0.01


# The wider-MSB fault on the real block at tt. As a sign-off fault it would
# rerun all 205 dc runs on one core, more than CI can hold, so this run of
# one operating corner stands in for it.
def test_wider_msb_fault_fails_inl(tmp_path):
    copy = tmp_path / "copy"
    for folder in ("xschem", "scripts", "benches"):
        shutil.copytree(ROOT / folder, copy / folder)
    patch = subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / "msb_wider.patch")],
                           cwd=copy, capture_output=True, text=True, timeout=60)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    export = subprocess.run(["bash", str(copy / "scripts" / "export_schematics.sh"), str(tmp_path / "out")],
                            capture_output=True, text=True, timeout=300)
    assert export.returncode == 0, export.stderr
    block = (tmp_path / "out" / "mixdac.spice").read_text()
    assert re.search(r"^xsrc\.XMH .*W=9\.6 .*mult=32 ", block, re.M)

    status, log = real_run(tmp_path / "run", "tt", block)
    figures = dict(re.findall(r"^([a-z][a-z0-9_]*) = (\S+)", log, re.M))
    # by hand: 3.2 extra units in T[7] give 3.2 x 127 / 258.2 = 1.57 LSB at codes 127 and 128
    assert float(figures["inl_lsb"]) == pytest.approx(1.57, abs=0.1), log[-3000:]
    assert int(float(figures["inl_code"])) in (127, 128)
    assert float(figures["inl_pass"]) == 0
