# The own-netlist check of scripts/array_check.sh: reports written by hand, and
# netlists made from signoff's RC netlist of src_dac

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "scripts" / "array_check.sh"
CASES = ROOT / "tests" / "cases" / "array"
SIGNOFF_RC = ROOT / "build" / "array" / "src_dac.rc.spice"
DEVICES = ROOT / "build" / "array" / "src_dac.devices"
PORTS = "DA DB DC DD DE DF DG DH DI DJ DK DL DM DN DO DR DW DX DY DZ".split()


def check(*arguments):
    result = subprocess.run(["bash", str(CHECK), *map(str, arguments)], cwd=ROOT,
                            capture_output=True, text=True, timeout=900)
    return result.returncode, result.stdout, result.stderr


def report(path, currents=None, sources=None):
    """A bench report: currents by port in uA, sources as (key, device, port, mV)."""
    currents = currents if currents is not None else {port: 240.0 for port in PORTS}
    sources = sources if sources is not None else [
        ("0.000,0.000", "X1", "DA", 0.20), ("9.475,0.000", "X2", "DB", 0.25), ("0.000,9.600", "X3", "DC", 0.15)]
    lines = ["# written by hand"]
    lines += ["current %s %.4f" % (port, value) for port, value in currents.items()]
    lines += ["source %s %s %s %.5f" % source for source in sources]
    lines.append("spread 0.10000 X2 9.475,0.000 X3 0.000,9.600")
    path.write_text("\n".join(lines) + "\n")
    return path


def compare(tmp_path, own_currents=None, own_sources=None):
    own = report(tmp_path / "own.txt", own_currents, own_sources)
    reference = report(tmp_path / "reference.txt")
    return check("compare", own, reference)


def worst(stdout, kind):
    line = next(line for line in stdout.splitlines() if line.startswith(kind + " "))
    return line.split()


# Limits, on reports written by hand

def test_equal_reports_pass(tmp_path):
    code, stdout, stderr = compare(tmp_path)
    assert code == 0, stderr
    assert stdout.splitlines()[-1] == "array_check: 20 currents and 3 unit sources compared: PASS"


@pytest.mark.parametrize("value, status", [(240.2403, 1), (240.2397, 0), (239.7597, 1), (239.7603, 0)])
def test_current_just_past_and_under_the_limit(tmp_path, value, status):
    currents = {port: 240.0 for port in PORTS}
    currents["DK"] = value
    code, stdout, stderr = compare(tmp_path, own_currents=currents)
    assert code == status, stdout + stderr
    words = worst(stdout, "current")
    assert words[1] == "DK" and words[-1] == ("FAIL" if status else "pass")


@pytest.mark.parametrize("value, status", [(0.55010, 1), (0.54990, 0), (-0.05010, 1), (-0.04990, 0)])
def test_source_just_past_and_under_the_limit(tmp_path, value, status):
    sources = [("0.000,0.000", "X1", "DA", 0.20), ("9.475,0.000", "X2", "DB", value), ("0.000,9.600", "X3", "DC", 0.15)]
    code, stdout, stderr = compare(tmp_path, own_sources=sources)
    assert code == status, stdout + stderr
    words = worst(stdout, "source")
    assert words[1:3] == ["X2", "9.475,0.000"] and words[-1] == ("FAIL" if status else "pass")


@pytest.mark.parametrize("first, last, expected", [(0.55, 0.30, "X1"), (0.30, 0.60, "X3"), (-0.15, 0.25, "X1")])
def test_worst_source_in_either_order(tmp_path, first, last, expected):
    sources = [("0.000,0.000", "X1", "DA", first), ("9.475,0.000", "X2", "DB", 0.25), ("0.000,9.600", "X3", "DC", last)]
    code, stdout, stderr = compare(tmp_path, own_sources=sources)
    assert code == 1, stdout + stderr
    assert worst(stdout, "source")[1] == expected


@pytest.mark.parametrize("first, last, expected", [(241.0, 240.5, "DA"), (240.5, 241.0, "DZ"), (240.5, 238.0, "DZ")])
def test_worst_current_in_either_order(tmp_path, first, last, expected):
    currents = {port: 240.0 for port in PORTS}
    currents["DA"], currents["DZ"] = first, last
    code, stdout, stderr = compare(tmp_path, own_currents=currents)
    assert code == 1, stdout + stderr
    assert worst(stdout, "current")[1] == expected


def test_devices_paired_by_place_not_name(tmp_path):
    # the same devices under other names and in another order
    sources = [("0.000,9.600", "X30", "DC", 0.15), ("0.000,0.000", "X10", "DA", 0.20), ("9.475,0.000", "X20", "DB", 0.25)]
    code, stdout, stderr = compare(tmp_path, own_sources=sources)
    assert code == 0, stdout + stderr


@pytest.mark.parametrize("sources, message", [
    ([("0.000,0.000", "X1", "DA", 0.20), ("0.000,9.600", "X3", "DC", 0.15)], "no device at 9.475,0.000 (X2 of the reference)"),
    ([("0.000,0.000", "X1", "DA", 0.20), ("9.475,0.000", "X2", "DB", 0.25), ("0.000,9.600", "X3", "DC", 0.15),
      ("9.475,9.600", "X4", "DD", 0.15)], "the own netlist has 4 unit devices, the reference 3"),
    ([("0.000,0.000", "X1", "DA", 0.20), ("9.475,0.000", "X2", "DC", 0.25), ("0.000,9.600", "X3", "DC", 0.15)],
     "drains into DC in the own netlist and DB in the reference"),
])
def test_unpaired_device_fails(tmp_path, sources, message):
    code, stdout, stderr = compare(tmp_path, own_sources=sources)
    assert code == 1 and message in stderr, stderr
    assert "PASS" not in stdout


def test_missing_current_fails(tmp_path):
    currents = {port: 240.0 for port in PORTS if port != "DW"}
    code, _, stderr = compare(tmp_path, own_currents=currents)
    assert code == 1 and "the own report has 19 currents, the reference 20" in stderr


@pytest.mark.parametrize("edit, message", [
    (("current DA 240.0000", "current DA 240.0O00"), "garbled line in the own report"),
    (("source 0.000,0.000 X1 DA 0.20000", "source 0.000,0.000 X1 0.20000"), "garbled line in the own report"),
    (("# written by hand", "unit X1 DA"), "garbled line in the own report"),
])
def test_garbled_report_fails(tmp_path, edit, message):
    own = report(tmp_path / "own.txt")
    own.write_text(own.read_text().replace(*edit))
    code, stdout, stderr = check("compare", own, report(tmp_path / "reference.txt"))
    assert code == 1 and message in stderr, stderr
    assert "PASS" not in stdout


def test_missing_report_fails(tmp_path):
    code, _, stderr = check("compare", tmp_path / "none.txt", report(tmp_path / "reference.txt"))
    assert code == 1 and "no report" in stderr
    (tmp_path / "empty.txt").write_text("")
    code, _, stderr = check("compare", report(tmp_path / "own.txt"), tmp_path / "empty.txt")
    assert code == 1 and "no report" in stderr


# Whole runs on the hand-made array and its map

def test_hand_made_netlist_against_itself_and_a_changed_copy(tmp_path):
    small = CASES / "small.spice"
    code, stdout, stderr = check(small, small, tmp_path / "same", CASES / "small.devices")
    assert code == 0, stdout + stderr
    assert "+0.0000 %" in stdout and "+0.00000 mV" in stdout
    # DB's source resistor from 90 to 140 ohm lifts its source by about 0.38 mV
    changed = tmp_path / "changed.spice"
    changed.write_text(small.read_text().replace("Rb VSS VSS__b 90", "Rb VSS VSS__b 140"))
    code, stdout, stderr = check(changed, small, tmp_path / "changed", CASES / "small.devices")
    assert code == 1, stdout + stderr
    words = worst(stdout, "source")
    assert words[1:3] == ["X12", "10.000,20.000"] and 0.35 < float(words[3]) < 0.40


def test_missing_netlist_fails(tmp_path):
    code, _, stderr = check(tmp_path / "none.spice", CASES / "small.spice", tmp_path / "run", CASES / "small.devices")
    assert code == 1 and "no own netlist" in stderr
    broken = tmp_path / "broken.spice"
    broken.write_text((CASES / "small.spice").read_text().replace("Rm VSS__m VSS 20", "Rm VSS__m VSS 2O"))
    code, _, stderr = check(broken, CASES / "small.spice", tmp_path / "run", CASES / "small.devices")
    assert code == 1 and "the own netlist gave no operating point" in stderr


# Netlists made from signoff's RC netlist of src_dac

def signoff_netlist():
    assert SIGNOFF_RC.exists() and DEVICES.exists(), "no %s or %s; run make array-op first" % (SIGNOFF_RC, DEVICES)
    return SIGNOFF_RC.read_text()


def merged(text, threshold):
    """Every resistor under threshold ohm shorted, its two nodes made one."""
    lines = text.splitlines()
    ports = set(next(line for line in lines if line.startswith(".subckt ")).split()[2:])
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for line in lines:
        words = line.split()
        if words and words[0][0] in "Rr" and float(words[3]) < threshold:
            a, b = root(words[1]), root(words[2])
            if a == b:
                continue
            assert not (a in ports and b in ports), "ports %s and %s would merge" % (a, b)
            if a in ports:
                a, b = b, a
            parent[a] = b
    out, dropped = [], 0
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "RrCcXx":
            out.append(line)
            continue
        if words[0][0] in "Rr" and float(words[3]) < threshold:
            dropped += 1
            continue
        count = 3 if words[0][0] in "RrCc" else 5
        nodes = [root(word) for word in words[1:count]]
        if words[0][0] in "Cc" and nodes[0] == nodes[1]:
            continue
        out.append(" ".join([words[0]] + nodes + words[count:]))
    return "\n".join(out) + "\n", dropped


def planted(text, device, ohms):
    """A resistor in series with one device's source, on a node of its own."""
    line = re.search(r"^%s (\S+) (\S+) (\S+) (\S+) .*$" % device, text, re.M)
    first, _, second, _ = line.groups()
    source = first if first.startswith("VSS__") else second
    assert source.startswith("VSS__") and source != (second if source == first else first)
    words = line.group(0).split()
    words[1 if source == first else 3] = "planted_source"
    return text.replace(line.group(0), " ".join(words) + "\nRplanted planted_source %s %s" % (source, ohms))


def test_signoff_netlist_with_small_resistors_merged_passes(tmp_path):
    text, dropped = merged(signoff_netlist(), 1.0)
    assert dropped > 0
    own = tmp_path / "merged.spice"
    own.write_text(text)
    code, stdout, stderr = check(own, SIGNOFF_RC, tmp_path / "run", DEVICES)
    assert code == 0, stdout + stderr
    print("%d resistors under 1 ohm merged\n%s" % (dropped, stdout))


def test_signoff_netlist_with_a_planted_drop_fails(tmp_path):
    # about 5 mV at one finger of DA carrying some 7.5 uA
    own = tmp_path / "planted.spice"
    devices = [line.split() for line in DEVICES.read_text().splitlines() if not line.startswith("#")]
    name, _, x, y, first, second = next(words for words in devices if "DA" in words[4:])
    own.write_text(planted(signoff_netlist(), name, 690))
    code, stdout, stderr = check(own, SIGNOFF_RC, tmp_path / "run", DEVICES)
    assert code == 1, stdout + stderr
    words = worst(stdout, "source")
    assert words[1:3] == [name, "%s,%s" % (x, y)]
    assert 4.5 < float(words[3]) < 5.5
    assert words[-1] == "FAIL"
