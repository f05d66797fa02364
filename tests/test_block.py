# The block's top cell names every port and every net that a testbench probes

import re
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "mixdac.gds"
BLOCK = ROOT / "build" / "xschem" / "mixdac.spice"
BENCHES = [ROOT / "build" / "xschem" / name for name in ("dc.spice", "tran.spice", "twotone.spice")]

# li1 to met5, any purpose: signoff and Magic take a text on these as a net name
METALS = range(67, 73)


def top_labels(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    labels = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).layer in METALS:
            for shape in top.shapes(index).each():
                if shape.is_text():
                    labels.add(shape.text_string.lower())
    return labels


def ports(path):
    for line in path.read_text().splitlines():
        if line.lower().startswith(".subckt mixdac "):
            return line.split()[2:]
    raise ValueError(f"{path}: no .subckt mixdac line")


def word_list(text, name, path):
    found = re.search(r"^set %s = \(([^)]*)\)" % name, text, re.M)
    if not found or not found.group(1).split():
        raise ValueError(f"{path}: no list {name}")
    return found.group(1).split()


def probes(paths):
    """Nets inside the block that the benches read, as the flat schematic names them."""
    names = set()
    for path in paths:
        text = path.read_text()
        names.update(re.findall(r"xdut\.([a-z0-9_.\[\]]+)\)", text))
        if "set cellnets" in text:
            for cell in word_list(text, "cells", path):
                names.update(f"{cell}.{net}" for net in word_list(text, "cellnets", path))
    if not names:
        raise ValueError("no probe in the benches")
    return sorted(names)


def missing(labels, names):
    return [name for name in names if name.lower() not in labels]


@pytest.fixture(scope="module")
def labels():
    return top_labels(GDS)


def test_every_port_labelled(labels):
    assert len(ports(BLOCK)) == 28
    assert missing(labels, ports(BLOCK)) == []


def test_every_probe_labelled(labels):
    names = probes(BENCHES)
    assert {"vbc", "vc", "xt7.dp", "xb0.xstack.x", "xt14.xdrivers.xlon.m"} <= set(names)
    assert len(names) == 19 * 25 + 2
    assert missing(labels, names) == []


def test_unlabelled_net_reported():
    assert missing({"outp", "xt7.dp"}, ["OUTP", "xt7.dp", "xt7.dn"]) == ["xt7.dn"]


def test_bench_without_cell_list_fails(tmp_path):
    bench = tmp_path / "tran.spice"
    bench.write_text("set cellnets = ( dp dn )\n")
    with pytest.raises(ValueError, match="no list cells"):
        probes([bench])


def test_block_netlist_without_subcircuit_fails(tmp_path):
    netlist = tmp_path / "mixdac.spice"
    netlist.write_text(".subckt other A B\n.ends\n")
    with pytest.raises(ValueError, match="no .subckt mixdac line"):
        ports(netlist)
