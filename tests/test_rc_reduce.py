# The reduction of our own RC netlists: small hand-made extractions whose
# reduced networks and capacitors are worked by hand, and bad input

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "rc_reduce.py"

LVS = """* cell as drawn
.subckt cell VSS A Y
XM1 x A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM2 Y A x VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends cell
"""

# Capacitance only: 2 fF from A, 1 fF from Y and 0.5 fF from the unlabelled
# net a_0_0 to the substrate (VSS), 0.5 fF between A and Y and 0.1 fF between
# A and a_0_0
C_PASS = """* c pass
.subckt cell_flat A Y VSS
X0 a_0_0# A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 Y A a_0_0# VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 A VSS 2f
C1 Y VSS 1f
C2 A Y 0.5f
C3 a_0_0# VSS 0.5f
C4 a_0_0# A 0.1f
.ends
"""

# subcell labels on a_0_0
NAMES = "a_0_0 sub_0.x sub_1.x\n"

# With resistance. A: 10 and 20 ohm in series to the gates. Y: 5 and 20 ohm
# in parallel, then a dangling piece of 7 and 3 ohm. VSS: a star of 10, 20
# and 40 ohm around VSS.n0. Each piece carries its share of the whole
# capacitance of its net, coupling included, as Magic writes it.
RC_PASS = """* rc pass
.subckt cell_flat A Y
+ VSS
X0 a_0_0.t0 A.t0 VSS.t0 VSS.t1 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 Y.t0 A.t1 a_0_0.t1 VSS.t1 sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 A A.n0 10
R1 A.n0 A.t0 20
R2 A.t0 A.t1 1
R3 Y Y.t0 5
R4 Y Y.t0 20
R5 Y.t0 Y.n1 7
R6 Y.n1 Y.n2 3
R7 VSS VSS.n0 10
R8 VSS.n0 VSS.t0 20
R9 VSS.n0 VSS.t1 40
R10 a_0_0.t0 a_0_0.t1 4
C0 A.n0 VSS 1.5f
C1 A.t0 VSS 1f
C2 Y.t0 VSS 0.5f
C3 Y.n1 VSS 0.6f
C4 Y.n2 VSS 0.4f
C5 a_0_0.t0 VSS 0.25f
C6 a_0_0.t1 VSS 0.25f
C7 A Y 0.5f
.ends
"""


def run(tmp_path, rc=RC_PASS, c=C_PASS, lvs=LVS, names=NAMES, extra=()):
    for name, text in (("rc.spice", rc), ("c.spice", c), ("lvs.spice", lvs), ("cell.names", names)):
        if text is not None:
            (tmp_path / name).write_text(text)
    command = [sys.executable, str(SCRIPT), "--rc", str(tmp_path / "rc.spice"), "--c", str(tmp_path / "c.spice"),
               "--lvs", str(tmp_path / "lvs.spice"), "--cell", "cell", "--names", str(tmp_path / "cell.names"), *extra]
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def parse(text):
    """Header, devices, resistors {(a, b): ohm} and capacitors {(a, b): fF}."""
    header, devices, resistors, capacitors = None, [], {}, {}
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0] == ".subckt":
            header = words[1:]
        elif words[0][0] == "X":
            devices.append(words[1:5])
        elif words[0][0] in "RC":
            key = tuple(sorted(words[1:3]))
            table = resistors if words[0][0] == "R" else capacitors
            assert key not in table, line
            table[key] = float(words[3]) * (1 if words[0][0] == "R" else 1e15)
    return header, devices, resistors, capacitors


def test_exact_steps_by_hand(tmp_path):
    status, stdout, stderr = run(tmp_path)
    assert status == 0, stderr
    header, devices, resistors, capacitors = parse(stdout)

    # ports in the LVS netlist's order; a_0_0 takes the name x of the LVS
    # netlist, and its first piece of the largest capacitance carries it
    assert header == ["cell", "VSS", "A", "Y"]
    assert devices == [["x", "A__t0", "VSS__t0", "VSS__t1"], ["Y__t0", "A__t1", "x__t1", "VSS__t1"]]

    # series 10 + 20; parallel 5 || 20 = 4; the dangling Y.n1 and Y.n2 gone;
    # the star 10, 20, 40 (sum of conductances 0.175 S) becomes
    # 0.175 / (0.1 * 0.05) = 35, 0.175 / (0.1 * 0.025) = 70 and
    # 0.175 / (0.05 * 0.025) = 140 ohm
    expected = {("A", "A__t0"): 30, ("A__t0", "A__t1"): 1, ("Y", "Y__t0"): 4, ("VSS", "VSS__t0"): 35,
                ("VSS", "VSS__t1"): 70, ("VSS__t0", "VSS__t1"): 140, ("x", "x__t1"): 4}
    assert resistors.keys() == expected.keys()
    for key, ohms in expected.items():
        assert resistors[key] == pytest.approx(ohms, rel=1e-5), key
    counts = dict((line[len("rc_reduce: "):36].strip(), int(line.split()[-4]))
                  for line in stderr.splitlines() if line.startswith("rc_reduce: "))
    assert counts == {"extracted": 11, "parallel merging": 10, "dangling pieces": 8, "series merging": 7,
                      "elimination without fill": 7}


def test_capacitance_of_the_c_pass_with_coupling_once(tmp_path):
    status, stdout, stderr = run(tmp_path)
    assert status == 0, stderr
    _, _, _, capacitors = parse(stdout)

    # A's 2 fF is spread 1.5 : 1 over A.n0 and A.t0 (1.2 and 0.8 fF); A.n0 then
    # goes to A and A.t0 in the conductance ratio 0.1 : 0.05, so A gets 0.8 fF
    # and A.t0 0.4 + 0.8 = 1.2 fF. Y's 1 fF is spread 0.5 : 0.6 : 0.4 and the
    # dangling pieces fall back on Y.t0. The couplings stay 0.5 and 0.1 fF,
    # once, the second on the piece that carries x's name.
    expected = {("A", "VSS"): 0.8, ("A__t0", "VSS"): 1.2, ("VSS", "Y__t0"): 1.0,
                ("VSS", "x"): 0.25, ("VSS", "x__t1"): 0.25, ("A", "Y"): 0.5, ("A", "x"): 0.1}
    assert capacitors.keys() == expected.keys()
    for key, femtofarads in expected.items():
        assert capacitors[key] == pytest.approx(femtofarads, rel=1e-5), key
    assert sum(capacitors.values()) == pytest.approx(4.1, rel=1e-6)


def test_device_terminal_is_kept(tmp_path):
    # VSS.t1 hangs on one resistor but is a device terminal; without the
    # device it is a dangling piece and goes, and the star becomes a series
    # pair of 10 + 20 ohm
    status, stdout, stderr = run(tmp_path)
    assert status == 0, stderr
    assert ("VSS", "VSS__t1") in parse(stdout)[2]

    rc = RC_PASS.replace("X1 Y.t0 A.t1 a_0_0.t1 VSS.t1", "X1 Y.t0 A.t1 a_0_0.t1 VSS.t0")
    rc = rc.replace("X0 a_0_0.t0 A.t0 VSS.t0 VSS.t1", "X0 a_0_0.t0 A.t0 VSS.t0 VSS.t0")
    status, stdout, stderr = run(tmp_path, rc=rc)
    assert status == 0, stderr
    resistors = parse(stdout)[2]
    assert not any("VSS__t1" in key for key in resistors)
    assert resistors[("VSS", "VSS__t0")] == pytest.approx(30, rel=1e-5)


# VSS.n0 has four spokes of 100 ohm to device terminals that a hub joins by
# 1 ohm each. Eliminating it would add six resistors of
# 0.04 / (0.01 * 0.01) = 400 ohm, each with a detour of 2 ohm through the hub,
# which is 0.005 of 400 ohm, in two resistors.
DETOUR_RC = """* detour
.subckt cell_flat A VSS
X0 VSS.t0 A.t0 VSS.t1 VSS.t4 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 VSS.t2 A.t0 VSS.t3 VSS.t4 sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 VSS VSS.t4 1
R1 VSS.n0 VSS.t0 100
R2 VSS.n0 VSS.t1 100
R3 VSS.n0 VSS.t2 100
R4 VSS.n0 VSS.t3 100
R5 VSS.t4 VSS.t0 1
R6 VSS.t4 VSS.t1 1
R7 VSS.t4 VSS.t2 1
R8 VSS.t4 VSS.t3 1
R9 A A.t0 5
C0 A.t0 VSS 1f
C1 VSS.n0 VSS 3f
.ends
"""
DETOUR_C = """* c pass
.subckt cell_flat A VSS
X0 VSS A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 VSS A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 A VSS 1f
.ends
"""
DETOUR_LVS = """* two devices
.subckt cell A VSS
XM1 VSS A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM2 VSS A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends
"""


@pytest.mark.parametrize("ratio, steps, left_out", [
    ("0.0051", "2", True),
    ("0.0049", "2", False),
    ("0.0051", "1", False),
    ("0", "4", False),
])
def test_detour_leaves_a_resistor_out(tmp_path, ratio, steps, left_out):
    status, stdout, stderr = run(tmp_path, rc=DETOUR_RC, c=DETOUR_C, lvs=DETOUR_LVS,
                                 extra=("--ratio", ratio, "--steps", steps))
    assert status == 0, stderr
    resistors = parse(stdout)[2]
    spokes = [key for key in resistors if "VSS__n0" in key]
    assert resistors[("VSS__t0", "VSS__t4")] == pytest.approx(1, rel=1e-6)
    if left_out:
        assert not spokes
        assert len(resistors) == 6
        assert "detours under %g" % float(ratio) in stderr
    else:
        assert len(spokes) == 4
        assert len(resistors) == 10


def test_detour_never_runs_through_the_eliminated_node(tmp_path):
    # without the hub the only path between two spokes' ends is through
    # VSS.n0 itself (200 ohm, under 0.6 of 400 ohm)
    rc = "\n".join(line for line in DETOUR_RC.splitlines() if not line.startswith(("R5", "R6", "R7", "R8"))) + "\n"
    rc = rc.replace("R0 VSS VSS.t4 1", "R0 VSS VSS.t4 1\nR5 VSS.t4 VSS.t0 1")
    status, stdout, stderr = run(tmp_path, rc=rc, c=DETOUR_C, lvs=DETOUR_LVS, extra=("--ratio", "0.6", "--steps", "4"))
    assert status == 0, stderr
    assert len([key for key in parse(stdout)[2] if "VSS__n0" in key]) == 4


@pytest.mark.parametrize("names, expected", [
    ("a_0_0 sub_0.x sub_1.x\n", "x"),
    ("a_0_0 sub_0.x sub_1.y\n", "a_0_0"),
    ("a_0_0 sub_0.X\n", "a_0_0"),
    ("", "a_0_0"),
])
def test_inner_net_takes_one_name_of_the_lvs_netlist(tmp_path, names, expected):
    # y is a net of the LVS netlist too, so two names leave a_0_0 as it is
    lvs = LVS.replace("XM2 Y A x VSS", "XM2 Y A x VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15\nXM3 y A x")
    status, stdout, stderr = run(tmp_path, names=names, lvs=lvs)
    assert status == 0, stderr
    assert parse(stdout)[1][0][0] == expected


def test_missing_files_fail(tmp_path):
    for missing in ("rc", "c", "lvs"):
        texts = {"rc": RC_PASS, "c": C_PASS, "lvs": LVS}
        texts[missing] = None
        for name in ("rc.spice", "c.spice", "lvs.spice", "cell.names"):
            (tmp_path / name).unlink(missing_ok=True)
        status, stdout, stderr = run(tmp_path, **texts)
        assert status == 1 and "cannot read" in stderr and stdout == "", missing


@pytest.mark.parametrize("which, old, new, message", [
    ("rc", "R3 Y Y.t0 5", "R3 Y Y.t0 five", "'five' is not a number"),
    ("rc", "R3 Y Y.t0 5", "R3 Y Y.t0 -5", "resistor of -5 ohm"),
    ("rc", "R3 Y Y.t0 5", "R3 Y A.t0 5", "resistor between nets Y and A"),
    ("rc", "R3 Y Y.t0 5", "R3 Y Y.t0", "resistor without a value"),
    ("rc", "R3 Y Y.t0 5", "L3 Y Y.t0 5n", "unknown element L3"),
    ("rc", "R3 Y Y.t0 5", "R3 Y Z.t0 5", "node Z.t0 belongs to no net"),
    ("rc", ".ends\n", "", ".subckt not closed"),
    ("rc", ".subckt cell_flat A Y\n+ VSS", ".subckt cell_flat A Y", "different ports"),
    ("c", "C2 A Y 0.5f", "C2 A Y 0.5q", "'0.5q' is not a number"),
    ("c", "C2 A Y 0.5f", "C2 A", "C2 without a value"),
    ("lvs", ".subckt cell VSS A Y", ".subckt cell VSS A Y Z", "no port Z in the extraction"),
    ("lvs", ".subckt cell VSS A Y", ".subckt cell VSS A", "ports Y that the LVS netlist has not"),
    ("lvs", ".subckt cell VSS A Y", ".subckt other VSS A Y", "holds 0 of .subckt cell"),
    ("names", "a_0_0 sub_0.x sub_1.x", "a_0_0", "a net without a label"),
])
def test_garbled_netlists_fail(tmp_path, which, old, new, message):
    texts = {"rc": RC_PASS, "c": C_PASS, "lvs": LVS, "names": NAMES}
    assert old in texts[which]
    texts[which] = texts[which].replace(old, new)
    status, stdout, stderr = run(tmp_path, **texts)
    assert status == 1, stdout
    assert message in stderr, stderr
    assert stdout == ""


def test_netlist_without_resistors_fails(tmp_path):
    rc = "\n".join(line for line in RC_PASS.splitlines() if not line.startswith("R")) + "\n"
    status, stdout, stderr = run(tmp_path, rc=rc)
    assert status == 1 and "holds no resistor" in stderr
