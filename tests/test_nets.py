"""Net generators and the `wirereduce net` command (architecture section 8.1)."""
import json
import math
import subprocess
import sys

import pytest

from wirereduce.nets.branch import branch
from wirereduce.nets.htree import htree
from wirereduce.nets.mesh import bar_inductance_nh_per_um, mesh

R, C = 0.05, 0.15          # kohm/um, fF/um
SINKS = ["DFFHQNx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_L"]


@pytest.mark.parametrize("levels", [1, 2, 3])
def test_htree_sinks_and_wire(levels):
    net = htree("clk", levels, 2, 100.0, R, C, "ICGx2_ASAP7_75t_SL", SINKS)
    assert len(net.sinks) == 4 ** levels
    # level k draws 4^(k-1) H's of 1.5 x span/2^(k-1) of wire each
    wire = sum(4 ** (k - 1) * 1.5 * 100.0 / 2 ** (k - 1) for k in range(1, levels + 1))
    assert net.total_cap_ff() == pytest.approx(C * wire, rel=1e-12)
    assert sum(e.value for e in net.by_kind("R")) == pytest.approx(R * wire, rel=1e-12)
    assert [s.cell for s in net.sinks[:3]] == [SINKS[0], SINKS[1], SINKS[0]]
    xs = sorted({net.coords[s.node][0] for s in net.sinks})
    assert xs[0] == pytest.approx(-xs[-1])          # symmetric about the driver


def test_branch_is_fixed_by_its_seed():
    a = branch("clk", 7, 8, 2, R, C, "ICGx2_ASAP7_75t_SL", SINKS)
    b = branch("clk", 7, 8, 2, R, C, "ICGx2_ASAP7_75t_SL", SINKS)
    c = branch("clk", 8, 8, 2, R, C, "ICGx2_ASAP7_75t_SL", SINKS)
    assert a.elements == b.elements and len(a.sinks) == 8
    assert a.elements != c.elements


def test_bar_inductance_by_hand():
    # l = 20 um, w = 0.018 um, t = 0.036 um: (mu0/2pi) l [ln(2l/(w+t)) + 1/2 + 0.2235 (w+t)/l]
    hand = 2e-4 * 20 * (math.log(40 / 0.054) + 0.5 + 0.2235 * 0.054 / 20) / 20
    assert bar_inductance_nh_per_um(20, 0.018, 0.036) == pytest.approx(hand, rel=1e-12)
    assert 1.3e-3 < hand < 1.5e-3                    # about 1.4 pH/um
    with pytest.raises(ValueError):
        bar_inductance_nh_per_um(20, 0.0, 0.036)


def test_mesh_has_series_inductors():
    net = mesh("clk", 3, 10.0, R, C, 1e-3, "ICGx2_ASAP7_75t_SL", SINKS, sinks=2)
    assert len(net.by_kind("L")) == len(net.by_kind("R")) == 12 + 2
    with pytest.raises(ValueError):
        mesh("clk", 4, 10.0, R, C, 1e-3, "ICGx2_ASAP7_75t_SL", SINKS)


def test_net_command_writes_a_case(tmp_path):
    res = subprocess.run([sys.executable, "-m", "wirereduce.cli", "net", "--kind", "htree", "--levels", "1",
                          "--span", "100", "--out", str(tmp_path)], capture_output=True, text=True)
    assert res.returncode == 0, res.stderr
    for f in ("net.sp", "net.spef", "net.json", "net.v"):
        assert (tmp_path / f).is_file()
    info = json.loads((tmp_path / "net.json").read_text())
    assert info["command"].startswith("wirereduce net --kind htree") and len(info["sinks"]) == 4
    assert "largest Elmore delay" in res.stdout and "stamped in" in res.stdout


def test_net_command_refuses_an_absent_sink():
    res = subprocess.run([sys.executable, "-m", "wirereduce.cli", "net", "--kind", "htree", "--out", "/tmp/x",
                          "--sinks", "ASYNC_DFFHx1_ASAP7_75t_SL"], capture_output=True, text=True)
    assert res.returncode == 2 and "nearest names" in res.stderr


def test_a_coupling_of_an_inductor_with_itself_or_twice_fails():
    from wirereduce.circuit import CircuitError, Element, Net
    with pytest.raises(CircuitError, match="itself"):
        Element("K", "K1", "L1", "L1", 0.2)
    net = Net("n", "d:Y", "X", elements=[Element("L", "L1", "d:Y", "n:1", 1.0), Element("L", "L2", "n:1", "0", 1.0),
                                         Element("K", "K1", "L1", "L2", 0.2), Element("K", "K2", "L2", "L1", 0.1)])
    with pytest.raises(CircuitError, match="already coupled"):
        net.check()
