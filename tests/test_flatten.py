# The netlist flattener: expansion against hand-written results, bad input, and
# one cell simulated hierarchical and flat

import re
import subprocess
import sys
from pathlib import Path

import pytest

from kit import header

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "flatten_netlist.py"
HIERARCHY = ROOT / "build" / "xschem" / "mixdac_hier.spice"

NESTED = """* two levels with parameters
.subckt top A B VSS
X1 A n1 VSS pair k=2
X2 n1 B VSS pair
.ends
.subckt pair IN OUT VSS k=3
XMA OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={2*k} nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ m=1
XI IN mid VSS inner w={max(k/4,0.42)}
.ends
.subckt inner A Y VSS w=1
XMB Y A VSS VSS sky130_fd_pr__pfet_01v8 L=0.15 W={w}
.ends
"""


def flatten(tmp_path, text, top="top"):
    path = tmp_path / "in.spice"
    path.write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), top], capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def test_nested_parameters_by_hand(tmp_path):
    # X1 has k=2: W = 4, ad = 4 * 0.29 = 1.16, inner w = max(0.5, 0.42) = 0.5
    # X2 keeps k=3: W = 6, ad = 1.74, inner w = max(0.75, 0.42) = 0.75
    status, stdout, stderr = flatten(tmp_path, NESTED)
    assert status == 0, stderr
    assert stdout.splitlines()[1:] == [
        ".subckt top A B VSS",
        "x1.XMA n1 A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 m=1",
        "x1.xi.XMB x1.mid A VSS VSS sky130_fd_pr__pfet_01v8 L=0.15 W=0.5",
        "x2.XMA B n1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 m=1",
        "x2.xi.XMB x2.mid n1 VSS VSS sky130_fd_pr__pfet_01v8 L=0.15 W=0.75",
        ".ends top",
    ]


@pytest.mark.parametrize("text, message", [
    (NESTED.replace("W={2*k}", "W={2*kk}"), "cannot evaluate {2*kk}"),
    (NESTED.replace("X2 n1 B VSS pair", "X2 n1 B pair"), "X2 has 2 nets, pair has 3 ports"),
    (NESTED.replace("ad='int", "ad=int"), "unclosed quote"),
    (NESTED.replace(".ends\n.subckt inner", ".subckt inner"), ".subckt inside .subckt pair"),
    (NESTED.replace(".subckt inner A Y VSS w=1\n", ".subckt inner A Y VSS w=1\nR1 A Y 1k\n"), "only subcircuit calls"),
    (NESTED.replace(".subckt top A B VSS", ".subckt top A B VSS g=1"), "takes parameters"),
    (NESTED.replace("W={2*k}", "W={2*k/0}"), "cannot evaluate"),
])
def test_bad_netlists_fail(tmp_path, text, message):
    status, stdout, stderr = flatten(tmp_path, text)
    assert status == 1
    assert message in stderr, stderr
    assert stdout == ""


def test_missing_top_and_file_fail(tmp_path):
    status, _, stderr = flatten(tmp_path, NESTED, top="nothing")
    assert status == 1 and "no .subckt nothing" in stderr
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.spice"), "top"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1 and "absent.spice" in result.stderr


def operating_point(tmp_path, name, cells):
    deck = "\n".join([
        "* one MSB cell, " + name, header(), ".temp 27",
        "Vdd vdd 0 1.8", "Vout outp 0 3.2", "Voutn outn 0 3.2", "Vd d 0 1.8", "Vclk clk 0 1.8",
        "Vlop lop 0 1.8", "Vlon lon 0 0", "Vcs cs 0 0.36", "Vbs vbs 0 1.07", "Vbc vbc 0 1.435", "Vc vc 0 2.64",
        "xc outp outn d clk lop lon cs vbs vbc vc vdd 0 cell",
        cells, ".control", "op", "print v(xc.xstack.x) v(xc.xstack.a) v(xc.xstack.sp) v(xc.dp) i(vout) i(vcs)", ".endc", ".end", ""])
    folder = tmp_path / name
    folder.mkdir()
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset numdgt=10\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:]
    return dict(re.findall(r"^(\S+) = (\S+)", result.stdout, re.M))


def test_flat_cell_simulates_like_the_hierarchy(tmp_path):
    if not HIERARCHY.is_file():
        pytest.fail("%s is missing, run make schematics first" % HIERARCHY.relative_to(ROOT))
    text = HIERARCHY.read_text()
    # the cell and what it calls, as xschem wrote them
    keep = []
    for name in ("cell", "stack", "drivers", "latch", "inv", "nand"):
        match = re.search(r"^\.subckt %s .*?^\.ends" % name, text, re.S | re.M)
        if match:
            keep.append(match.group(0))
    hierarchical = "\n".join(keep)
    wrapper = ".subckt one OUTP OUTN D CLK LOP LON CS VBS VBC VC VDD VSS\n" \
              "xm OUTP OUTN D CLK LOP LON CS VBS VBC VC VDD VSS cell units=16 wsw=16 wlo=16 wcas=20\n.ends\n"
    status, flat, stderr = flatten(tmp_path, hierarchical + "\n" + wrapper, top="one")
    assert status == 0, stderr
    flat = flat.replace(".subckt one ", ".subckt cell ").replace("xm.", "")
    first = operating_point(tmp_path, "hierarchical", hierarchical)
    second = operating_point(tmp_path, "flat", flat)
    assert set(first) == set(second) and len(first) == 6
    for name in first:
        assert float(second[name]) == pytest.approx(float(first[name]), rel=1e-6, abs=1e-12), name
