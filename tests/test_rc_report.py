# The comparisons of scripts/rc_report.py: the worst of several currents and
# voltages in both orders, and missing values

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import rc_report  # noqa: E402

SIGNOFF = {"i(vda)": -200e-6, "i(vdb)": -100e-6, "v(xdut.vss__a)": 0.035, "v(xdut.vss__b)": 0.036}


@pytest.mark.parametrize("first, second", [("i(vda)", "i(vdb)"), ("i(vdb)", "i(vda)")])
def test_worst_current_in_both_orders(first, second):
    # 0.1 uA off 200 uA is 0.05 %, 0.2 uA off 100 uA is 0.2 %
    own = {"i(vda)": -200.1e-6, "i(vdb)": -100.2e-6}
    name, share = rc_report.worst_current(SIGNOFF, own, [first, second])
    assert name == "i(vdb)"
    assert share == pytest.approx(0.002, rel=1e-9)


def test_worst_current_keeps_its_sign():
    own = {"i(vda)": -199.5e-6, "i(vdb)": -100.01e-6}
    assert rc_report.worst_current(SIGNOFF, own, ["i(vda)", "i(vdb)"])[1] == pytest.approx(-0.0025, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_voltage_in_both_orders(order):
    own = {"v(xdut.vss__t1)": 0.0351, "v(xdut.vss__t2)": 0.0357}
    pairs = [("v(xdut.vss__a)", "v(xdut.vss__t1)"), ("v(xdut.vss__b)", "v(xdut.vss__t2)")][::order]
    name, difference = rc_report.worst_voltage(SIGNOFF, own, pairs)
    assert name == "v(xdut.vss__b)"
    assert difference == pytest.approx(-0.0003, abs=1e-12)


def test_missing_values_fail():
    with pytest.raises(rc_report.ReportError, match="no i\\(vdc\\)"):
        rc_report.worst_current(SIGNOFF, {"i(vdc)": 1e-6}, ["i(vdc)"])
    with pytest.raises(rc_report.ReportError, match="no current"):
        rc_report.worst_current(SIGNOFF, SIGNOFF, [])
    with pytest.raises(rc_report.ReportError):
        rc_report.worst_voltage(SIGNOFF, {}, [("v(xdut.vss__a)", "v(xdut.vss__t9)")])
    with pytest.raises(rc_report.ReportError, match="zero"):
        rc_report.worst_current({"i(vda)": 0.0}, {"i(vda)": 1e-6}, ["i(vda)"])


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A VSS\nR1 A VSS 1k\n")
    with pytest.raises(rc_report.ReportError, match="no complete .subckt cell"):
        rc_report.counts(path, "cell")
    path.write_text(".subckt cell A VSS\nC1 A VSS 1x\n.ends\n")
    with pytest.raises(rc_report.ReportError, match="'1x' is not a number"):
        rc_report.counts(path, "cell")
    path.write_text(".subckt cell A VSS\nR1 A VSS 1k\nC1 A VSS 2f\nC2 A VSS 0.5p\n.ends\n")
    assert rc_report.counts(path, "cell") == (1, 2, pytest.approx(502.0))
