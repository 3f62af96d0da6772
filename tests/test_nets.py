"""Net generators and the `wirereduce net` command."""
import json
import math
import shlex
import subprocess
import sys
from pathlib import Path

import pytest

import wirereduce.circuit
import wirereduce.nets.branch
import wirereduce.nets.segments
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


# branch generator work
GENERATOR_FILES = {wirereduce.nets.branch.__file__, wirereduce.nets.segments.__file__,
                   wirereduce.circuit.__file__}


class WorkBudgetSpent(Exception):
    pass


def lines_run(fn, budget: float = math.inf) -> int:
    """Python lines that `fn` runs in the generator's modules (branch, segments, circuit): a count of its
    work that does not depend on the machine's load. Past `budget` lines the run is stopped."""
    count = 0

    def local(frame, event, arg):
        nonlocal count
        if event == "line":
            count += 1
            if count > budget:
                raise WorkBudgetSpent(count)
        return local

    def call(frame, event, arg):
        return local if frame.f_code.co_filename in GENERATOR_FILES else None

    old = sys.gettrace()
    sys.settrace(call)
    try:
        fn()
    finally:
        sys.settrace(old)
    return count


def test_branch_work_is_linear_in_sinks():
    """From 4,000 to 16,000 sinks the lines run grow by under 8 (linear work gives 4, a scan of every point 16)."""
    nets = {}

    def make(n):
        nets[n] = branch("clk", 1, n, 1, R, C, "ICGx2_ASAP7_75t_SL", SINKS)

    small = lines_run(lambda: make(4000))
    assert small > 4000 and len(nets[4000].sinks) == 4000
    try:
        large = lines_run(lambda: make(16000), budget=8 * small)
    except WorkBudgetSpent as spent:
        pytest.fail("16,000 sinks ran past %d lines, 8 x the %d of 4,000 sinks" % (spent.args[0], small))
    assert len(nets[16000].sinks) == 16000
    assert large / small < 8, (small, large)


# committed cases
# clock nets only, the grid case is read back in tests/test_grid.py
CASES = sorted(p for p in (Path(__file__).resolve().parents[1] / "tests" / "cases").glob("*/net.json")
               if "driver" in json.loads(p.read_text()))


def test_there_are_committed_cases():
    assert len(CASES) >= 3, CASES


@pytest.mark.parametrize("info_path", CASES, ids=lambda p: p.parent.name)
def test_committed_case_is_remade_byte_for_byte(tmp_path, info_path):
    """The command in net.json remakes net.sp, net.spef and net.v byte for byte, and net.json but for its command."""
    info = json.loads(info_path.read_text())
    args = shlex.split(info["command"])
    assert args[:2] == ["wirereduce", "net"], info["command"]
    args[args.index("--out") + 1] = str(tmp_path / "case")
    res = subprocess.run([sys.executable, "-m", "wirereduce.cli"] + args[1:] + ["--no-elmore"],
                         capture_output=True, text=True, timeout=300)
    assert res.returncode == 0, res.stderr
    for name in ("net.sp", "net.spef", "net.v"):
        assert (tmp_path / "case" / name).read_bytes() == (info_path.parent / name).read_bytes(), name
    again = json.loads((tmp_path / "case" / "net.json").read_text())
    assert again.pop("command") != info.pop("command")
    assert again == info
