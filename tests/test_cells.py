# The layout cells' LVS netlists against the block: each is one part of the flat block, device for device

import re
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
EXPORTED = ROOT / "build" / "xschem"

# layout cell, the block instance whose part it is, and the part's prefix in the flat block
PARTS = [
    ("cell_msb", "xt7.xstack."), ("cell_b8", "xb3.xstack."), ("cell_b4", "xb2.xstack."),
    ("cell_b2", "xb1.xstack."), ("cell_b1", "xb0.xstack."), ("drivers_msb", "xt7.xdrivers."),
    ("drivers_b8", "xb3.xdrivers."), ("drivers_b4", "xb2.xdrivers."), ("drivers_b2", "xb1.xdrivers."),
    ("drivers_b1", "xb0.xdrivers."), ("bias", "xbias."),
]


def exported(name):
    path = EXPORTED / name
    assert path.exists(), "no exported %s; run make schematics first" % path
    return path.read_text()


def devices(text, prefix=""):
    """Each kit device under prefix as (name, model, W, L, m), the prefix taken off the name."""
    found = Counter()
    for line in text.splitlines():
        if not line.lower().startswith(prefix.lower()) or not re.match(r"^[Xx]\S* ", line):
            continue
        words = line.split()
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        try:
            size = tuple(float(values[key]) for key in ("W", "L", "m"))
        except (KeyError, ValueError):
            raise ValueError("device without numeric W, L and m: %s" % line)
        found[(words[0][len(prefix):].lower(), model) + size] += 1
    return found


def difference(cell, block, prefix):
    """Devices of the cell's netlist that the block's part lacks, and the other way round."""
    mine, theirs = devices(cell), devices(block, prefix)
    if not mine:
        raise ValueError("no kit device in the cell's netlist")
    return sorted(mine - theirs), sorted(theirs - mine)


@pytest.fixture(scope="module")
def block():
    return exported("mixdac.spice")


@pytest.mark.parametrize("name, prefix", PARTS, ids=[name for name, _ in PARTS])
def test_cell_is_its_part_of_the_block(block, name, prefix):
    assert difference(exported(name + ".spice"), block, prefix) == ([], [])


def test_parts_cover_every_device_of_a_cell(block):
    # the stack and the drivers of T[7] hold every device of the cell
    cell = devices(block, "xt7.")
    assert sum(cell.values()) == sum(devices(block, "xt7.xstack.").values()) + sum(devices(block, "xt7.xdrivers.").values())
    assert sum(devices(exported("cell_msb.spice")).values()) == 13
    assert sum(devices(exported("drivers_msb.spice")).values()) == 36


def test_changed_width_and_missing_device_are_found(block):
    text = exported("cell_msb.spice")
    line = re.search(r"^XM4 .*$", text, re.M).group(0)
    mine, theirs = difference(text.replace(line, line.replace(" W=16 ", " W=16.5 ")), block, "xt7.xstack.")
    assert [device[0] for device in mine] == ["xm4"] and [device[0] for device in theirs] == ["xm4"]
    mine, theirs = difference(text.replace(line + "\n", ""), block, "xt7.xstack.")
    assert mine == [] and [device[0] for device in theirs] == ["xm4"]


def test_garbled_or_empty_netlist_fails(block):
    with pytest.raises(ValueError, match="numeric W"):
        difference("XM2 a DP x VSS sky130_fd_pr__nfet_01v8 L=0.15 W=wide m=1\n", block, "xt7.xstack.")
    with pytest.raises(ValueError, match="no kit device"):
        difference(".subckt cell_msb A\n.ends\n", block, "xt7.xstack.")
