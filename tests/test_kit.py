"""Cell lookup, netlist import, corners and Liberty header of kit/asap7.py, and their error messages."""
import gzip
import re
import subprocess
import sys

import pytest

from wirereduce.kit import KitError, get_kit
from wirereduce.kit.asap7 import import_netlist, read_liberty_header


@pytest.fixture(scope="module")
def kit():
    return get_kit("asap7")


def test_wrong_kit_names_the_kits_on_the_machine():
    with pytest.raises(KitError) as exc:
        get_kit("nokit")
    assert "nokit" in str(exc.value) and "asap7" in str(exc.value)


@pytest.mark.parametrize("cell, near", [("ASYNC_DFFHx1_ASAP7_75t_SL", "DFF"), ("nocell", None)])
def test_unknown_cell_names_the_nearest(kit, cell, near):
    with pytest.raises(KitError) as exc:
        kit.find_cell(cell)
    msg = str(exc.value)
    assert cell in msg and "in no asap7 netlist" in msg
    if near:
        assert "nearest names:" in msg and near in msg.split("nearest names:")[1]
    else:
        assert "no name is near it" in msg


def test_cell_found_in_its_flavour(kit):
    vt, path = kit.find_cell("ICGx2_ASAP7_75t_SL")
    assert vt == "SL" and path.name == "asap7sc7p5t_28_SL.sp"
    assert kit.ports("ICGx2_ASAP7_75t_SL") == ["VSS", "VDD", "ENA", "SE", "CLK", "GCLK"]


def test_import_renames_mos_and_drops_w(kit):
    text = kit.import_cell("ICGx2_ASAP7_75t_SL")
    mos = [ln for ln in text.splitlines() if ln.startswith("N")]
    assert len(mos) == 28
    assert not any(ln.startswith(("M", "m")) for ln in text.splitlines())
    assert not any(" W=" in ln or " w=" in ln for ln in mos)
    assert all("nfin=" in ln for ln in mos)
    assert ".subckt PM_ICGx2_ASAP7_75t_SL%GCLK" in text and ".subckt ICGx2_ASAP7_75t_SL " in text


def test_import_keeps_blank_lines_and_continuations():
    # a blank line must not be taken for an instance and renamed to "N"
    text = ".subckt X A B\n\nM0 A B VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2\n+ $X=1\n.ends\n"
    out = import_netlist(text).splitlines()
    assert out[1] == ""
    assert out[2].split() == "N0 A B VSS VSS nmos_rvt L=2e-08 nfin=2 $X=1".split()


def test_area_from_lef(kit):
    assert kit.area_um2("ICGx2_ASAP7_75t_SL") == pytest.approx(1.026 * 0.27)


@pytest.mark.parametrize("temp, flagged", [(150, True), (-41, True), (125, False), (-40, False), (125.01, True)])
def test_temperature_outside_range_is_flagged(kit, temp, flagged):
    c = kit.corner("SS", temp)
    assert c.extrapolated is flagged
    assert c.flag == ("model extrapolation (temperature %g C outside -40..125 C)" % temp if flagged else "")
    assert c.reasons == ((c.flag[len("model extrapolation ("):-1],) if flagged else ())


# 0.9 x 0.63 V and 1.1 x 0.77 V: the kit's lowest and highest nom_voltage (SS, FF) with 10 % room
@pytest.mark.parametrize("vdd, flagged", [(0.567, False), (0.5669, True), (0.847, False), (0.8471, True),
                                          (0.7, False), (0.1, True), (5.0, True)])
def test_vdd_past_10_percent_of_the_kit_voltages_is_flagged(kit, vdd, flagged):
    for process in ("TT", "SS", "FF"):
        c = kit.corner(process, 25, vdd)
        assert c.extrapolated is flagged, (process, vdd)
        assert c.flag.startswith("model extrapolation (vdd %g V outside 0.567..0.847 V" % vdd) is flagged


def test_temperature_and_vdd_both_named(kit):
    c = kit.corner("SS", -50, 0.5)
    assert len(c.reasons) == 2 and c.reasons[0].startswith("temperature -50 C") and c.reasons[1].startswith("vdd 0.5 V")


def test_kit_nom_voltages(kit):
    assert kit.nom_voltages() == {"TT": pytest.approx(0.70), "SS": pytest.approx(0.63), "FF": pytest.approx(0.77)}


@pytest.mark.parametrize("temp, vdd, words", [
    (float("nan"), 0.7, "temperature nan"), (float("inf"), 0.7, "temperature"), (25, float("nan"), "vdd nan"),
    (25, float("-inf"), "vdd"), (25, 0.0, "not positive"), (25, -0.7, "not positive"), ("warm", 0.7, "not a number"),
])
def test_non_finite_temperature_or_vdd_and_vdd_not_positive_fail(kit, temp, vdd, words):
    with pytest.raises(KitError, match=words):
        kit.corner("SS", temp, vdd)


def test_vdd_defaults_to_the_kit_nom_voltage(kit):
    assert kit.corner("SS", 125).vdd == pytest.approx(0.63)
    assert kit.corner("TT", 25).vdd == pytest.approx(0.70)
    assert kit.corner("FF", 0).vdd == pytest.approx(0.77)
    assert kit.corner("SS", 125, 0.7).vdd == pytest.approx(0.7)


def test_unknown_process_fails(kit):
    with pytest.raises(KitError):
        kit.corner("XX", 25)


def test_header_thresholds_and_units(kit):
    h = kit.liberty_header("SS")
    assert h.units["time_unit"] == "1ps" and h.units["capacitive_load_unit"] == "1ff"
    assert h.number("slew_lower_threshold_pct_rise") == 10 and h.number("slew_upper_threshold_pct_fall") == 90
    assert h.number("nom_temperature") == 100


def test_garbled_header_fails(tmp_path):
    bad = tmp_path / "bad.lib"
    bad.write_text("library (x) {\n  time_unit : \"1ps\";\n  voltage_unit : \"1V\";\n  cell (A) {\n")
    with pytest.raises(KitError, match="capacitive_load_unit"):
        read_liberty_header(bad)
    bad.write_text("nothing here\n")
    with pytest.raises(KitError):
        read_liberty_header(bad)


def test_header_number_garbled(tmp_path):
    lib = tmp_path / "h.lib"
    lib.write_text('library (x) {\n time_unit : "1ps";\n voltage_unit : "1V";\n capacitive_load_unit (1,ff);\n'
                   ' nom_voltage : abc;\n lu_table_template (t) {\n')
    h = read_liberty_header(lib)
    with pytest.raises(KitError, match="not a number"):
        h.number("nom_voltage")
    with pytest.raises(KitError, match="no nom_temperature"):
        h.number("nom_temperature")


HEADER = ('library (x) {\n time_unit : "1ps";\n voltage_unit : "1V";\n capacitive_load_unit (1,ff);\n'
          ' nom_voltage : 0.63;\n nom_temperature : 100;\n lu_table_template (t) {\n')


def test_gzipped_header_reads_as_the_plain_one(tmp_path):
    plain, packed = tmp_path / "h.lib", tmp_path / "h.lib.gz"
    plain.write_text(HEADER)
    packed.write_bytes(gzip.compress(HEADER.encode()))
    a, b = read_liberty_header(plain), read_liberty_header(packed)
    assert (a.attributes, a.units) == (b.attributes, b.units) and b.number("nom_voltage") == 0.63


def test_truncated_gzip_header_fails_naming_the_file(tmp_path):
    packed = tmp_path / "h.lib.gz"
    packed.write_bytes(gzip.compress(HEADER.encode())[:30])
    with pytest.raises(KitError, match=re.escape(str(packed))):
        read_liberty_header(packed)


@pytest.mark.parametrize("data, words", [(b"\x1f\x8b\x08\x00garbage", "cannot be read"),
                                         (b"not gzip at all", "cannot be read")])
def test_garbled_gzip_header_fails_naming_the_file(tmp_path, data, words):
    packed = tmp_path / "h.lib.gz"
    packed.write_bytes(data)
    with pytest.raises(KitError, match=re.escape(str(packed)) + ": " + words):
        read_liberty_header(packed)


def test_missing_or_non_utf8_header_fails_naming_the_file(tmp_path):
    with pytest.raises(KitError, match=re.escape(str(tmp_path / "none.lib")) + ": cannot be read"):
        read_liberty_header(tmp_path / "none.lib")
    bad = tmp_path / "latin.lib"
    bad.write_bytes(HEADER.replace("1ps", "1\xb5s").encode("latin-1"))
    with pytest.raises(KitError, match=re.escape(str(bad)) + ": not UTF-8 text \\(byte 0xb5\\)"):
        read_liberty_header(bad)


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        get_kit("asap7")


def _cli(*args):
    return subprocess.run([sys.executable, "-m", "wirereduce.cli", *args], capture_output=True, text=True)


def test_cli_errors_exit_2():
    for args, words in ((["char", "--kit", "nokit", "--plan"], "nokit"),
                        (["char", "--cells", "ASYNC_DFFHx1_ASAP7_75t_SL", "--plan"], "nearest names"),
                        (["char", "--cells", "nocell", "--plan"], "nocell"),
                        (["char", "--corner", "slowest", "--plan"], "unknown corner")):
        res = _cli(*args)
        assert res.returncode == 2, (args, res.stdout, res.stderr)
        assert words in res.stderr


@pytest.mark.parametrize("temp, flagged", [("150", True), ("-41", True), ("125", False), ("-40", False)])
def test_cli_prints_model_extrapolation(temp, flagged):
    res = _cli("char", "--corner", "SS", "--temp", temp, "--plan")
    assert res.returncode == 0, res.stderr
    assert ("model extrapolation" in res.stdout) is flagged


def test_cli_signoff_corner_names():
    assert "corner ss_hot: SS, 0.63 V, 125 C" in _cli("char", "--corner", "ss_hot", "--plan").stdout
    assert "corner ss: SS, 0.63 V, 100 C" in _cli("char", "--corner", "SS", "--plan").stdout
