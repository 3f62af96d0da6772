"""netv.py: the net's cells as structural Verilog; Yosys reads it with the Liberty cells as blackboxes."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from wirereduce.circuit import Element, Net, Sink
from wirereduce.netv import VerilogError, write_verilog

ROOT = Path(__file__).resolve().parents[1]
LIBS = sorted((ROOT / "lib" / "ss_hot").glob("*.lib"))
E = Element


def five_sink_net() -> Net:
    """One sink of each of the five sink cells of char/cells.toml, on a star of resistors."""
    cells = ["DFFHQNx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_L", "DLLx1_ASAP7_75t_R", "SDFHx1_ASAP7_75t_R",
             "DFFASRHQNx1_ASAP7_75t_SL"]
    sinks = [Sink("u%d:CLK" % k, "u%d" % k, c, "CLK") for k, c in enumerate(cells, 1)]
    elements = [E("R", "R%d" % k, "clk0:1", s.node, 0.05) for k, s in enumerate(sinks, 1)]
    elements += [E("R", "R9", "u_icg:GCLK", "clk0:1", 0.02), E("C", "C1", "clk0:1", "0", 1.0)]
    return Net(name="clk0", driver="u_icg:GCLK", driver_cell="ICGx2_ASAP7_75t_SL", sinks=sinks,
               elements=elements)


def test_module_form(tmp_path):
    path = tmp_path / "net.v"
    write_verilog(five_sink_net(), path)
    text = path.read_text()
    assert "module top (CLK, ENA, SE, D, SI, RESETN, SETN);" in text
    assert "ICGx2_ASAP7_75t_SL u_icg (.CLK(CLK), .ENA(ENA), .SE(SE), .GCLK(clk0));" in text
    assert "SDFHx1_ASAP7_75t_R u4 (.CLK(clk0), .D(D), .SE(SE), .SI(SI), .QN());" in text
    assert "DFFASRHQNx1_ASAP7_75t_SL u5 (.CLK(clk0), .D(D), .RESETN(RESETN), .SETN(SETN), .QN());" in text
    assert "output" not in text


def test_yosys_reads_it_with_the_liberty_cells(tmp_path):
    path = tmp_path / "net.v"
    write_verilog(five_sink_net(), path)
    script = "; ".join(["read_liberty -lib %s" % p for p in LIBS]
                       + ["read_verilog %s" % path, "hierarchy -check -top top", "stat"])
    res = subprocess.run([shutil.which("yosys"), "-q", "-p", script], capture_output=True, text=True,
                         cwd=tmp_path, timeout=120)
    text = res.stdout + res.stderr
    assert res.returncode == 0, text
    assert not re.search(r"\b(warning|error)\b", text, re.I), text


def test_yosys_catches_a_wrong_pin(tmp_path):
    """The same check fails when a connection names a pin the cell lacks."""
    path = tmp_path / "net.v"
    write_verilog(five_sink_net(), path)
    path.write_text(path.read_text().replace(".SETN(SETN)", ".SET(SETN)"))
    script = "; ".join(["read_liberty -lib %s" % p for p in LIBS]
                       + ["read_verilog %s" % path, "hierarchy -check -top top"])
    res = subprocess.run([shutil.which("yosys"), "-q", "-p", script], capture_output=True, text=True,
                         cwd=tmp_path, timeout=120)
    assert res.returncode != 0
    assert "does not have a port named 'SET'" in res.stdout + res.stderr


def test_unknown_cell_and_wrong_pin_are_refused(tmp_path):
    net = five_sink_net()
    net.sinks[0] = Sink("u1:CLK", "u1", "NOSUCHCELL", "CLK")
    with pytest.raises(VerilogError, match="NOSUCHCELL"):
        write_verilog(net, tmp_path / "net.v")
    net = five_sink_net()
    net.sinks[0] = Sink("u1:QN", "u1", "DFFHQNx1_ASAP7_75t_R", "QN")
    with pytest.raises(VerilogError, match="QN is no input"):
        write_verilog(net, tmp_path / "net.v")


def test_net_named_like_a_port_is_refused(tmp_path):
    net = five_sink_net()
    net.name = "D"
    with pytest.raises(VerilogError, match="D"):
        write_verilog(net, tmp_path / "net.v")


def test_an_instance_named_twice_or_like_the_net_is_refused(tmp_path):
    net = five_sink_net()
    net.sinks[1] = Sink("u1:D", "u1", "DFFHQNx1_ASAP7_75t_R", "D")
    with pytest.raises(VerilogError, match="name u1 is used twice"):
        write_verilog(net, tmp_path / "net.v")
    net = five_sink_net()
    net.sinks[2] = Sink("clk0:CLK", "clk0", "DLLx1_ASAP7_75t_R", "CLK")
    with pytest.raises(VerilogError, match="name clk0 is used twice"):
        write_verilog(net, tmp_path / "net.v")
    assert not (tmp_path / "net.v").exists()


def test_a_refused_net_or_failed_rename_leaves_the_old_file(tmp_path, monkeypatch):
    import os
    path = tmp_path / "net.v"
    write_verilog(five_sink_net(), path)
    before = path.read_bytes()
    net = five_sink_net()
    net.sinks[0] = Sink("u1:CLK", "u1", "NOSUCHCELL", "CLK")
    with pytest.raises(VerilogError):
        write_verilog(net, path)

    def refuse(a, b):
        raise OSError(28, "No space left on device")
    monkeypatch.setattr(os, "replace", refuse)
    net = five_sink_net()
    net.name = "clk9"
    with pytest.raises(OSError, match="No space"):
        write_verilog(net, path)
    assert path.read_bytes() == before
    assert sorted(p.name for p in tmp_path.iterdir()) == ["net.v"]
