"""stacheck.py and sta/reads.tcl: OpenSTA reads a net's SPEF with its Verilog and the ss_hot Liberty."""
from pathlib import Path

import pytest

from wirereduce.circuit import Element, Net, Sink
from wirereduce.netv import write_verilog
from wirereduce.spef import write_spef
from wirereduce.stacheck import StaError, read_parasitics

ROOT = Path(__file__).resolve().parents[1]
LIBS = sorted((ROOT / "lib" / "ss_hot").glob("*.lib"))
E = Element


def small_net() -> Net:
    """The clock gate driving two flops through five resistors and three caps."""
    return Net(
        name="clk0", driver="u_icg:GCLK", driver_cell="ICGx2_ASAP7_75t_SL",
        sinks=[Sink("u1:CLK", "u1", "DFFHQNx1_ASAP7_75t_R", "CLK"),
               Sink("u2:CLK", "u2", "SDFHx1_ASAP7_75t_R", "CLK")],
        elements=[E("R", "R1", "u_icg:GCLK", "clk0:1", 0.0514), E("C", "C1", "clk0:1", "0", 0.35),
                  E("R", "R2", "clk0:1", "clk0:2", 0.1), E("R", "R3", "clk0:2", "u1:CLK", 0.02),
                  E("R", "R4", "clk0:1", "clk0:3", 0.07), E("C", "C2", "clk0:3", "0", 0.21),
                  E("R", "R5", "clk0:3", "u2:CLK", 0.02), E("C", "C3", "clk0:2", "0", 0.1)],
        coords={"u_icg:GCLK": (0.0, 0.0), "clk0:1": (1.5, 2.25)})


@pytest.fixture
def written(tmp_path):
    spef, verilog = tmp_path / "net.spef", tmp_path / "net.v"
    write_spef(small_net(), spef)
    write_verilog(small_net(), verilog)
    return spef, verilog


def _replace(spef: Path, old: str, new: str) -> Path:
    text = spef.read_text()
    assert "\n%s\n" % old in text
    bad = spef.with_name("bad.spef")
    bad.write_text(text.replace("\n%s\n" % old, "\n%s\n" % new))
    return bad


def test_written_net_reads_with_zero_warnings(written):
    spef, verilog = written
    assert read_parasitics(spef, verilog, LIBS) == []


def test_res_entry_with_a_missing_node_is_an_error(written):
    spef, verilog = written
    bad = _replace(spef, "3 clk0:2 u1:CLK 0.02", "3 clk0:2 0.02")
    with pytest.raises(StaError, match=r"bad\.spef line \d+, syntax error") as err:
        read_parasitics(bad, verilog, LIBS)
    assert any("syntax error" in ln for ln in err.value.lines)


def test_res_entry_to_an_unknown_pin_is_reported(written):
    spef, verilog = written
    bad = _replace(spef, "3 clk0:2 u1:CLK 0.02", "3 clk0:2 u9:CLK 0.02")
    lines = read_parasitics(bad, verilog, LIBS)
    assert any(ln.startswith("Warning") and "bad.spef line" in ln and "u9" in ln for ln in lines), lines
    assert "Found 1 partially unannotated drivers." in lines      # u1:CLK is no longer reached


def test_opensta_does_not_build_spef_inductors(tmp_path):
    """OpenSTA 3.1 parses *INDUC and keeps no inductor: the load beyond an L is not reached."""
    net = Net(name="clk1", driver="u_icg:GCLK", driver_cell="ICGx2_ASAP7_75t_SL",
              sinks=[Sink("u1:CLK", "u1", "DFFHQNx1_ASAP7_75t_R", "CLK")],
              elements=[E("R", "R1", "u_icg:GCLK", "clk1:1", 0.02), E("L", "L1", "clk1:1", "u1:CLK", 0.001),
                        E("C", "C1", "clk1:1", "0", 0.5)])
    spef, verilog = tmp_path / "rl.spef", tmp_path / "rl.v"
    write_spef(net, spef)
    write_verilog(net, verilog)
    lines = read_parasitics(spef, verilog, LIBS)
    assert not [ln for ln in lines if ln.startswith(("Warning", "Error"))]
    assert lines == ["Found 1 partially unannotated drivers.", " u_icg/GCLK", "  u1/CLK"]


def test_missing_input_fails(written, tmp_path):
    spef, verilog = written
    with pytest.raises(StaError, match="missing input"):
        read_parasitics(tmp_path / "none.spef", verilog, LIBS)
    with pytest.raises(StaError, match="missing input"):
        read_parasitics(spef, verilog, LIBS + [tmp_path / "none.lib"])
    with pytest.raises(StaError, match="no Liberty"):
        read_parasitics(spef, verilog, [])


def test_a_cell_without_liberty_is_reported(written):
    """OpenSTA links a cell it has no Liberty for as a black box, with a warning."""
    spef, verilog = written
    lines = read_parasitics(spef, verilog, [p for p in LIBS if "SDFH" not in p.name])
    assert any(ln.startswith("Warning") and "SDFHx1_ASAP7_75t_R not found" in ln for ln in lines), lines


def test_a_tcl_error_fails(written, tmp_path):
    spef, verilog = written
    script = tmp_path / "broken.tcl"
    script.write_text("no_such_command\n")
    with pytest.raises(StaError, match="exited"):
        read_parasitics(spef, verilog, LIBS, script=script)
