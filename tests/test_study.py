# The testbench runner and the study's own measurements, on decks with known answers

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "scripts" / "run_bench.sh"
CASES = ROOT / "tests" / "cases" / "benches"
EXPORTED = ROOT / "build" / "xschem"


def run(deck, corner, folder, *extra):
    result = subprocess.run(["bash", str(RUNNER), str(deck), corner, str(folder), *extra],
                            cwd=ROOT, capture_output=True, text=True, timeout=1800)
    return result.returncode, result.stdout, result.stderr


def figures(stdout):
    return {name: float(value) for name, value in (line.split() for line in stdout.splitlines())}


# Runner

def test_divider_gives_half_supply(tmp_path):
    status, stdout, stderr = run(CASES / "divider.spice", "tt", tmp_path / "run")
    assert status == 0, stderr
    values = figures(stdout)
    assert values["half_v"] == pytest.approx(0.9, rel=1e-6)
    assert values["current_ma"] == pytest.approx(0.9, rel=1e-6)
    assert (tmp_path / "run" / "figures.txt").read_text().startswith("half_v ")


def test_corner_header(tmp_path):
    status, _, stderr = run(CASES / "divider.spice", "ss_hot", tmp_path / "run")
    assert status == 0, stderr
    deck = (tmp_path / "run" / "deck.sp").read_text()
    assert re.search(r"^\.lib .*sky130\.lib\.spice ss$", deck, re.M)
    assert re.search(r"^\.temp 125$", deck, re.M)


def test_mismatch_section(tmp_path):
    status, _, stderr = run(CASES / "divider.spice", "ff_cold", tmp_path / "run", "mismatch")
    assert status == 0, stderr
    deck = (tmp_path / "run" / "deck.sp").read_text()
    assert re.search(r"^\.lib .*sky130\.lib\.spice ff_mm$", deck, re.M)
    assert re.search(r"^\.temp -40$", deck, re.M)


@pytest.mark.parametrize("deck, message", [
    ("missing.spice", "no deck at"),
    ("no_control.spice", "has no .control block"),
    ("garbled_figure.spice", "figure broken_v has no number"),
    ("unknown_subckt.spice", "ngspice"),
    ("silent.spice", "no figure was printed"),
])
def test_bad_decks_fail(tmp_path, deck, message):
    status, _, stderr = run(CASES / deck, "tt", tmp_path / "run")
    assert status != 0
    assert message in stderr, stderr


def test_unknown_corner_fails(tmp_path):
    status, _, stderr = run(CASES / "divider.spice", "nokit", tmp_path / "run")
    assert status != 0
    assert "unknown corner 'nokit'" in stderr


def test_bad_mismatch_word_fails(tmp_path):
    status, _, stderr = run(CASES / "divider.spice", "tt", tmp_path / "run", "montecarlo")
    assert status != 0
    assert "must be 'mismatch'" in stderr


# The benches' own arithmetic, on stand-in cells with hand-calculated answers

def standin(bench, replacement, tmp_path, edits=()):
    """The exported bench with its cell subcircuit replaced by a stand-in, each edit made once."""
    deck = EXPORTED / (bench + ".spice")
    assert deck.exists(), "no exported %s; run make schematics first" % deck
    text = deck.read_text()
    start = re.search(r"^\.subckt cell .*$", text, re.M)
    assert start, "no .subckt cell in %s" % deck
    end = text.index("\n.ends", start.end())
    body = (CASES / replacement).read_text()
    for old, new in edits:
        assert body.count(old) == 1, old
        body = body.replace(old, new)
    path = tmp_path / (bench + ".spice")
    path.write_text(text[:start.start()] + body.rstrip("\n").replace("\n.ends cell", "") + text[end:])
    return path


def run_standin(bench, replacement, tmp_path, expected, edits=()):
    """Run a bench on a stand-in cell and compare figures: name -> (value, absolute tolerance)."""
    status, stdout, stderr = run(standin(bench, replacement, tmp_path, edits), "tt", tmp_path / "run")
    assert status == 0, stderr
    values = figures(stdout)
    for name, (value, tolerance) in expected.items():
        assert values[name] == pytest.approx(value, abs=tolerance), name


def test_stress_worst_switch_last(tmp_path):
    run_standin("cell_stress", "standin_stress.spice", tmp_path, {
        "vds_m2_v": (0.3, 1e-3), "vds_m3_v": (0.1, 1e-3), "vds_m4_v": (1.4, 1e-3),
        "vds_m5_v": (1.5, 1e-3), "vds_m6_v": (1.7, 1e-3), "vds_m7_v": (1.6, 1e-3),
        "vds_max_v": (1.7, 1e-3), "vds_noiref_v": (1.7, 1e-3),
        "vds_vddoff_v": (1.6, 1e-3), "vds_run_v": (0.3, 1e-3),
    })


def test_stress_worst_switch_first(tmp_path):
    run_standin("cell_stress", "standin_stress_first.spice", tmp_path, {
        "vds_m2_v": (2.0, 1e-3), "vds_m3_v": (1.8, 1e-3), "vds_max_v": (2.0, 1e-3),
    })


def test_data_crossing_and_settling(tmp_path):
    run_standin("cell_data", "standin_data.spice", tmp_path, {
        "data_cross_rise_v": (1.35, 2e-3), "data_cross_fall_v": (0.9, 2e-3),
        "sp_start_v": (1.5, 1e-3), "sp_final_v": (1.3, 1e-3),
        "sp_settle_ns": (0.495, 5e-3), "x_min_v": (0.5, 1e-3),
    })


def test_lo_crossing_and_dip(tmp_path):
    """lopi rising crosses loni at 1.35 V and falling at 0.45 V, both with node A at 0.9 V."""
    run_standin("cell_lo", "standin_lo.spice", tmp_path, {
        "lo_cross_rise_v": (1.35, 2e-3), "a_rise_v": (0.9, 1e-3), "lo_over_rise_v": (0.45, 2e-3),
        "lo_cross_fall_v": (0.45, 2e-3), "a_fall_v": (0.9, 1e-3), "lo_over_fall_v": (-0.45, 2e-3),
        "a_min_v": (0.6, 1e-3), "a_avg_v": (0.885, 1e-3), "a_dip_v": (0.285, 1e-3),
        "quad_share_min": (100 / 247.5, 1e-3),
    })


@pytest.mark.parametrize("first, second", [(100, 150), (150, 100)])
def test_lowest_quad_share_in_both_orders(tmp_path, first, second):
    """Two dips of the output current, 0.2 ns wide, from 250 uA: the deeper one sets the share.

    The dips take 0.5 * 0.2 ns * (150 + 100) uA = 25 fC from 10 ns of 250 uA, so the mean is
    247.5 uA and the lowest share 100 / 247.5 in either order."""
    old = "Ip OUTP VSS PWL(0 250u 16.9n 250u 17n 100u 17.1n 250u 21.9n 250u 22n 150u 22.1n 250u)"
    new = old.replace("17n 100u", "17n %du" % first).replace("22n 150u", "22n %du" % second)
    run_standin("cell_lo", "standin_lo.spice", tmp_path, {"quad_share_min": (100 / 247.5, 1e-3)}, [(old, new)])


# Headroom and edges, on a stand-in with X at 0.8 V and CS at 0.35 V. Within 0.3 ns of each LOP
# rising edge, an LO gap lowers X by half of (1.8 V - LOP - LON), elsewhere by a quarter. With
# 50 ps edges and LOP 15 ps late, the gap falls in that window and LOP + LON sits at
# 1.8 - 1.8 * 15 / 50 = 1.26 V, so X drops to 0.8 - 0.27 = 0.53 V; with LON late the gap falls
# half a period later and X drops to 0.665 V. A data edge lowers X by 0.2 V while D is within
# 0.225 V of mid-rail, to 0.6 V.

def reference(tmp_path, vbs, mult, width):
    """Vdsat and current of a source unit and a source cascode at the stand-in's bias."""
    text = (CASES / "vdsat_reference.spice").read_text()
    line = ".param vbs=1 mult=1 width=1"
    assert line in text
    tmp_path.mkdir(parents=True, exist_ok=True)
    path = tmp_path / "vdsat_reference.spice"
    path.write_text(text.replace(line, ".param vbs=%r mult=%d width=%r" % (vbs, mult, width)))
    status, stdout, stderr = run(path, "tt", tmp_path / "reference")
    assert status == 0, stderr
    return figures(stdout)


def test_headroom_need_and_margin(tmp_path):
    status, stdout, stderr = run(standin("cell_op", "standin_edges.spice", tmp_path), "tt", tmp_path / "run")
    assert status == 0, stderr
    values = figures(stdout)
    device = reference(tmp_path, values["vbs_v"], 32, 40)
    unit, cascode = device["unit_vdsat"], device["casc_vdsat"]
    expected = {
        "x_v": 0.8, "cs_v": 0.35, "a_v": 0.9, "sp_v": 1.35,
        "unit_vdsat": unit, "casc_vdsat": cascode,
        "x_need": unit + cascode + 0.1, "x_margin": 0.8 - (unit + cascode + 0.1),
        "unit_margin": 0.35 - unit, "casc_margin": 0.8 - 0.35 - cascode,
    }
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, abs=2e-4), name
    # VBS is printed to six digits, which moves 32 units by about 10 nA
    assert values["msb_ua"] == pytest.approx(device["unit_ua"], rel=1e-4)


def test_edges_skew_and_margins(tmp_path):
    status, stdout, stderr = run(standin("cell_edges", "standin_edges.spice", tmp_path), "tt", tmp_path / "run")
    assert status == 0, stderr
    values = figures(stdout)
    msb = reference(tmp_path / "msb", values["vbs_v"], 32, 40)
    lsb = reference(tmp_path / "lsb", values["vbs_v"], 2, 2.5)
    lowest = {"loplate": 0.53, "lonlate": 0.665, "data": 0.6}
    expected = {
        "x_op_v": 0.8, "cs_op_v": 0.35,
        "unit_vdsat_v": msb["unit_vdsat"], "casc_vdsat_v": msb["casc_vdsat"],
        "x_need_v": msb["unit_vdsat"] + msb["casc_vdsat"],
        "lsb_x_need_v": lsb["unit_vdsat"] + lsb["casc_vdsat"],
        "x_margin_v": 0.53 - msb["unit_vdsat"] - msb["casc_vdsat"],
        "casc_margin_v": 0.53 - 0.35 - msb["casc_vdsat"],
        "lsb_x_margin_v": 0.53 - lsb["unit_vdsat"] - lsb["casc_vdsat"],
        "lsb_casc_margin_v": 0.53 - 0.35 - lsb["casc_vdsat"],
    }
    for run_name, x in lowest.items():
        expected.update({
            "x_min_%s_v" % run_name: x, "vds_min_%s_v" % run_name: x - 0.35,
            "x_at_%s_v" % run_name: x, "cs_at_%s_v" % run_name: 0.35,
            "casc_%s_v" % run_name: x - 0.35 - msb["casc_vdsat"],
            "lsb_x_min_%s_v" % run_name: x, "lsb_casc_%s_v" % run_name: x - 0.35 - lsb["casc_vdsat"],
        })
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, abs=2e-4), name


def test_edges_real_figures_add_up(tmp_path):
    """At tt, each cascode figure is X less CS less the cascode's Vdsat at its worst moment."""
    status, stdout, stderr = run(EXPORTED / "cell_edges.spice", "tt", tmp_path / "run")
    assert status == 0, stderr
    values = figures(stdout)
    runs = ("loplate", "lonlate", "data")
    assert values["x_need_v"] == pytest.approx(values["unit_vdsat_v"] + values["casc_vdsat_v"], abs=2e-6)
    for run_name in runs:
        vds = values["x_at_%s_v" % run_name] - values["cs_at_%s_v" % run_name]
        assert vds == pytest.approx(values["vds_min_%s_v" % run_name], abs=2e-6), run_name
        assert values["casc_%s_v" % run_name] == pytest.approx(vds - values["casc_vdsat_v"], abs=2e-6), run_name
        # X at the lowest Vds is never below the lowest X, and CS moves a little at the
        # same edges, so the two can lie some microvolts apart
        assert values["x_min_%s_v" % run_name] <= values["x_at_%s_v" % run_name] + 2e-6, run_name
        assert values["x_at_%s_v" % run_name] - values["x_min_%s_v" % run_name] < 1e-3, run_name
    lowest_x = min(values["x_min_%s_v" % run_name] for run_name in runs)
    assert values["x_margin_v"] == pytest.approx(lowest_x - values["x_need_v"], abs=2e-6)
    lowest_casc = min(values["casc_%s_v" % run_name] for run_name in runs)
    assert values["casc_margin_v"] == pytest.approx(lowest_casc, abs=2e-6)


def test_unit_spread_of_known_currents(tmp_path):
    """40 resistors at 0.4 V carrying 10 uA plus and minus 1 %: mean 10 uA, spread 1 %."""
    deck = EXPORTED / "unit_mm.spice"
    assert deck.exists(), "no exported %s; run make schematics first" % deck
    count = 0

    def resistor(match):
        nonlocal count
        count += 1
        current = 10e-6 * (1.01 if int(match.group(1)) % 2 else 0.99)
        return "R%s %s 0 %.9g" % (match.group(1), match.group(2), 0.4 / current)

    text = re.sub(r"^XU(\d+) (\S+) \S+ \S+ unit$", resistor, deck.read_text(), flags=re.M)
    assert count == 40
    path = tmp_path / "unit_mm.spice"
    path.write_text(text)
    status, stdout, stderr = run(path, "tt", tmp_path / "run")
    assert status == 0, stderr
    values = figures(stdout)
    assert values["unit_ua"] == pytest.approx(10.0, rel=1e-6)
    assert values["spread_pct"] == pytest.approx(1.0, rel=1e-6)


def test_power_split_adds_up(tmp_path):
    """The power bench's parts add up to the VDDA total, and each is current times voltage."""
    status, stdout, stderr = run(EXPORTED / "cell_power.spice", "tt", tmp_path / "run")
    assert status == 0, stderr
    values = figures(stdout)
    parts = values["p_bias_mw"] + values["p_msb_vdda_mw"] + values["p_lsb_vdda_mw"]
    assert parts == pytest.approx(values["p_vdda_mw"], rel=1e-5)
    assert values["p_vdda_mw"] == pytest.approx(-values["idda_a"] * 3.3e3, rel=1e-5)
    assert values["p_msb_vdd_mw"] == pytest.approx(-values["msb_vdd_a"] * 1.8e3, rel=1e-5)
    assert values["iref_a"] == pytest.approx(125e-6, rel=1e-6)
