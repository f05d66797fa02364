# The netlist counts of scripts/rc_report.py on garbled and hand-made netlists

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import rc_report  # noqa: E402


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
