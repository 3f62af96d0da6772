"""spice.py: a net as one flat ngspice subcircuit and back."""
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from wirereduce.circuit import Element, Net, Sink

from example_nets import rc_net, rlc_net
from wirereduce.spice import SpiceError, core_node, read_spice, spice_node, spice_text, write_spice
from wirereduce.units import UnitError, spice_si, spice_to_core

E = Element


@pytest.mark.parametrize("make", [rc_net, rlc_net])
def test_round_trip(tmp_path, make):
    net = make()
    path = tmp_path / "net.sp"
    write_spice(net, path)
    assert read_spice(path) == net


def test_values_are_si_and_nodes_mapped(tmp_path):
    path = tmp_path / "net.sp"
    net = rc_net()
    net.meta["generator"] = "hand-built test net"
    write_spice(net, path)
    text = path.read_text()
    assert "* wirereduce.spice: net clk0 written by wirereduce" in text
    assert "* net generator: hand-built test net" in text
    assert ".subckt clk0 u_icg__GCLK u1__CLK u2__CLK\n" in text
    assert "\nR1 u_icg__GCLK clk0__1 51.4\n" in text           # 0.0514 kohm
    assert "\nC1 clk0__1 0 3.5e-16\n" in text                  # 0.35 fF
    assert re.search(r"\nR4 clk0__2 u2__CLK 333\.333333333333\d*\n", text)
    write_spice(rlc_net(), path)
    text = path.read_text()
    assert "\nL1 rail3__1 rail3__2 1e-12\n" in text            # 1e-3 nH
    assert "\nK1 L1 L2 0.2\n" in text


@pytest.mark.parametrize("text, kind, core", [
    ("51.4", "R", 0.0514), ("51.4k", "R", 51.4), ("1meg", "R", 1000.0), ("1.2e-15", "C", 1.2),
    ("1.2f", "C", 1.2), ("1.2pF", "C", 1200.0), ("5e-10", "L", 0.5), ("0.5n", "L", 0.5), ("1E-12", "L", 0.001)])
def test_spice_values_read_in_core_units(text, kind, core):
    assert spice_to_core(text, kind) == core


@pytest.mark.parametrize("text", ["", "k", "1.2.3", "1x0", "1 k", "1mil", "nan"])
def test_garbled_spice_value_is_refused(text):
    with pytest.raises(UnitError):
        spice_to_core(text, "R")


@pytest.mark.parametrize("value", [0.0514, 1 / 3, 0.1 + 0.2, 1e-300, 123456.789, 0.0])
@pytest.mark.parametrize("kind", ["R", "C", "L"])
def test_spice_si_reads_back_to_the_same_float(value, kind):
    assert spice_to_core(spice_si(value, kind), kind) == value


def test_node_mapping():
    assert spice_node("u1:CLK") == "u1__CLK" and core_node("u1__CLK") == "u1:CLK"
    assert spice_node("0") == "0" and core_node(spice_node("a:_b")) == "a:_b"
    for bad in ["a__b:c", "a_:b", "u1/CLK", "u 1:CLK"]:
        with pytest.raises(SpiceError, match="no SPICE name"):
            spice_node(bad)


def test_element_name_must_begin_with_its_kind(tmp_path):
    net = rc_net()
    net.elements[0] = E("R", "seg1", "u_icg:GCLK", "clk0:1", 0.0514)
    with pytest.raises(SpiceError, match="seg1"):
        write_spice(net, tmp_path / "net.sp")


def test_case_folded_node_names_are_refused(tmp_path):
    net = rc_net()
    net.elements.append(E("C", "C9", "CLK0:1", "0", 0.1))
    with pytest.raises(SpiceError, match="case"):
        write_spice(net, tmp_path / "net.sp")


def test_garbled_line_names_file_and_line(tmp_path):
    path = tmp_path / "net.sp"
    write_spice(rc_net(), path)
    lines = path.read_text().splitlines()
    k = lines.index("R2 clk0__1 u1__CLK 100")
    bad = tmp_path / "bad.sp"
    bad.write_text("\n".join(lines[:k] + ["R2 clk0__1 u1__CLK 1x0"] + lines[k + 1:]) + "\n")
    with pytest.raises(SpiceError, match=r"bad\.sp:%d: " % (k + 1)):
        read_spice(bad)
    bad.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(SpiceError, match=r"bad\.sp:\d+: subcircuit clk0 has no \.ends"):
        read_spice(bad)


def test_ngspice_reads_the_subcircuit(tmp_path):
    """DC: 1 V at the driver, 1 kohm from each sink to ground; hand-solved sink voltages."""
    net = rc_net()
    sub = tmp_path / "net.sp"
    write_spice(net, sub)
    deck = tmp_path / "dc.sp"
    deck.write_text("\n".join([
        "* rc_net at DC", ".include %s" % sub, "Vdrv drv 0 1", "X1 drv s1 s2 clk0",
        "Rl1 s1 0 1k", "Rl2 s2 0 1k", ".op", ".control", "run", "print v(s1) v(s2)", ".endc", ".end", ""]))
    res = subprocess.run([shutil.which("ngspice"), "-b", str(deck)], capture_output=True, text=True, timeout=60)
    assert res.returncode == 0, res.stderr
    got = {m.group(1): float(m.group(2)) for m in re.finditer(r"v\((s[12])\) = (\S+)", res.stdout)}
    # node clk0:1 sees R1 = 51.4 ohm from the driver, and two branches: 100 + 1000, and 70 + 333.33 + 1000
    b1, b2 = 1100.0, 70 + 1000 / 3 + 1000
    r = 51.4 + 1 / (1 / b1 + 1 / b2)
    v1 = 1 - 51.4 / r
    assert got["s1"] == pytest.approx(v1 * 1000 / b1, rel=1e-5)
    assert got["s2"] == pytest.approx(v1 * 1000 / b2, rel=1e-5)


def test_non_utf8_byte_names_file_and_line(tmp_path):
    path = tmp_path / "net.sp"
    write_spice(rc_net(), path)
    bad = tmp_path / "bad.sp"
    bad.write_bytes(path.read_bytes().replace(b"\nC1 clk0__1 0 3.5e-16\n", b"\nC1 clk0__1 0 3.5e-16 \xff\n"))
    line = path.read_text().splitlines().index("C1 clk0__1 0 3.5e-16") + 1
    with pytest.raises(SpiceError, match=r"bad\.sp:%d: not UTF-8 text: byte 0xff" % line):
        read_spice(bad)


# clock-net cases only, the grid case is read back in tests/test_grid.py
CASES = sorted(p for p in (Path(__file__).resolve().parents[1] / "tests" / "cases").glob("*/net.sp")
               if "driver" in json.loads((p.parent / "net.json").read_text()))


def test_there_are_committed_cases():
    assert len(CASES) >= 3, "tests/cases/*/net.sp: %s" % CASES


@pytest.mark.parametrize("path", CASES, ids=lambda p: p.parent.name)
def test_committed_cases_read_and_write_back_byte_for_byte(path):
    assert spice_text(read_spice(path)) == path.read_text()
