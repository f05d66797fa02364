# Guard ring check, run as a command on layouts drawn here with klayout.db

import os
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from gds_records import drop_structure

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "checks" / "rings.py"
BUILT = ROOT / "build" / "gds"

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
LICON = (66, 44)
LI1 = (67, 20)
LI1_LABEL = (67, 5)
MARK = LI1_LABEL
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
MET5_LABEL = (72, 5)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)

SIDES = ("bottom", "top", "left", "right")
DEVICE = (0.0, 0.0, 2.0, 1.0)
CLEARANCE = 0.6
CUT = 0.17
CUT_PITCH = 0.34
CUT_ENCLOSURE = 0.06
IMPLANT_ENCLOSURE = 0.125
NWELL_ENCLOSURE = 0.18
MARK_EDGE = 0.03


def grow(box, amount):
    x1, y1, x2, y2 = box
    return (x1 - amount, y1 - amount, x2 + amount, y2 + amount)


def loop(inner, width):
    x1, y1, x2, y2 = inner
    X1, Y1, X2, Y2 = grow(inner, width)
    return {
        "bottom": [db.DBox(X1, Y1, X2, y1)],
        "top": [db.DBox(X1, y2, X2, Y2)],
        "left": [db.DBox(X1, y1, x1, y2)],
        "right": [db.DBox(x2, y1, X2, y2)],
    }


def cuts(inner, width):
    """Contact squares along the middle of each side, clear of the corners."""
    x1, y1, x2, y2 = inner
    X1, Y1, X2, Y2 = grow(inner, width)
    end = 0.2

    def row(start, stop):
        places = []
        while start + CUT <= stop + 1e-9:
            places.append(start)
            start += CUT_PITCH
        return places

    return {
        "bottom": [db.DBox(x, Y1 + CUT_ENCLOSURE, x + CUT, Y1 + CUT_ENCLOSURE + CUT) for x in row(X1 + end, X2 - end)],
        "top": [db.DBox(x, Y2 - CUT_ENCLOSURE - CUT, x + CUT, Y2 - CUT_ENCLOSURE) for x in row(X1 + end, X2 - end)],
        "left": [db.DBox(X1 + CUT_ENCLOSURE, y, X1 + CUT_ENCLOSURE + CUT, y + CUT) for y in row(y1 + end, y2 - end)],
        "right": [db.DBox(X2 - CUT_ENCLOSURE - CUT, y, X2 - CUT_ENCLOSURE, y + CUT) for y in row(y1 + end, y2 - end)],
    }


def marks(outer, text):
    """The generators' ring mark: the supply name on li1 over the tap in the middle of each side."""
    X1, Y1, X2, Y2 = outer
    x = (X1 + X2) / 2
    y = (Y1 + Y2) / 2
    return {
        "bottom": [db.DText(text, x, Y1 + MARK_EDGE)],
        "top": [db.DText(text, x, Y2 - MARK_EDGE)],
        "left": [db.DText(text, X1 + MARK_EDGE, y)],
        "right": [db.DText(text, X2 - MARK_EDGE, y)],
    }


def guard_ring(kind, device=DEVICE, width=0.29, supply=None, marked=True, mark=None):
    """A complete, correct ring around one device diffusion, as layer -> part -> shapes."""
    inner = grow(device, CLEARANCE)
    outer = grow(inner, width)
    ring_implant, device_implant = (PSDM, NSDM) if kind == "substrate" else (NSDM, PSDM)
    if mark is None:
        mark = "VSS" if kind == "substrate" else "VDD"
    if supply is None:
        supply = mark

    shapes = {
        TAP: loop(inner, width),
        ring_implant: loop(grow(inner, -IMPLANT_ENCLOSURE), width + 2 * IMPLANT_ENCLOSURE),
        LICON: cuts(inner, width),
        LI1: loop(inner, width),
        MCON: cuts(inner, width),
        MET1: loop(inner, width),
        DIFF: {"device": [db.DBox(*device)]},
        device_implant: {"device": [db.DBox(*grow(device, IMPLANT_ENCLOSURE))]},
    }
    if marked:
        shapes[MARK] = marks(outer, mark)
    if supply:
        x = (outer[0] + outer[2]) / 2
        y = outer[1] + width / 2
        shapes[MET1_LABEL] = {"supply": [db.DText(supply, x, y)]}
    if kind == "nwell":
        shapes[NWELL] = {"well": [db.DBox(*grow(outer, NWELL_ENCLOSURE))]}
    return shapes


def write_gds(path, *drawings, name="cell"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for drawing in drawings:
        for layer, parts in drawing.items():
            shapes = cell.shapes(layout.layer(*layer))
            for items in parts.values():
                for item in items:
                    shapes.insert(item)
    layout.write(str(path))
    return path


def run(*paths):
    result = subprocess.run(
        [sys.executable, str(CHECK), *(str(path) for path in paths)],
        cwd=ROOT, capture_output=True, text=True, timeout=300,
    )
    lines = result.stdout.splitlines()
    assert lines, "no output, stderr:\n" + result.stderr
    return result.returncode, lines


def assert_pass(result, files=1):
    status, lines = result
    report = "\n".join(lines)
    assert lines[-1] == "rings: pass (%d file%s)" % (files, "" if files == 1 else "s"), report
    assert status == 0, report


def assert_fail(result, *reasons):
    status, lines = result
    report = "\n".join(lines)
    assert lines[-1] == "rings: FAIL", report
    assert status == 1, report
    for reason in reasons:
        assert reason in report, "missing '%s' in:\n%s" % (reason, report)
    return lines


def ring_line(lines, number):
    found = [line for line in lines if line.startswith("cell: ring %d " % number)]
    assert len(found) == 1, "\n".join(lines)
    return found[0]


# Correct rings

def test_substrate_ring_passes(tmp_path):
    path = write_gds(tmp_path / "substrate.gds", guard_ring("substrate"))
    result = run(path)
    assert_pass(result)
    assert "cell: ring 1 substrate VSS at (-0.89, -0.89)-(2.89, 1.89) um: pass" in result[1]
    assert "rings: %s: pass (1 ring)" % path in result[1]


def test_nwell_ring_passes(tmp_path):
    path = write_gds(tmp_path / "nwell.gds", guard_ring("nwell"))
    result = run(path)
    assert_pass(result)
    assert "cell: ring 1 nwell VDD at (-0.89, -0.89)-(2.89, 1.89) um: pass" in result[1]


def test_two_files_pass(tmp_path):
    substrate = write_gds(tmp_path / "substrate.gds", guard_ring("substrate"))
    nwell = write_gds(tmp_path / "nwell.gds", guard_ring("nwell"))
    assert_pass(run(substrate, nwell), files=2)


# Loop and width

def test_deleted_segment_fails_open(tmp_path):
    ring = guard_ring("substrate")
    del ring[TAP]["bottom"]
    assert_fail(run(write_gds(tmp_path / "open.gds", ring)), "FAIL open: tap is not a closed loop")


def test_width_at_limit_passes(tmp_path):
    assert_pass(run(write_gds(tmp_path / "wide.gds", guard_ring("substrate", width=0.29))))


def test_width_under_limit_fails(tmp_path):
    path = write_gds(tmp_path / "narrow.gds", guard_ring("substrate", width=0.285))
    assert_fail(run(path), "FAIL width: tap is narrower than 0.29 um")


# Tap strips inside a ring, as in the source array

def tap_strip(x1, y1, x2, y2, label="VSS", implant=PSDM):
    """A p+ tap strip with contacts, li1, mcon and met1, labelled on met1."""
    strip = {
        TAP: {"strip": [db.DBox(x1, y1, x2, y2)]},
        implant: {"strip": [db.DBox(x1 - IMPLANT_ENCLOSURE, y1 - IMPLANT_ENCLOSURE, x2 + IMPLANT_ENCLOSURE, y2 + IMPLANT_ENCLOSURE)]},
        LICON: {"strip": [db.DBox(x1 + 0.2, y1 + CUT_ENCLOSURE, x1 + 0.2 + CUT, y1 + CUT_ENCLOSURE + CUT)]},
        LI1: {"strip": [db.DBox(x1 + 0.1, y1, x2 - 0.1, y2)]},
        MCON: {"strip": [db.DBox(x1 + 0.2, y1 + CUT_ENCLOSURE, x1 + 0.2 + CUT, y1 + CUT_ENCLOSURE + CUT)]},
        MET1: {"strip": [db.DBox(x1, y1, x2, y2)]},
    }
    if label:
        strip[MET1_LABEL] = {"supply": [db.DText(label, (x1 + x2) / 2, (y1 + y2) / 2)]}
    return strip


def test_tap_strip_inside_ring_passes(tmp_path):
    path = write_gds(tmp_path / "strip.gds", guard_ring("substrate"), tap_strip(-0.3, -0.5, 2.3, -0.21))
    result = run(path)
    assert_pass(result)
    assert "cell: tap 2 substrate VSS inside ring 1 at (-0.3, -0.5)-(2.3, -0.21) um: pass" in result[1]
    assert "rings: %s: pass (1 ring, 1 inner tap)" % path in result[1]


def test_tap_strip_without_supply_fails(tmp_path):
    path = write_gds(tmp_path / "strip.gds", guard_ring("substrate"), tap_strip(-0.3, -0.5, 2.3, -0.21, label=None))
    lines = assert_fail(run(path), "supply: not joined to a labelled supply port")
    assert any(line.startswith("cell: tap 2 ") and "FAIL" in line for line in lines), "\n".join(lines)


def test_tap_strip_outside_ring_fails_open(tmp_path):
    path = write_gds(tmp_path / "strip.gds", guard_ring("substrate"), tap_strip(-0.3, 3.0, 2.3, 3.29))
    assert_fail(run(path), "FAIL open: tap is not a closed loop")


def test_bent_tap_strip_inside_ring_fails(tmp_path):
    strip = tap_strip(-0.5, -0.5, 2.3, -0.21)
    arm = (-0.5, -0.21, -0.21, 0.5)
    strip[TAP]["arm"] = [db.DBox(*arm)]
    strip[PSDM]["arm"] = [db.DBox(*grow(arm, IMPLANT_ENCLOSURE))]
    path = write_gds(tmp_path / "bent.gds", guard_ring("substrate"), strip)
    lines = assert_fail(run(path), "cell: ring 2 substrate VSS at (-0.5, -0.5)-(2.3, 0.5) um: FAIL open: tap is not a closed loop")
    assert ring_line(lines, 1).endswith(": pass")


def test_open_ring_inside_closed_ring_fails(tmp_path):
    inner = guard_ring("substrate")
    del inner[TAP]["bottom"]
    outer = guard_ring("substrate", device=grow(DEVICE, 2.0))
    del outer[DIFF]
    del outer[NSDM]
    lines = assert_fail(run(write_gds(tmp_path / "nested.gds", outer, inner)),
                        "cell: ring 2 substrate VSS at (-0.89, -0.6)-(2.89, 1.89) um: FAIL open: tap is not a closed loop")
    assert ring_line(lines, 1) == "cell: ring 1 substrate VSS at (-2.89, -2.89)-(4.89, 3.89) um: pass"


def test_tap_strip_in_open_ring_fails(tmp_path):
    ring = guard_ring("substrate")
    del ring[TAP]["bottom"]
    path = write_gds(tmp_path / "strip.gds", ring, tap_strip(-0.3, -0.5, 2.3, -0.21))
    lines = assert_fail(run(path), "no guard ring: no tap of the cell is a closed loop")
    assert sum("FAIL open: tap is not a closed loop" in line for line in lines) == 2, "\n".join(lines)


# Cut rings inside a closed ring, told from tap strips by the ring mark

MISS = pytest.mark.xfail(strict=True, reason="listed miss: without the generators' ring mark, "
                         "the pieces of a cut ring inside a closed ring read as tap strips")


def without_sides(ring, sides):
    """The ring with the tap of the given sides gone, with their contacts and marks; the metals stay."""
    for side in sides:
        del ring[TAP][side]
        ring[LICON][side] = []
        ring[MCON][side] = []
        if MARK in ring:
            del ring[MARK][side]
    return ring


def cut_corners(ring, gap):
    """The ring with each corner square of its tap cut out, and gap more along both sides."""
    x1, y1, x2, y2 = grow(DEVICE, CLEARANCE)
    X1, Y1, X2, Y2 = grow((x1, y1, x2, y2), 0.29)
    sides = {
        "bottom": db.DBox(x1 + gap, Y1, x2 - gap, y1),
        "top": db.DBox(x1 + gap, y2, x2 - gap, Y2),
        "left": db.DBox(X1, y1 + gap, x1, y2 - gap),
        "right": db.DBox(x2, y1 + gap, X2, y2 - gap),
    }
    for side, box in sides.items():
        ring[TAP][side] = [box]
        for layer in (LICON, MCON):
            ring[layer][side] = [cut for cut in ring[layer][side] if cut.inside(box)]
    return ring


CUTS = {
    "sides": lambda ring: without_sides(ring, ("top", "bottom")),
    "corners": lambda ring: cut_corners(ring, 0.2),
}
PIECES = {"sides": 2, "corners": 4}


def nested(inner, marked=True):
    """inner inside a closed, empty ring 2 um further out"""
    outer = guard_ring("substrate", device=grow(DEVICE, 2.0), marked=marked)
    del outer[DIFF]
    del outer[NSDM]
    return outer, inner


def open_pieces(lines):
    return [line for line in lines if line.startswith("cell: ring ") and line.endswith(": FAIL open: tap is not a closed loop")]


@pytest.mark.parametrize("cut", ["sides", "corners"])
def test_marked_cut_ring_inside_ring_fails(tmp_path, cut):
    drawing = nested(CUTS[cut](guard_ring("substrate")))
    lines = assert_fail(run(write_gds(tmp_path / "cut.gds", *drawing)))
    assert len(open_pieces(lines)) == PIECES[cut], "\n".join(lines)
    assert ring_line(lines, 1) == "cell: ring 1 substrate VSS at (-2.89, -2.89)-(4.89, 3.89) um: pass"
    assert not any(line.startswith("cell: tap ") for line in lines), "\n".join(lines)


@pytest.mark.parametrize("cut", [pytest.param("sides", marks=MISS), pytest.param("corners", marks=MISS)])
def test_unmarked_cut_ring_inside_ring_fails(tmp_path, cut):
    drawing = nested(CUTS[cut](guard_ring("substrate", marked=False)), marked=False)
    lines = assert_fail(run(write_gds(tmp_path / "cut.gds", *drawing)))
    assert len(open_pieces(lines)) == PIECES[cut], "\n".join(lines)


# Sides that meet only at the corner points merge into one loop with no width there
@pytest.mark.parametrize("marked", [True, False], ids=["marked", "unmarked"])
def test_ring_cut_to_corner_points_fails(tmp_path, marked):
    drawing = nested(cut_corners(guard_ring("substrate", marked=marked), 0.0), marked=marked)
    lines = assert_fail(run(write_gds(tmp_path / "points.gds", *drawing)))
    assert ring_line(lines, 2) == ("cell: ring 2 substrate VSS at (-0.89, -0.89)-(2.89, 1.89) um: "
                                   "FAIL width: tap is narrower than 0.29 um near (-0.6, -0.6) um")


@pytest.mark.parametrize("marked", [True, False], ids=["marked", "unmarked"])
def test_ring_without_two_opposite_sides_fails(tmp_path, marked):
    ring = without_sides(guard_ring("substrate", marked=marked), ("left", "right"))
    lines = assert_fail(run(write_gds(tmp_path / "bars.gds", ring)), "cell: FAIL no guard ring: no tap of the cell is a closed loop")
    assert len(open_pieces(lines)) == 2, "\n".join(lines)


def test_marked_tap_strip_inside_ring_fails(tmp_path):
    strip = tap_strip(-0.3, -0.5, 2.3, -0.21)
    strip[MARK] = {"strip": [db.DText("VSS", 1.0, -0.47)]}
    lines = assert_fail(run(write_gds(tmp_path / "strip.gds", guard_ring("substrate"), strip)),
                        "cell: ring 2 substrate VSS at (-0.3, -0.5)-(2.3, -0.21) um: FAIL open: tap is not a closed loop")
    assert ring_line(lines, 1).endswith(": pass")


def test_unmarked_ring_passes(tmp_path):
    assert_pass(run(write_gds(tmp_path / "plain.gds", guard_ring("nwell", marked=False))))


# A li1 label away from the tap still names the net
def test_label_on_li1_off_the_tap_passes(tmp_path):
    ring = guard_ring("substrate", supply="")
    ring[LI1]["spur"] = [db.DBox(0.5, -1.5, 0.8, -0.6)]
    ring[LI1_LABEL]["supply"] = [db.DText("VSS", 0.65, -1.3)]
    result = run(write_gds(tmp_path / "li1.gds", ring))
    assert_pass(result)
    assert "cell: ring 1 substrate VSS at (-0.89, -0.89)-(2.89, 1.89) um: pass" in result[1]


# Contacts and local interconnect

@pytest.mark.parametrize("side", SIDES)
def test_side_without_contacts_fails(tmp_path, side):
    ring = guard_ring("substrate")
    ring[LICON][side] = []
    assert_fail(run(write_gds(tmp_path / "bare.gds", ring)), "contacts: no licon on the %s side" % side)


def tap_spur(ring):
    """A p+ tap spur below the bottom side, with its own contact and li1."""
    spur = (0.5, -1.6, 1.0, -0.8)
    contact = db.DBox(0.665, -1.5, 0.835, -1.33)
    ring[TAP]["spur"] = [db.DBox(*spur)]
    ring[PSDM]["spur"] = [db.DBox(*grow(spur, IMPLANT_ENCLOSURE))]
    ring[LICON]["spur"] = [contact]
    ring[LI1]["spur"] = [db.DBox(*spur)]
    return ring


def test_contact_on_spur_does_not_count_for_side(tmp_path):
    ring = tap_spur(guard_ring("substrate"))
    ring[LICON]["bottom"] = []
    assert_fail(run(write_gds(tmp_path / "spur.gds", ring)), "contacts: no licon on the bottom side")


@pytest.mark.parametrize("left, verdict", [(-0.83, "fail"), (-0.6, "pass")], ids=["corner", "band"])
def test_single_contact_at_end_of_side(tmp_path, left, verdict):
    ring = guard_ring("substrate")
    ring[LICON]["bottom"] = [db.DBox(left, -0.83, left + CUT, -0.66)]
    result = run(write_gds(tmp_path / "end.gds", ring))
    if verdict == "pass":
        assert_pass(result)
    else:
        assert_fail(result, "contacts: no licon on the bottom side")


def test_ring_with_spur_passes(tmp_path):
    assert_pass(run(write_gds(tmp_path / "spur.gds", tap_spur(guard_ring("substrate")))))


@pytest.mark.parametrize("side", ["top", "left"])
def test_contacts_without_li1_fail(tmp_path, side):
    ring = guard_ring("nwell")
    ring[LI1][side] = []
    count = len(ring[LICON][side])
    lines = assert_fail(run(write_gds(tmp_path / "noli.gds", ring)), "li1: %d licon on the %s side not covered by li1" % (count, side))
    assert "contacts:" not in "\n".join(lines)


# Supply

# The ring's marks carry VSS, but a mark names no net, so the supply must come through the metals
def test_ring_without_label_fails(tmp_path):
    ring = guard_ring("substrate", supply="")
    assert ring[MARK]
    path = write_gds(tmp_path / "floating.gds", ring)
    assert_fail(run(path), "cell: ring 1 substrate at", "FAIL supply: not joined to a labelled supply port")


def test_substrate_ring_on_vdd_fails(tmp_path):
    path = write_gds(tmp_path / "wrong.gds", guard_ring("substrate", supply="VDD"))
    assert_fail(run(path), "ring 1 substrate VDD at", "FAIL supply: joined to VDD, needs VSS")


def test_label_on_met2_through_via_passes(tmp_path):
    ring = guard_ring("substrate")
    del ring[MET1_LABEL]
    ring[VIA] = {"supply": [db.DBox(0.0, -0.82, 0.15, -0.67)]}
    ring[MET2] = {"supply": [db.DBox(-0.1, -2.0, 0.25, -0.6)]}
    ring[MET2_LABEL] = {"supply": [db.DText("VSS", 0.075, -1.5)]}
    assert_pass(run(write_gds(tmp_path / "met2.gds", ring)))


# A block brings its supplies out on metal5, so a label there names the ring's net

def met5_supply(via4=True):
    ring = guard_ring("substrate")
    del ring[MET1_LABEL]
    ring[VIA] = {"supply": [db.DBox(0.0, -0.82, 0.15, -0.67)]}
    ring[MET2] = {"supply": [db.DBox(-0.1, -0.9, 0.25, -0.6)]}
    ring[VIA2] = {"supply": [db.DBox(0.0, -0.8, 0.2, -0.7)]}
    ring[MET3] = {"supply": [db.DBox(-0.1, -2.0, 0.3, -0.6)]}
    ring[VIA3] = {"supply": [db.DBox(0.0, -1.9, 0.2, -1.7)]}
    ring[MET4] = {"supply": [db.DBox(-1.0, -3.5, 1.0, -1.5)]}
    if via4:
        ring[VIA4] = {"supply": [db.DBox(-0.4, -3.2, 0.4, -2.4)]}
    ring[MET5] = {"supply": [db.DBox(-1.0, -6.0, 1.0, -2.0)]}
    ring[MET5_LABEL] = {"supply": [db.DText("VSS", 0.0, -5.0)]}
    return ring


def test_label_on_met5_through_via4_passes(tmp_path):
    assert_pass(run(write_gds(tmp_path / "met5.gds", met5_supply())))


def test_label_on_met5_without_via4_fails(tmp_path):
    assert_fail(run(write_gds(tmp_path / "met5.gds", met5_supply(via4=False))),
                "cell: ring 1 substrate at", "FAIL supply: not joined to a labelled supply port")


def test_nwell_ring_on_vss_fails(tmp_path):
    path = write_gds(tmp_path / "wrong.gds", guard_ring("nwell", supply="VSS"))
    assert_fail(run(path), "ring 1 nwell VSS at", "FAIL supply: joined to VSS, needs VDD")


# The 5 V pfets' n-well ring is on VDDA, which its marks name

def test_nwell_ring_on_vdda_passes(tmp_path):
    result = run(write_gds(tmp_path / "vdda.gds", guard_ring("nwell", mark="VDDA")))
    assert_pass(result)
    assert "cell: ring 1 nwell VDDA at (-0.89, -0.89)-(2.89, 1.89) um: pass" in result[1]


@pytest.mark.parametrize("mark, supply", [("VDDA", "VDD"), ("VDD", "VDDA")])
def test_nwell_ring_on_other_supply_than_marked_fails(tmp_path, mark, supply):
    path = write_gds(tmp_path / "other.gds", guard_ring("nwell", mark=mark, supply=supply))
    assert_fail(run(path), "ring 1 nwell %s at" % supply, "FAIL supply: joined to %s, needs %s" % (supply, mark))


def test_substrate_ring_marked_vdda_fails(tmp_path):
    path = write_gds(tmp_path / "marked.gds", guard_ring("substrate", mark="VDDA"))
    assert_fail(run(path), "FAIL marks: VDDA is no supply of a substrate ring, which takes VSS")


def test_nwell_ring_marked_vss_fails(tmp_path):
    path = write_gds(tmp_path / "marked.gds", guard_ring("nwell", mark="VSS"))
    assert_fail(run(path), "FAIL marks: VSS is no supply of a nwell ring, which takes VDD or VDDA")


def test_marks_naming_two_supplies_fail(tmp_path):
    ring = guard_ring("nwell", mark="VDDA")
    ring[MARK]["top"] = marks(grow(grow(DEVICE, CLEARANCE), 0.29), "VDD")["top"]
    assert_fail(run(write_gds(tmp_path / "two.gds", ring)), "FAIL marks: the sides name VDD and VDDA")


# A tap strip inside a ring takes the supply its host's marks name
@pytest.mark.parametrize("label, verdict", [("VDDA", "pass"), ("VDD", "fail")])
def test_tap_strip_inside_vdda_ring(tmp_path, label, verdict):
    strip = tap_strip(-0.3, -0.5, 2.3, -0.21, label=label, implant=NSDM)
    result = run(write_gds(tmp_path / "strip.gds", guard_ring("nwell", mark="VDDA"), strip))
    if verdict == "pass":
        assert_pass(result)
        assert "cell: tap 2 nwell VDDA inside ring 1 at (-0.3, -0.5)-(2.3, -0.21) um: pass" in result[1]
    else:
        assert_fail(result, "cell: tap 2 nwell VDD inside ring 1 at (-0.3, -0.5)-(2.3, -0.21) um: FAIL supply: joined to VDD, needs VDDA")


@pytest.mark.parametrize("supply, verdict", [("VDDA", "pass"), ("VDD", "pass"), ("VSS", "fail")])
def test_unmarked_nwell_ring_supply(tmp_path, supply, verdict):
    result = run(write_gds(tmp_path / "plain.gds", guard_ring("nwell", marked=False, supply=supply)))
    if verdict == "pass":
        assert_pass(result)
    else:
        assert_fail(result, "FAIL supply: joined to VSS, needs VDD or VDDA")


# Diffusion

def test_diffusion_outside_ring_fails(tmp_path):
    stray = {
        DIFF: {"stray": [db.DBox(5, 0, 6, 1)]},
        NSDM: {"stray": [db.DBox(*grow((5, 0, 6, 1), IMPLANT_ENCLOSURE))]},
    }
    path = write_gds(tmp_path / "stray.gds", guard_ring("substrate"), stray)
    lines = assert_fail(run(path), "cell: FAIL diffusion: diffusion at (5.5, 0.5) um is outside any substrate ring")
    assert ring_line(lines, 1).endswith(": pass")


def test_empty_ring_fails(tmp_path):
    ring = guard_ring("nwell")
    del ring[DIFF]
    del ring[PSDM]
    assert_fail(run(write_gds(tmp_path / "empty.gds", ring)), "FAIL diffusion: surrounds no device diffusion")


def apart_wells(ring, bridge=False):
    """An n-well ring whose own well is a loop over the tap, and a second well under the device."""
    hole = grow(DEVICE, 1.7)
    well = loop(grow(hole, -NWELL_ENCLOSURE), 0.29 + 2 * NWELL_ENCLOSURE)
    ring[NWELL] = {"well": [box for boxes in well.values() for box in boxes]}
    ring[NWELL]["device"] = [db.DBox(*grow(DEVICE, NWELL_ENCLOSURE))]
    if bridge:
        ring[NWELL]["bridge"] = [db.DBox(0.5, -1.6, 1.5, 0.0)]
    return ring


def test_device_in_other_well_fails(tmp_path):
    ring = apart_wells(guard_ring("nwell", device=grow(DEVICE, 1.1)))
    ring[DIFF]["device"] = [db.DBox(*DEVICE)]
    ring[PSDM]["device"] = [db.DBox(*grow(DEVICE, IMPLANT_ENCLOSURE))]
    lines = assert_fail(run(write_gds(tmp_path / "moat.gds", ring)), "diffusion at (1, 0.5) um", "n-well of ring 1")
    assert ring_line(lines, 1).endswith(": pass")


def test_device_in_joined_well_passes(tmp_path):
    ring = apart_wells(guard_ring("nwell", device=grow(DEVICE, 1.1)), bridge=True)
    ring[DIFF]["device"] = [db.DBox(*DEVICE)]
    ring[PSDM]["device"] = [db.DBox(*grow(DEVICE, IMPLANT_ENCLOSURE))]
    assert_pass(run(write_gds(tmp_path / "joined.gds", ring)))


@pytest.mark.parametrize("kind, other", [("substrate", PSDM), ("nwell", NSDM)])
def test_device_under_both_implants_fails(tmp_path, kind, other):
    ring = guard_ring(kind)
    ring[other]["device"] = [db.DBox(1.0, -0.125, 2.125, 1.125)]
    assert_fail(run(write_gds(tmp_path / "both.gds", ring)),
                "diffusion at (1, 0.5) um is a shape it cannot classify, diffusion is touched by both nsdm and psdm")


# Classification

def test_tap_without_implant_fails(tmp_path):
    ring = guard_ring("substrate")
    del ring[PSDM]
    path = write_gds(tmp_path / "plain.gds", ring)
    assert_fail(run(path), "ring 1 unclassified VSS at", "a shape it cannot classify, tap is covered by neither psdm nor nsdm")


def test_tap_under_both_implants_fails(tmp_path):
    ring = guard_ring("substrate")
    ring[NSDM]["ring"] = ring[PSDM]["bottom"]
    assert_fail(run(write_gds(tmp_path / "both.gds", ring)), "a shape it cannot classify")


@pytest.mark.parametrize("item", [db.DBox(0.5, 0.2, 1.5, 0.8), db.DText("X", 1.0, 0.5)], ids=["box", "text"])
def test_shape_on_unknown_layer_fails(tmp_path, item):
    stray = {(1, 0): {"stray": [item]}}
    lines = assert_fail(run(write_gds(tmp_path / "stray.gds", guard_ring("substrate"), stray)),
                        "cell: FAIL layer 1/0: 1 shape it cannot classify, on a layer it does not know")
    assert ring_line(lines, 1).endswith(": pass")


def test_shape_on_known_layer_passes(tmp_path):
    npc = {NPC: {"gate": [db.DBox(0.5, -0.1, 1.5, 1.1)]}}
    assert_pass(run(write_gds(tmp_path / "npc.gds", guard_ring("substrate"), npc)))


# Unusable files

def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(65).randbytes(4096))
    assert_fail(run(path), "%s: FAIL cannot read GDS" % path, "rings: %s: FAIL" % path)


def test_truncated_file_fails(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", guard_ring("substrate"))
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole.read_bytes()[:300])
    assert_fail(run(path), "%s: FAIL cannot read GDS" % path)


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.gds"
    assert_fail(run(path), "%s: FAIL no such file" % path)


def test_cell_without_tap_fails(tmp_path):
    device = {
        DIFF: {"device": [db.DBox(*DEVICE)]},
        NSDM: {"device": [db.DBox(*grow(DEVICE, IMPLANT_ENCLOSURE))]},
    }
    assert_fail(run(write_gds(tmp_path / "bare.gds", device)), "cell: FAIL no guard ring")


def test_two_top_cells_fail(tmp_path):
    path = tmp_path / "two.gds"
    layout = db.Layout()
    for name in ("first", "second"):
        cell = layout.create_cell(name)
        for layer, parts in guard_ring("substrate").items():
            for items in parts.values():
                for item in items:
                    cell.shapes(layout.layer(*layer)).insert(item)
    layout.write(str(path))
    assert_fail(run(path), "expected exactly one top cell, found 2")


def test_one_bad_file_fails_the_run(tmp_path):
    good = write_gds(tmp_path / "good.gds", guard_ring("substrate"))
    lines = assert_fail(run(good, tmp_path / "absent.gds"))
    assert "rings: %s: pass (1 ring)" % good in lines


# Two rings side by side, only one of them open

@pytest.mark.parametrize("open_ring", [1, 2])
def test_one_open_ring_of_two_fails(tmp_path, open_ring):
    rings = [guard_ring("substrate"), guard_ring("substrate", device=(8.0, 0.0, 10.0, 1.0))]
    del rings[open_ring - 1][TAP]["top"]
    lines = assert_fail(run(write_gds(tmp_path / "pair.gds", *rings)))

    places = {1: "(-0.89, -0.89)-(2.89, 1.89)", 2: "(7.11, -0.89)-(10.89, 1.89)"}
    open_places = {1: "(-0.89, -0.89)-(2.89, 1.6)", 2: "(7.11, -0.89)-(10.89, 1.6)"}
    good_ring = 3 - open_ring
    assert ring_line(lines, open_ring).startswith(
        "cell: ring %d substrate VSS at %s um: FAIL open: tap is not a closed loop" % (open_ring, open_places[open_ring]))
    assert ring_line(lines, good_ring) == "cell: ring %d substrate VSS at %s um: pass" % (good_ring, places[good_ring])


# Layouts built by make

def built(name):
    path = BUILT / (name + ".gds")
    if not path.is_file():
        pytest.fail("%s is missing, run make first" % path.relative_to(ROOT))
    return path.relative_to(ROOT)


def test_built_layouts_pass():
    result = run(built("quad_msb"), built("row_pfet"), built("row_pfet5v_pair"))
    assert_pass(result, files=3)
    assert any(line.startswith("quad_msb: ring 1 substrate VSS at") for line in result[1])
    assert any(line.startswith("row_pfet: ring 1 nwell VDD at") for line in result[1])
    assert any(line.startswith("row_pfet5v_pair: ring 1 nwell VDDA at") for line in result[1])


# A pfet row drawn without a ring ties its well with one tap strip, which is no guard ring
def test_built_layout_with_well_tap_only_fails():
    path = built("row_pfet_bare")
    assert_fail(run(path), "row_pfet_bare: ring 1 nwell VDD at (-0.2, -2.17)-(1.37, -1.88) um: FAIL open: tap is not a closed loop",
                "row_pfet_bare: FAIL no guard ring: no tap of the cell is a closed loop",
                "row_pfet_bare: FAIL diffusion: diffusion at (0.585, 1) um is outside any nwell ring",
                "rings: %s: FAIL" % path)


@pytest.mark.parametrize("name", ["quad_msb", "row_pfet"])
def test_built_layout_with_cut_ring_fails(tmp_path, name):
    layout = db.Layout()
    layout.read(str(ROOT / built(name)))
    top = layout.top_cell()
    layout.flatten(top.cell_index(), -1, True)

    # Cut a 0.5 um gap through the bottom of the tap loop
    tap = layout.layer(*TAP)
    region = db.Region(top.begin_shapes_rec(tap))
    bottom = region.bbox().to_dtype(layout.dbu)
    middle = bottom.center().x
    gap = db.DBox(middle - 0.25, bottom.bottom - 0.1, middle + 0.25, bottom.bottom + 0.4)
    region -= db.Region(gap.to_itype(layout.dbu))
    top.shapes(tap).clear()
    top.shapes(tap).insert(region)

    path = tmp_path / (name + ".gds")
    layout.write(str(path))
    assert_fail(run(path), "%s: ring 1" % name, "FAIL open: tap is not a closed loop")


def test_built_layout_with_missing_cell_fails(tmp_path):
    data = drop_structure((ROOT / built("inv_ring")).read_bytes(), "inv_ring_n")
    path = tmp_path / "inv_ring.gds"
    path.write_bytes(data)

    layout = db.Layout()
    layout.read(str(path))
    assert [cell.name for cell in layout.each_cell() if cell.is_ghost_cell()] == ["inv_ring_n"]
    assert_fail(run(path), "%s: FAIL cell inv_ring_n is referenced but not defined in the file" % path)


# Layouts drawn here by batch Magic

# A quad whose own ring is cut, wrapped in a closed ring by gazlay::ring.
# 58 internal units are the 0.29 um tap.
CUT_QUAD = """
lappend auto_path {%(gazlay)s}
package require gazlay
gazlay::output {%(folder)s}
gazlay::quad cut_quad -device nfet_01v8 -w 0.42 -l 0.15 -fingers 1 -pattern ABCD

proc cut {x1 y1 x2 y2} {
    box values ${x1}i ${y1}i ${x2}i ${y2}i
    erase psd
    erase psc
}
load cut_quad
select top cell
lassign [box values] left bottom right top
%(cut)s

gazlay::ring cut_ring -type substrate -around cut_quad
load cut_ring
select top cell
gds write {%(gds)s}
quit -noprompt
"""

MAGIC_CUTS = {
    "slice": """
set middle [expr {($bottom + $top) / 2}]
cut $left [expr {$middle - 20}] [expr {$left + 58}] [expr {$middle + 20}]
""",
    "sides": """
cut $left $bottom $right [expr {$bottom + 58}]
cut $left [expr {$top - 58}] $right $top
""",
    "corners": """
foreach x [list $left [expr {$right - 98}]] {
    foreach y [list $bottom [expr {$top - 98}]] {
        cut $x $y [expr {$x + 98}] [expr {$y + 98}]
    }
}
""",
}


def cut_quad(tmp_path, cut):
    """Tap pieces of the cut quad and its wrapper, narrowest first, and the GDS."""
    gds = tmp_path / "cut_ring.gds"
    script = tmp_path / "cut_ring.tcl"
    script.write_text(CUT_QUAD % {"gazlay": ROOT / "gazlay", "folder": tmp_path, "gds": gds, "cut": MAGIC_CUTS[cut]})
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    try:
        magic = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
            cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300,
        )
    except FileNotFoundError:
        pytest.fail("magic is not installed")
    assert gds.is_file(), "magic wrote no GDS:\n" + magic.stdout + magic.stderr

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    tap = db.Region(top.begin_shapes_rec(layout.layer(*TAP))).merged()
    return sorted(tap.each(), key=lambda polygon: polygon.bbox().width()), gds


def test_cut_quad_inside_wrapper_ring_fails(tmp_path):
    loops, gds = cut_quad(tmp_path, "slice")

    # The quad's loop is cut, the wrapper's loop is closed
    assert [polygon.holes() for polygon in loops] == [0, 1]
    assert not loops[0].is_box()
    assert loops[0].bbox().inside(loops[1].bbox())

    lines = assert_fail(run(gds), "cut_ring: ring 2 substrate VSS at", "FAIL open: tap is not a closed loop")
    assert any(line.startswith("cut_ring: ring 1 substrate VSS at") and line.endswith(": pass") for line in lines), "\n".join(lines)


# The pieces are plain rectangles inside the wrapper, which only their ring marks tell from tap strips
@pytest.mark.parametrize("cut", ["sides", "corners"])
def test_quad_ring_cut_into_pieces_inside_wrapper_ring_fails(tmp_path, cut):
    pieces, gds = cut_quad(tmp_path, cut)
    assert len(pieces) == PIECES[cut] + 1
    assert all(piece.is_box() for piece in pieces[:-1])
    assert pieces[-1].holes() == 1

    lines = assert_fail(run(gds))
    report = "\n".join(lines)
    opened = [line for line in lines if line.startswith("cut_ring: ring ") and line.endswith(": FAIL open: tap is not a closed loop")]
    assert len(opened) == PIECES[cut], report
    assert ring_line_of(lines, "cut_ring", 1).endswith(": pass"), report
    assert not any(line.startswith("cut_ring: tap ") for line in lines), report


def ring_line_of(lines, cell, number):
    found = [line for line in lines if line.startswith("%s: ring %d " % (cell, number))]
    assert len(found) == 1, "\n".join(lines)
    return found[0]
