"""spef.py: a net as IEEE 1481 SPEF and back; units; garbled input named by file and line."""
import re
from pathlib import Path

import pytest

from wirereduce.circuit import Element, Net, Sink

from example_nets import rc_net
from example_nets import rlc_net as _rlc_net
from wirereduce.spef import SpefError, read_spef, write_spef
from wirereduce.spice import read_spice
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


# total capacitance, floating nodes and undecodable bytes
CASES = sorted((Path(__file__).resolve().parents[1] / "tests" / "cases").glob("*/net.spef"))
D_NET_RC = "*D_NET clk0 0.6599999999999999"       # the RC net's caps: 0.35 + 0.21 + 0.1 fF


def _edit(tmp_path, net: Net, edits: dict):
    """The net's SPEF with each line `old` of `edits` replaced by the lines given: (path, line of the first
    new line of each edit, in the edited file)."""
    good = tmp_path / "good.spef"
    write_spef(net, good)
    lines = good.read_text().splitlines()
    where = {}
    for old, new in edits.items():
        k = lines.index(old)
        lines[k:k + 1] = new
        where[old] = k + 1
    bad = tmp_path / "bad.spef"
    bad.write_text("\n".join(lines) + "\n")
    return bad, where


@pytest.mark.parametrize("total", ["0.6666", "0.6535", "0.66", "0.6599999999999999"])
def test_total_within_one_percent_of_the_caps_is_read(tmp_path, total):
    """0.6666 is 0.990 % above the sum (of the larger, 0.6666); 0.6535 is 0.985 % below (of 0.66)."""
    bad, _ = _edit(tmp_path, rc_net(), {D_NET_RC: ["*D_NET clk0 %s" % total]})
    assert read_spef(bad).total_cap_ff() == pytest.approx(0.66, rel=1e-15)


@pytest.mark.parametrize("total, pct", [("0.6667", "1.005"), ("0.6533", "1.015"), ("0", "100"),
                                        ("-0.66", "200")])
def test_total_past_one_percent_names_file_and_d_net_line(tmp_path, total, pct):
    """0.6667 is 1.005 % above the sum, 0.6533 1.015 % below it."""
    bad, where = _edit(tmp_path, rc_net(), {D_NET_RC: ["*D_NET clk0 %s" % total]})
    with pytest.raises(SpefError, match=r"bad\.spef:%d: \*D_NET clk0 total capacitance %s .* by %s %%"
                       % (where[D_NET_RC], re.escape(total), pct)):
        read_spef(bad)


def test_total_in_pf_is_compared_in_ff(tmp_path):
    """*C_UNIT 1 PF: a total of 0.00066 PF is the 0.66 fF of the entries; a total of 0.66 PF is not."""
    entries = {"*C_UNIT 1 FF": ["*C_UNIT 1 PF"], "1 clk0:1 0.35": ["1 clk0:1 0.00035"],
               "2 clk0:2 0.21": ["2 clk0:2 0.00021"], "3 u1:CLK 0.1": ["3 u1:CLK 0.0001"]}
    bad, _ = _edit(tmp_path, rc_net(), {**entries, D_NET_RC: ["*D_NET clk0 0.00066"]})
    assert read_spef(bad).total_cap_ff() == pytest.approx(0.66, rel=1e-12)
    bad, _ = _edit(tmp_path, rc_net(), {**entries, D_NET_RC: ["*D_NET clk0 0.66"]})
    with pytest.raises(SpefError, match=r"bad\.spef:\d+: \*D_NET clk0 total capacitance 0.66 \(660\.0 fF\)"):
        read_spef(bad)


def _no_caps() -> Net:
    net = rc_net()
    net.elements = [e for e in net.elements if e.kind != "C"]
    return net


@pytest.mark.parametrize("total, ok", [("0", True), ("1e-9", True), ("-1e-9", True), ("1.1e-9", False),
                                       ("-1.1e-9", False), ("0.001", False)])
def test_net_with_no_caps_compares_its_total_with_1e_9_ff(tmp_path, total, ok):
    bad, where = _edit(tmp_path, _no_caps(), {"*D_NET clk0 0": ["*D_NET clk0 %s" % total]})
    if ok:
        assert read_spef(bad).total_cap_ff() == 0
    else:
        line = where["*D_NET clk0 0"]
        with pytest.raises(SpefError, match=r"bad\.spef:%d: .*sum to 0 fF \(limit 1e-09 fF\)" % line):
            read_spef(bad)


def test_floating_island_of_resistors_names_node_and_line(tmp_path):
    bad, where = _edit(tmp_path, rc_net(), {"4 clk0:2 u2:CLK 0.3333333333333333":
                                            ["4 clk0:2 u2:CLK 0.3333333333333333", "5 clk0:7 clk0:8 0.1",
                                             "6 clk0:8 clk0:9 0.1"]})
    line = where["4 clk0:2 u2:CLK 0.3333333333333333"] + 1
    with pytest.raises(SpefError, match=r"bad\.spef:%d: node clk0:7 reaches neither a port nor ground "
                                        r"through R, L or C elements \(and 2 other nodes of no such path: "
                                        r"clk0:8 clk0:9\)" % line):
        read_spef(bad)


def test_internal_node_on_no_element_is_floating(tmp_path):
    bad, where = _edit(tmp_path, rc_net(),
                       {"*N clk0:1 *C 1.5 2.25": ["*N clk0:1 *C 1.5 2.25", "*N clk0:5 *C 3 4"]})
    with pytest.raises(SpefError, match=r"bad\.spef:%d: node clk0:5 reaches neither"
                       % (where["*N clk0:1 *C 1.5 2.25"] + 1)):
        read_spef(bad)


def test_island_with_a_cap_reaches_ground_and_is_read(tmp_path):
    """An R island whose node has a C reaches ground through that C and is read."""
    bad, _ = _edit(tmp_path, rc_net(), {D_NET_RC: ["*D_NET clk0 0.76"],
                                        "3 u1:CLK 0.1": ["3 u1:CLK 0.1", "4 clk0:8 0.1"],
                                        "4 clk0:2 u2:CLK 0.3333333333333333":
                                            ["4 clk0:2 u2:CLK 0.3333333333333333", "5 clk0:7 clk0:8 0.1"]})
    assert {"clk0:7", "clk0:8"} <= set(read_spef(bad).nodes())


def test_non_utf8_byte_names_file_and_line(tmp_path):
    good = tmp_path / "good.spef"
    write_spef(rc_net(), good)
    data = good.read_bytes().replace(b'*VENDOR "wirereduce"', b'*VENDOR "wire\xffreduce"')
    bad = tmp_path / "bad.spef"
    bad.write_bytes(data)
    with pytest.raises(SpefError, match=r"bad\.spef:4: not UTF-8 text: byte 0xff"):
        read_spef(bad)


def test_unreadable_path_names_the_file(tmp_path):
    folder = tmp_path / "net.spef"
    folder.mkdir()
    with pytest.raises(SpefError, match=r"net\.spef: no such file"):
        read_spef(folder)


def test_there_are_committed_cases():
    assert len(CASES) >= 3, "tests/cases/*/net.spef: %s" % CASES


@pytest.mark.parametrize("path", CASES, ids=lambda p: p.parent.name)
def test_committed_cases_are_read_and_equal_their_spice(path):
    net, deck = read_spef(path), read_spice(path.with_suffix(".sp"))
    assert by_name(net).elements == by_name(deck).elements
    assert (net.ports, net.sinks, net.coords, net.driver_cell) == (deck.ports, deck.sinks, deck.coords,
                                                                   deck.driver_cell)
