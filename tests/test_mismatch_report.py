# ============================================================================
# test_mismatch_report.py   the device groups of design/gmc_lpf/mismatch.py
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("mismatch_report", ROOT / "design" / "gmc_lpf" / "mismatch.py")
report = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(report)

NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"


@pytest.mark.parametrize("line, expected", [
    (f"X191 xbias_pd xbias_pd vdd vdd {PFET} w=12 l=4", "core_mirror"),
    (f"X331 vbn xbias_pd vdd vdd {PFET} w=12 l=4", "core_mirror"),
    (f"X217 vss vbn vbn vss {NFET} w=3 l=2", "core_diode"),
    (f"X504 vbn vbn vss vss {NFET} w=3 l=2", "core_diode"),
    (f"X75 xbias_rs vbn xbias_pd vss {NFET} w=3 l=2", "core_source"),
    (f"X22 xbias_rs xbias_xr_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=7", "core_res"),
    (f"X310 vss vbn xgin_s1 vss {NFET} w=3 l=2", "tail"),
    (f"X28 xp inn xgin_s2 vss {NFET} w=8 l=4", "pair"),
    (f"X52 xgin_d1 vbp xn vdd {PFET} w=8 l=1", "pfet"),
    (f"X9 xgfb_s1 xgfb_xr_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=10.09", "degeneration"),
    (f"X3 xcmx_da xn xcmx_sb1 vss {NFET} w=2 l=2", "rest"),
    (f"X107 xbias_pd xbias_su vss vss {NFET} w=1 l=1", "rest"),
    (f"X4 xp xn sky130_fd_pr__cap_mim_m3_1 l=4.13 w=4.13", "rest"),
    # a tail's gate on vbn with its drain elsewhere is no core diode
    (f"X8 xgd_s1 vbn vss vss {NFET} w=3 l=2", "tail"),
])
def test_groups_by_hand(line, expected):
    assert report.group(line.split()) == expected


def test_every_other_instance_is_quieted_and_the_group_kept():
    text = "\n".join([".subckt gmc_lpf a b", f"X1 vbn vbn vss vss {NFET} w=3 l=2",
                      f"X2 vss vbn xgin_s1 vss {NFET} w=3 l=2", "C1 a b 1f", ".ends"])
    lines = report.quieted(text, "core_diode").splitlines()
    assert lines[1].endswith("l=2") and lines[2].endswith(report.QUIET)
    assert lines[3] == "C1 a b 1f"


@pytest.mark.parametrize("line", ["X1 a b c d", "X1 a b sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8"])
def test_an_unread_instance_fails(line):
    with pytest.raises(SystemExit, match="cannot read"):
        report.group(line.split())


def test_a_missing_extraction_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(report, "EXTRACTED", tmp_path / "gmc_lpf.spice")
    with pytest.raises(SystemExit, match="no extraction"):
        report.main()
