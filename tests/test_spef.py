"""spef.py: a net as IEEE 1481 SPEF and back; units; garbled input named by file and line."""
import re

import pytest

from wirereduce.circuit import Element, Net, Sink

from example_nets import rc_net
from example_nets import rlc_net as _rlc_net
from wirereduce.spef import SpefError, read_spef, write_spef
from wirereduce.units import UnitError, core_to_spef, spef_to_core, spef_unit

E = Element


def rlc_net() -> Net:
    return _rlc_net(coupled=False)


def by_name(net: Net) -> Net:
    """The net with its elements in name order (SPEF gives them back grouped by section)."""
    return Net(name=net.name, driver=net.driver, driver_cell=net.driver_cell, sinks=net.sinks,
               elements=sorted(net.elements, key=lambda e: e.name), coords=net.coords, meta=net.meta)


@pytest.mark.parametrize("make", [rc_net, rlc_net])
def test_round_trip(tmp_path, make):
    net = make()
    path = tmp_path / "net.spef"
    write_spef(net, path)
    back = read_spef(path)
    assert by_name(back) == by_name(net)
    assert back.ports == net.ports


def test_written_form(tmp_path):
    path = tmp_path / "net.spef"
    write_spef(rlc_net(), path, date="Thu Jan  1 00:00:00 2026")
    text = path.read_text()
    for line in ['*SPEF "IEEE 1481-1998"', '*DESIGN "top"', '*DATE "Thu Jan  1 00:00:00 2026"',
                 '*PROGRAM "wirereduce"', "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
                 "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 KOHM", "*L_UNIT 1 UH",
                 "*D_NET rail3 0.048", "*I u_icg:GCLK O *D ICGx2_ASAP7_75t_SL",
                 "*I u1:CLK I *D DFFHQNx1_ASAP7_75t_R",
                 "1 rail3:2 0.024", "1 u_icg:GCLK rail3:1 0.0002", "1 rail3:1 rail3:2 0.000001",
                 "2 rail3:3 u1:CLK 0.00030000000000000004",   # 0.1 + 0.2 nH, every digit kept
                 "*END"]:
        assert "\n%s\n" % line in "\n%s\n" % text, line
    assert re.search(r"^\*VERSION \"[^\"]+\"$", text, re.M)
    write_spef(rc_net(), path)
    text = path.read_text()
    assert "*INDUC" not in text
    assert "\n*I u2:CLK I *C 12.125 -3.0 *D SDFHx1_ASAP7_75t_R\n" in text
    assert "\n*N clk0:1 *C 1.5 2.25\n" in text


def test_pf_ohm_henry_read_as_ff_kohm_nh(tmp_path):
    """0.00035 PF = 0.35 fF; 51.4 OHM = 0.0514 kohm; 5e-10 HENRY = 0.5 nH; 2 MH = 2e6 nH."""
    text = """*SPEF "IEEE 1481-1998"
*DESIGN "top"
*DATE "x"
*VENDOR "x"
*PROGRAM "x"
*VERSION "x"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 %s

*D_NET n1 0.00035
*CONN
*I u_icg:GCLK O *D ICGx2_ASAP7_75t_SL
*I u1:CLK I *D DFFHQNx1_ASAP7_75t_R
*CAP
1 n1:1 0.00035
*RES
1 u_icg:GCLK n1:1 51.4
*INDUC
1 n1:1 u1:CLK %s
*END
"""
    path = tmp_path / "pf.spef"
    path.write_text(text % ("HENRY", "5e-10"))
    net = read_spef(path)
    assert {e.name: e.value for e in net.elements} == {"C1": 0.35, "R1": 0.0514, "L1": 0.5}
    path.write_text(text % ("MH", "2"))
    assert read_spef(path).by_kind("L")[0].value == 2e6
    ff = tmp_path / "ff.spef"
    write_spef(net, ff)
    assert by_name(read_spef(ff)) == by_name(net)


@pytest.mark.parametrize("kind, mult, unit, core", [
    ("C", "1", "FF", 1), ("C", "1", "PF", 1000), ("R", "1", "KOHM", 1), ("R", "1", "OHM", 0.001),
    ("L", "1", "UH", 1000), ("L", "1", "MH", 1e6), ("L", "1", "HENRY", 1e9), ("T", "1", "NS", 1000),
    ("T", "1", "PS", 1), ("C", "10", "FF", 10), ("R", "1.00000", "ohm", 0.001)])
def test_spef_unit_in_core_units(kind, mult, unit, core):
    assert float(spef_unit(kind, mult, unit)) == core


@pytest.mark.parametrize("kind, mult, unit", [("C", "1", "NF"), ("R", "1", "MOHM"), ("L", "1", "NH"),
                                              ("T", "1", "US"), ("C", "x", "FF"), ("C", "0", "FF"),
                                              ("C", "-1", "FF")])
def test_spef_unit_refuses_a_garbled_unit(kind, mult, unit):
    with pytest.raises(UnitError):
        spef_unit(kind, mult, unit)


@pytest.mark.parametrize("value", [0.5, 1 / 3, 0.1 + 0.2, 7e-7, 2.5e12])
def test_uh_text_reads_back_to_the_same_nh(value):
    uh = spef_unit("L", "1", "UH")
    assert spef_to_core(core_to_spef(value, uh), uh) == value


def test_k_element_is_refused(tmp_path):
    net = rlc_net()
    net.elements.append(E("K", "K7", "L1", "L2", 0.2))
    with pytest.raises(SpefError, match="K7"):
        write_spef(net, tmp_path / "net.spef")


def test_floating_cap_and_bad_names_are_refused(tmp_path):
    net = rc_net()
    net.elements.append(E("C", "C9", "clk0:1", "clk0:2", 0.1))
    with pytest.raises(SpefError, match="C9"):
        write_spef(net, tmp_path / "net.spef")
    net = rc_net()
    net.elements[0] = E("R", "Rseg", "u_icg:GCLK", "clk0:1", 0.0514)
    with pytest.raises(SpefError, match="Rseg"):
        write_spef(net, tmp_path / "net.spef")
    net = rc_net()
    net.elements[1] = E("C", "C1", "mid", "0", 0.35)
    with pytest.raises(SpefError, match="mid"):
        write_spef(net, tmp_path / "net.spef")


def _garble(tmp_path, old: str, new: str | None):
    """The RC net's SPEF with line `old` replaced (or removed): (path, 1-based number of that line)."""
    good = tmp_path / "good.spef"
    write_spef(rc_net(), good)
    lines = good.read_text().splitlines()
    k = lines.index(old)
    lines[k:k + 1] = [] if new is None else [new]
    bad = tmp_path / "bad.spef"
    bad.write_text("\n".join(lines) + "\n")
    return bad, k + 1, len(lines)


@pytest.mark.parametrize("old, new, what", [
    ("2 clk0:1 u1:CLK 0.1", "2 clk0:1 u9:CLK 0.1", "u9:CLK is on no \\*CONN line"),
    ("2 clk0:1 u1:CLK 0.1", "2 clk0:1 top:1 0.1", "top:1 is on no \\*CONN line"),
    ("2 clk0:1 u1:CLK 0.1", "2 clk0:1 u1:CLK -0.1", "not positive"),
    ("2 clk0:1 u1:CLK 0.1", "2 clk0:1 u1:CLK 0", "not positive"),
    ("2 clk0:1 u1:CLK 0.1", "2 clk0:1 u1:CLK 0.1k", "is not a number"),
    ("1 clk0:1 0.35", "1 clk0:1 abc", "is not a number"),
    ("1 clk0:1 0.35", "1 clk0:1 0_35", "is not a number"),
    ("1 clk0:1 0.35", "1 clk0:1 nan", "is not a number"),
    ("*C_UNIT 1 FF", "*C_UNIT 1 NF", "unknown C_UNIT"),
    ("*R_UNIT 1 KOHM", "*R_UNIT 1 MOHM", "unknown R_UNIT"),
    ("*L_UNIT 1 UH", "*L_UNIT 1 NH", "unknown L_UNIT"),
    ("2 clk0:1 u1:CLK 0.1", "2 clk0:1 0.1", "ID NODE NODE VALUE"),
    ("1 clk0:1 0.35", "1 clk0:1 clk0:2 0.35", "coupling capacitance is not read"),
    ("*END", "*D_NET clk9 1", "a second \\*D_NET"),
    ("*C_UNIT 1 FF", "*NAME_MAP", "\\*NAME_MAP is not read"),
])
def test_garbled_line_names_file_and_line(tmp_path, old, new, what):
    bad, line, _ = _garble(tmp_path, old, new)
    with pytest.raises(SpefError, match=r"bad\.spef:%d: .*%s" % (line, what)):
        read_spef(bad)


def test_missing_end_names_file_and_last_line(tmp_path):
    bad, _, n_lines = _garble(tmp_path, "*END", None)
    with pytest.raises(SpefError, match=r"bad\.spef:%d: \*D_NET clk0 has no \*END" % n_lines):
        read_spef(bad)


def test_missing_file(tmp_path):
    with pytest.raises(SpefError, match="no such file"):
        read_spef(tmp_path / "none.spef")
