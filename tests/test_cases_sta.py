"""OpenSTA reads every SPEF in tests/cases with no error or warning and every load reached."""
import json
from pathlib import Path

import pytest

from wirereduce.libread import library_path
from wirereduce.split import is_rlc
from wirereduce.stacheck import read_parasitics

CASES = Path(__file__).resolve().parents[1] / "tests" / "cases"
NETS = sorted(p.parent for p in CASES.glob("*/net.spef"))
RLC = [p for p in NETS if is_rlc(p)]


def _libs(case: Path, corner: str = "ss_hot"):
    info = json.loads((case / "net.json").read_text())
    cells = dict.fromkeys([info["driver"]["cell"]] + [s["cell"] for s in info["sinks"]])
    return [library_path(corner, c) for c in cells], info


def test_every_case_has_a_spef():
    assert {p.name for p in NETS} >= {"ht1", "ht2", "ht3", "br1", "br2", "br3", "mesh2"}


@pytest.mark.parametrize("case", [p for p in NETS if p not in RLC], ids=lambda p: p.name)
def test_opensta_reads_the_rc_spef_cleanly(case):
    libs, _ = _libs(case)
    assert read_parasitics(case / "net.spef", case / "net.v", libs) == []


@pytest.mark.xfail(strict=True, reason="listed miss (brief:spef:opensta_rlc): OpenSTA 3.1 reads *INDUC without a "
                   "warning but builds no inductor, so the loads beyond each L are unannotated")
@pytest.mark.parametrize("case", RLC, ids=lambda p: p.name)
def test_opensta_reads_the_rlc_mesh_spef_cleanly(case):
    libs, _ = _libs(case)
    assert read_parasitics(case / "net.spef", case / "net.v", libs) == []


@pytest.mark.parametrize("case", RLC, ids=lambda p: p.name)
def test_opensta_gives_no_warning_on_the_rlc_mesh(case):
    """The reading itself: no Warning or Error line; what it leaves unannotated is the listed miss above."""
    libs, _ = _libs(case)
    lines = read_parasitics(case / "net.spef", case / "net.v", libs)
    assert not [ln for ln in lines if ln.startswith(("Warning", "Error"))]
