# The Magic extraction of our own RC netlists: one tie per port on a case
# with five VSS labels, inner net names of a hierarchical case, bad input

import os
import subprocess
from pathlib import Path

import pytest

from gds_records import records

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "rc_extract.tcl"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"

TEXT, LAYER, XY, STRING = 0x0C, 0x0D, 0x10, 0x19


def gds(name):
    path = ROOT / "build" / "gds" / ("%s.gds" % name)
    if not path.is_file():
        pytest.fail("%s is missing, run make cases first" % path.relative_to(ROOT))
    return path


def extract(tmp_path, cell, path):
    environment = dict(os.environ, CELL=cell, GDS=str(path), FOLDER=str(tmp_path / cell))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(SCRIPT)],
                            env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


def labels(path):
    """Text, layer and place of every label, in the order of the stream."""
    found = []
    layer = place = None
    for record in records(path.read_bytes()):
        kind = record[2] if len(record) > 2 else None
        if kind == TEXT:
            layer = place = None
        elif kind == LAYER:
            layer = int.from_bytes(record[4:6], "big", signed=True)
        elif kind == XY and layer is not None:
            place = (int.from_bytes(record[4:8], "big", signed=True), int.from_bytes(record[8:12], "big", signed=True))
        elif kind == STRING and place is not None:
            found.append((record[4:].rstrip(b"\0").decode(), layer, place))
    return found


def test_port_tied_at_its_first_label(tmp_path):
    path = gds("src_2x2")
    # the grid's label on metal4 first, then the pin box beside it and the ring's four marks
    vss = [label for label in labels(path) if label[0] == "VSS"]
    assert len(vss) == 6 and vss[0][1] == 71
    status, log = extract(tmp_path, "src_2x2", path)
    assert status == 0, log[-2000:]
    assert "VSS tied at the first of its 6 labels" in log

    # Magic's .ext is in units of 5 nm here, the GDS in 1 nm
    ports = [line.split() for line in (tmp_path / "src_2x2" / "src_2x2_flat.ext").read_text().splitlines()
             if line.startswith('port "VSS"')]
    assert len(ports) == 1
    x, y = vss[0][2]
    assert [int(ports[0][3]) * 5, int(ports[0][4]) * 5] == [x, y]
    for view in ("c", "rc"):
        header = (tmp_path / "src_2x2" / ("src_2x2.%s.spice" % view)).read_text().split(".subckt", 1)[1]
        assert "VSS" in header.split("\nX", 1)[0]


def test_inner_nets_listed_with_their_subcell_labels(tmp_path):
    status, log = extract(tmp_path, "stack_u3", gds("stack_u3"))
    assert status == 0, log[-2000:]
    names = {line.split()[0]: line.split()[1:] for line in (tmp_path / "stack_u3" / "stack_u3.names").read_text()
             .splitlines()}
    leaves = set(label.rsplit(".", 1)[-1] for labels in names.values() for label in labels)
    assert {"x", "a", "b", "sp", "sn"} <= leaves
    # the resistive pass saw no subcell label, so its inner nets are Magic's a_X_Y
    rc = (tmp_path / "stack_u3" / "stack_u3.rc.spice").read_text().split("\nX", 1)[1]
    assert "stack_u3_" not in rc
    for name in names:
        assert name.startswith("a_") and name + "." in rc, name


def test_missing_gds_and_cell_fail(tmp_path):
    status, log = extract(tmp_path, "src_2x2", tmp_path / "absent.gds")
    assert status != 0 and "rc_extract: no GDS at" in log
    status, log = extract(tmp_path, "nothing", gds("src_2x2"))
    assert status != 0 and "holds no cell nothing" in log
