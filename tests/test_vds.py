# The tran bench's switch-voltage row: its device lists against the flat block, and
# stand-in cells whose every saved net is a source we set

import re
import subprocess
from collections import Counter
from pathlib import Path

import pytest
from standin import with_cell

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "scripts" / "run_bench.sh"
EXPORTED = ROOT / "build" / "xschem"
STANDIN = ROOT / "tests" / "cases" / "benches" / "standin_vds.spice"

LISTS = ("cells", "inputs", "datanets", "cellnets", "pairdevices", "pairdrains", "pairsources",
         "updevices", "upnodes", "downdevices", "downnodes", "datadevices", "datanodes")
PER_CELL = 42


def exported(name):
    path = EXPORTED / name
    assert path.exists(), "no exported %s; run make schematics first" % path
    return path.read_text()


# Coverage

def bench_lists(text):
    """The control block's word lists, each set exactly once."""
    lists = {}
    for name in LISTS:
        lines = re.findall(r"^set %s = (.*)$" % name, text, re.M)
        if len(lines) != 1:
            raise ValueError("%d lines set %s" % (len(lines), name))
        match = re.fullmatch(r"\( ((?:[a-z0-9_.]+ )+)\)", lines[0])
        if not match:
            raise ValueError("garbled list %s: %s" % (name, lines[0]))
        lists[name] = match.group(1).split()
    for devices, *nodes in (("pairdevices", "pairdrains", "pairsources"), ("updevices", "upnodes"),
                            ("downdevices", "downnodes"), ("datadevices", "datanodes"), ("cells", "datanets")):
        for node in nodes:
            if len(lists[node]) != len(lists[devices]):
                raise ValueError("%s has %d words and %s %d" % (node, len(lists[node]), devices, len(lists[devices])))
    return lists


def bench_devices(lists):
    """Each device of the lists as the bench measures it: cell, device and its two nets."""
    devices = []
    for cell in lists["cells"]:
        for device, drain, source in zip(lists["pairdevices"], lists["pairdrains"], lists["pairsources"]):
            devices.append((cell, device, drain, source))
        for device, node in zip(lists["updevices"], lists["upnodes"]):
            devices.append((cell, device, node, "VDD"))
        for device, node in zip(lists["downdevices"], lists["downnodes"]):
            devices.append((cell, device, node, "VSS"))
        for device, node in zip(lists["datadevices"], lists["datanodes"]):
            devices.append((cell, device, node, "DATA"))
    return devices


def block_cells(hierarchy):
    """Each cell instance of mixdac with its data port."""
    body = re.search(r"^\.subckt mixdac .*?^\.ends", hierarchy, re.M | re.S)
    if not body:
        raise ValueError("no mixdac in the hierarchical netlist")
    cells = {}
    for line in body.group(0).splitlines():
        fields = line.split()
        if len(fields) > 13 and fields[13] == "cell":
            cells[fields[0].lower()] = fields[3]
    return cells


def pin_nets(bench):
    """The testbench net on each mixdac pin, from the Xdut line."""
    ports = re.search(r"^\.subckt mixdac (.*)$", bench, re.M)
    instance = re.search(r"^Xdut (.*) mixdac$", bench, re.M)
    if not ports or not instance:
        raise ValueError("no mixdac instance in the testbench")
    return dict(zip(ports.group(1).split(), instance.group(1).split()))


def flat_devices(flat, cells):
    """Every 1.8 V MOSFET of the flat block by cell and device, with its drain and source mapped."""
    devices = []
    problems = []
    for line in flat.splitlines():
        fields = line.split()
        if len(fields) < 6 or not re.fullmatch(r"sky130_fd_pr__[np]fet_01v8\w*", fields[5]):
            continue
        name, drain, _, source = fields[:4]
        cell, _, device = name.lower().partition(".")
        if cell not in cells or not device:
            problems.append("1.8 V device %s outside every cell" % name)
            continue
        nets = []
        for net in (drain, source):
            if net.lower().startswith(cell + "."):
                nets.append(net.lower()[len(cell) + 1:])
            elif net in ("VDD", "VSS"):
                nets.append(net)
            elif net == cells[cell]:
                nets.append("DATA")
            else:
                nets.append("?" + net)
        devices.append((cell, device, *nets))
    return devices, problems


def coverage(bench, flat, hierarchy):
    """Differences between the bench's lists and the block, as sentences; none when they agree."""
    lists = bench_lists(bench)
    cells = block_cells(hierarchy)
    pins = pin_nets(bench)
    problems = []
    if sorted(lists["cells"]) != sorted(cells):
        problems.append("cells %s, the block has %s" % (lists["cells"], sorted(cells)))
    for cell, net in zip(lists["cells"], lists["datanets"]):
        if cell in cells and pins.get(cells[cell]) != net:
            problems.append("data net of %s is %s, the bench reads %s" % (cell, pins.get(cells[cell]), net))
    listed = bench_devices(lists)
    for (cell, device), count in Counter((cell, device) for cell, device, *_ in listed).items():
        if count > 1:
            problems.append("%s.%s is listed %d times" % (cell, device, count))
    used = {net for _, _, *nets in listed for net in nets if net not in ("VDD", "VSS", "DATA")}
    for net in sorted(used - set(lists["cellnets"])):
        problems.append("net %s is measured but not saved" % net)
    found, outside = flat_devices(flat, cells)
    problems += outside
    expected = {(cell, device): sorted(nets) for cell, device, *nets in listed}
    actual = {(cell, device): sorted(nets) for cell, device, *nets in found}
    for key in sorted(set(actual) - set(expected)):
        problems.append("%s.%s (%s) is in no list" % (*key, " ".join(actual[key])))
    for key in sorted(set(expected) - set(actual)):
        problems.append("%s.%s is listed but not in the block" % key)
    for key in sorted(set(expected) & set(actual)):
        if expected[key] != actual[key]:
            problems.append("%s.%s is on %s, the bench reads %s" % (*key, actual[key], expected[key]))
    return problems, len(listed)


@pytest.fixture(scope="module")
def netlists():
    return exported("tran.spice"), exported("mixdac.spice"), exported("mixdac_hier.spice")


def test_lists_cover_every_device(netlists):
    problems, count = coverage(*netlists)
    assert problems == []
    assert count == 19 * PER_CELL
    assert len(re.findall(r"sky130_fd_pr__[np]fet_01v8 ", netlists[1])) == count


def test_extra_device_in_a_cell_fails(netlists):
    bench, flat, hierarchy = netlists
    extra = "xt7.xdrivers.xlatch.XNx xt7.xdrivers.xlatch.q CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1\n"
    problems, _ = coverage(bench, flat.replace("\n.ends", "\n" + extra + ".ends", 1), hierarchy)
    assert problems == ["xt7.xdrivers.xlatch.xnx (VSS xdrivers.xlatch.q) is in no list"]


def test_device_outside_a_cell_fails(netlists):
    bench, flat, hierarchy = netlists
    extra = "xbias.XMx xbias.pd IREF VSS VSS sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1\n"
    problems, _ = coverage(bench, flat.replace("\n.ends", "\n" + extra + ".ends", 1), hierarchy)
    assert problems == ["1.8 V device xbias.XMx outside every cell"]


def test_missing_or_moved_device_fails(netlists):
    bench, flat, hierarchy = netlists
    line = re.search(r"^xb2\.xdrivers\.xlop\.XNB .*\n", flat, re.M).group(0)
    problems, _ = coverage(bench, flat.replace(line, ""), hierarchy)
    assert problems == ["xb2.xdrivers.xlop.xnb is listed but not in the block"]
    moved = line.replace(" xb2.xdrivers.xlop.m ", " VSS ")
    problems, _ = coverage(bench, flat.replace(line, moved), hierarchy)
    assert problems == ["xb2.xdrivers.xlop.xnb is on ['VSS', 'xdrivers.xlop.c'], the bench reads ['xdrivers.xlop.c', 'xdrivers.xlop.m']"]


def test_swapped_data_nets_fail(netlists):
    bench, flat, hierarchy = netlists
    old = "set datanets = ( b0 b1 "
    assert bench.count(old) == 1
    problems, _ = coverage(bench.replace(old, "set datanets = ( b1 b0 "), flat, hierarchy)
    assert problems == ["data net of xb0 is b0, the bench reads b1", "data net of xb1 is b1, the bench reads b0"]


def test_missing_cell_fails(netlists):
    bench, flat, hierarchy = netlists
    text = bench.replace(" xt14 )", " )").replace(" vt14 )", " )").replace(" t14 )", " )")
    problems, count = coverage(text, flat, hierarchy)
    assert count == 18 * PER_CELL
    assert problems[0].startswith("cells [")
    assert sum(problem.endswith("is in no list") and problem.startswith("xt14.") for problem in problems) == PER_CELL


def test_unsaved_net_fails(netlists):
    bench, flat, hierarchy = netlists
    text, count = re.subn(r"^(set cellnets = .*) xdrivers\.xlop\.m ", r"\1 ", bench, flags=re.M)
    assert count == 1
    problems, _ = coverage(text, flat, hierarchy)
    assert problems == ["net xdrivers.xlop.m is measured but not saved"]


@pytest.mark.parametrize("old, new, message", [
    ("set downnodes = ", "set lownodes = ", "0 lines set downnodes"),
    (" xdrivers.xlon.m )\nset updevices", " xdrivers.xlon.m\nset updevices", "garbled list pairsources"),
    ("set upnodes = ( xdrivers.xlatch.clkb ", "set upnodes = ( ", "upnodes has 11 words and updevices 12"),
    ("set datanodes = ( xdrivers.xlatch.q xdrivers.xlatch.q )", "set datanodes = ( xdrivers.xlatch.q, xdrivers.xlatch.q )", "garbled list datanodes"),
], ids=["missing", "unclosed", "short", "comma"])
def test_garbled_lists_fail(netlists, old, new, message):
    bench, flat, hierarchy = netlists
    assert bench.count(old) == 1
    with pytest.raises(ValueError, match=re.escape(message)):
        coverage(bench.replace(old, new), flat, hierarchy)


# Stand-in runs
#
# Every net of the stand-in cell sits at VDD / 2 plus a bump scaled by VDD / 1.8, so the bump
# shows only while VDD is up. The power-up is cut to 100 ns of VDD off, a 50 ns ramp and a
# 50 ns hold; its five samples end at 45 ts = 229.6 ns. The record is cut to 4 samples, which
# end at 7 ts = 35.7 ns. Unbumped, every device sees 0 V or 0.9 V.

TS = 1e9 / 196e6
SHORT = [("let nrecord = 32\n", "let nrecord = 4\n"), ("let tvdd = 1u\n", "let tvdd = 100n\n"),
         ("let thold = 430n\n", "let thold = 50n\n")]


def bump(net, value):
    """A bump on a net of cell xb3 only (8 units), as a number or a pwl of (time, volts)."""
    flat = net.replace(".", "_")
    if isinstance(value, (int, float)):
        wave = "{units == 8 ? %g : 0}" % value
    else:
        wave = "pwl(%s)" % " ".join("%s {units == 8 ? %g : 0}" % (time, volts) for time, volts in value)
    return ("V%s bump_%s VSS 0\n" % (flat, flat), "V%s bump_%s VSS %s\n" % (flat, flat, wave))


def split(net_high, net_low, volts, value=1):
    """Bumps that put volts between two nets, half up and half down."""
    if isinstance(value, (int, float)):
        return [bump(net_high, value * volts / 2), bump(net_low, -value * volts / 2)]
    return [bump(net_high, [(time, scale * volts / 2) for time, scale in value]),
            bump(net_low, [(time, -scale * volts / 2) for time, scale in value])]


def run_standin(tmp_path, edits=()):
    body = STANDIN.read_text()
    for old, new in edits:
        assert body.count(old) == 1, old
        body = body.replace(old, new)
    deck = tmp_path / "tran.spice"
    deck.write_text(with_cell(exported("tran.spice"), body, SHORT))
    result = subprocess.run(["bash", str(RUNNER), str(deck), "tt", str(tmp_path / "run")],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    log = (tmp_path / "run" / "run.log").read_text() if (tmp_path / "run" / "run.log").exists() else ""
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split()
        figures.setdefault(name, float(value))
    return result, figures, log


def worst(log, part):
    """Volts, device and ns of a part's line in the log."""
    match = re.search(r"^vds in the %s: (\S+) V on (\S+) at (\S+) ns$" % part, log, re.M)
    assert match, "no vds line for the %s" % part
    return float(match.group(1)), match.group(2), float(match.group(3))


@pytest.mark.parametrize("volts", [1.99, 1.97])
def test_driver_at_the_limit(tmp_path, volts):
    result, figures, log = run_standin(tmp_path, split("xdrivers.xlop.c", "xdrivers.xlop.m", volts))
    assert result.returncode == 0, result.stderr
    assert figures["vds_max_v"] == pytest.approx(volts, abs=1e-4)
    assert (figures["vds_max_v"] > 1.98) == (volts > 1.98)
    for part in ("power-up", "record"):
        assert worst(log, part)[:2] == (pytest.approx(volts, abs=1e-4), "xdut.xb3.xdrivers.xlop.xnb")
    assert figures["vds_devices"] == 19 * PER_CELL


@pytest.mark.parametrize("nand, inverter", [(1.90, 1.95), (1.95, 1.90)])
def test_larger_of_two_devices(tmp_path, nand, inverter):
    # xdrivers.xlatch.xdb.xn reads xdrivers.xlatch.xdb.c against ground, so its bump is the excess over 0.9 V
    edits = split("xdrivers.xlop.c", "xdrivers.xlop.m", nand) + [bump("xdrivers.xlatch.xdb.c", inverter - 0.9)]
    result, figures, log = run_standin(tmp_path, edits)
    assert result.returncode == 0, result.stderr
    device = "xdut.xb3.xdrivers.xlop.xnb" if nand > inverter else "xdut.xb3.xdrivers.xlatch.xdb.xn"
    assert figures["vds_max_v"] == pytest.approx(1.95, abs=1e-4)
    for part in ("power-up", "record"):
        assert worst(log, part)[:2] == (pytest.approx(1.95, abs=1e-4), device)


def test_unsaved_net_voids_the_row(tmp_path):
    # k2 renamed: xdrivers.xlatch.xnk2 and xdrivers.xlatch.xnc2 of 19 cells lose a vector in both parts
    result, figures, log = run_standin(tmp_path, [("Xnk2 k2 ", "Xnk2 k2x ")])
    assert result.returncode != 0
    assert re.search(r"^vds: 76 devices have a net that was not saved$", log, re.M)
    assert re.search(r"^vds_max_v = invalid$", log, re.M)
    assert not re.search(r"^vds_max_v = [-+0-9.]", log, re.M)


# A 1.99 V peak in one part only: at 181 ns of the power-up, after its ramp and
# past the record's end, or at 20 ns of the record, while VDD is still off in
# the power-up
@pytest.mark.parametrize("part, other, drain, source, device, pulse, time", [
    ("power-up", "record", "xdrivers.xlop.c", "xdrivers.xlop.m", "xdut.xb3.xdrivers.xlop.xnb",
     [("0", 0), ("180n", 0), ("181n", 1), ("182n", 0)], 181),
    ("record", "power-up", "xdrivers.xlatch.xdp.c", "xdrivers.xlatch.xdp.m", "xdut.xb3.xdrivers.xlatch.xdp.xnb",
     [("0", 0), ("19.5n", 0), ("20n", 1), ("20.5n", 0)], 20),
])
def test_worst_in_one_part_only(tmp_path, part, other, drain, source, device, pulse, time):
    name = {"power-up": "power", "record": "record"}
    result, figures, log = run_standin(tmp_path, split(drain, source, 1.99, pulse))
    assert result.returncode == 0, result.stderr
    assert figures["vds_%s_v" % name[part]] == pytest.approx(1.99, abs=1e-4)
    assert figures["vds_%s_ns" % name[part]] == pytest.approx(time, abs=0.01)
    assert figures["vds_%s_v" % name[other]] == pytest.approx(0.9, abs=1e-4)
    assert figures["vds_max_v"] == pytest.approx(1.99, abs=1e-4)
    assert worst(log, part) == (pytest.approx(1.99, abs=1e-4), device, pytest.approx(time, abs=0.01))
    assert worst(log, other)[0] == pytest.approx(0.9, abs=1e-4)


def test_start_of_the_power_up(tmp_path):
    # dn of every cell held at -0.25 V for the first 5 ns: 250 mV at t = 0, while every
    # other net starts at 0 V and ends at 0.9 V, so the end or the peak would read 900 mV
    hold = ("Xndn dn bump_dn VDD VSS standin_node\n", "Vdnhold dn VSS pwl(0 -0.25 5n -0.25 6n 0)\n")
    result, figures, log = run_standin(tmp_path, [hold])
    assert result.returncode == 0, result.stderr
    assert figures["start_mv"] == pytest.approx(250, abs=0.01)
