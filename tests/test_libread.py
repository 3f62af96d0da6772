"""Pin capacitances and timing tables read by libread.py from Liberty files."""
import gzip
import re

import pytest

from wirereduce.libread import (LibertyReadError, library_path, library_units, parse_liberty, pin_capacitance,
                                read_text, timing_table)

LIB = """library (x) {
  cell (A) {
    pin (CLK) {
      direction : input;
      rise_capacitance : 0.44;
      fall_capacitance : 0.45;
    }
    pin (D) { direction : input; rise_capacitance : 0.3; }
  }
  cell (B) { pin (CLK) { rise_capacitance : 9; fall_capacitance : 9; } }
}
"""


def test_reads_the_named_cell_and_pin(tmp_path):
    p = tmp_path / "x.lib"
    p.write_text(LIB)
    assert pin_capacitance(p, "A", "CLK") == {"rise": 0.44, "fall": 0.45}
    assert pin_capacitance(p, "B", "CLK") == {"rise": 9.0, "fall": 9.0}


@pytest.mark.parametrize("cell, pin, words", [("C", "CLK", "no cell C"), ("A", "Q", "no pin Q"),
                                              ("A", "D", "no fall_capacitance")])
def test_missing_parts_fail(tmp_path, cell, pin, words):
    p = tmp_path / "x.lib"
    p.write_text(LIB)
    with pytest.raises(LibertyReadError, match=words):
        pin_capacitance(p, cell, pin)


def test_garbled_value_and_missing_file_fail(tmp_path):
    p = tmp_path / "x.lib"
    p.write_text(LIB.replace("0.44", "-0.44"))
    with pytest.raises(LibertyReadError, match="not positive"):
        pin_capacitance(p, "A", "CLK")
    p.write_text(LIB.replace("0.44", "abc"))
    with pytest.raises(LibertyReadError):
        pin_capacitance(p, "A", "CLK")
    with pytest.raises(LibertyReadError, match="no Liberty"):
        library_path("nocorner", "A")


def test_committed_library_matches_a_known_pin():
    caps = pin_capacitance(library_path("ss_hot", "DFFHQNx1_ASAP7_75t_R"), "DFFHQNx1_ASAP7_75t_R", "CLK")
    assert 0.2 < caps["rise"] < 1.0 and 0.2 < caps["fall"] < 1.0


# gzip and read errors
def test_gzipped_liberty_reads_the_same_as_the_plain_one(tmp_path):
    plain, packed = tmp_path / "x.lib", tmp_path / "x.lib.gz"
    plain.write_text(LIB)
    packed.write_bytes(gzip.compress(LIB.encode()))
    for cell, pin in (("A", "CLK"), ("B", "CLK")):
        assert pin_capacitance(packed, cell, pin) == pin_capacitance(plain, cell, pin)
    assert read_text(packed) == read_text(plain) == LIB


def test_truncated_gzip_fails_naming_the_file(tmp_path):
    packed = tmp_path / "x.lib.gz"
    data = gzip.compress(LIB.encode())
    packed.write_bytes(data[:len(data) - 12])     # the stream's end and trailer cut off
    with pytest.raises(LibertyReadError, match=re.escape(str(packed)) + ": cannot be read"):
        pin_capacitance(packed, "A", "CLK")


@pytest.mark.parametrize("data", [b"plain text, no gzip header", b"\x1f\x8b\x08\x00\x00\x00\x00\x00\x00\xffgarbage"])
def test_garbled_gzip_fails_naming_the_file(tmp_path, data):
    packed = tmp_path / "x.lib.gz"
    packed.write_bytes(data)
    with pytest.raises(LibertyReadError, match=re.escape(str(packed)) + ": cannot be read"):
        pin_capacitance(packed, "A", "CLK")


def test_missing_and_non_utf8_files_fail_naming_the_file(tmp_path):
    with pytest.raises(LibertyReadError, match=re.escape(str(tmp_path / "none.lib")) + ": cannot be read"):
        pin_capacitance(tmp_path / "none.lib", "A", "CLK")
    bad = tmp_path / "latin.lib"
    bad.write_bytes(LIB.replace("library (x)", "/* \xb5 */ library (x)").encode("latin-1"))
    with pytest.raises(LibertyReadError, match=re.escape(str(bad)) + r": not UTF-8 text \(byte 0xb5\)"):
        pin_capacitance(bad, "A", "CLK")


def test_library_path_finds_a_gzipped_file_and_refuses_two(tmp_path):
    (tmp_path / "ss").mkdir()
    packed = tmp_path / "ss" / "A.lib.gz"
    packed.write_bytes(gzip.compress(LIB.encode()))
    assert library_path("ss", "A", tmp_path) == packed
    (tmp_path / "ss" / "A.lib").write_text(LIB)
    with pytest.raises(LibertyReadError, match="two Liberty files of A"):
        library_path("ss", "A", tmp_path)
    packed.unlink()
    assert library_path("ss", "A", tmp_path) == tmp_path / "ss" / "A.lib"


@pytest.mark.parametrize("value", ["1e999", "1e", "+-1"])
def test_overflowing_or_malformed_capacitance_fails(tmp_path, value):
    p = tmp_path / "x.lib"
    p.write_text(LIB.replace("0.44", value))
    with pytest.raises(LibertyReadError, match=re.escape(str(p))):
        pin_capacitance(p, "A", "CLK")


# NLDM tables
TABLES = """/* a hand-written library: two side states of A -> Z, one of B -> Z */
library (t) {
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  lu_table_template (tmpl_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 20");
    index_2 ("1, 2, 4");
  }
  cell (C1) {
    pin (Z) {
      direction : output;
      timing () {
        related_pin : "A";
        when : "S";
        cell_rise (tmpl_2x3) {
          values ( \\
            "1, 2, 3", \\
            "4, 5, 6" \\
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "!S";
        cell_rise (tmpl_2x3) {
          values ("1.5, 1, 3.5", "3, 5.5, 6");
        }
        cell_fall (tmpl_2x3) {
          index_1 ("5, 50, 500");
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (tmpl_2x3) { values ("90, 91, 92", "93, 94, 95"); }
      }
    }
  }
}
"""


def _tables(tmp_path, text=TABLES):
    p = tmp_path / "t.lib"
    p.write_text(text)
    return p


def test_timing_table_takes_the_template_index_and_the_slowest_side_state(tmp_path):
    p = _tables(tmp_path)
    i1, i2, v = timing_table(p, "C1", "Z", "A", "cell_rise",
                             variables=("input_net_transition", "total_output_net_capacitance"))
    assert (i1, i2) == ([10.0, 20.0], [1.0, 2.0, 4.0])
    # per point the larger of the two `when` states; each state is the larger at some point
    assert v == [[1.5, 2.0, 3.5], [4.0, 5.5, 6.0]]
    assert timing_table(p, "C1", "Z", "B", "cell_rise")[2] == [[90, 91, 92], [93, 94, 95]]


def test_timing_table_index_of_the_table_overrides_the_template(tmp_path):
    i1, i2, v = timing_table(_tables(tmp_path), "C1", "Z", "A", "cell_fall")
    assert i1 == [5.0, 50.0, 500.0] and i2 == [1.0, 2.0, 4.0] and v[2] == [7.0, 8.0, 9.0]


@pytest.mark.parametrize("cell, pin, related, kind, words", [
    ("C2", "Z", "A", "cell_rise", "no cell C2"),
    ("C1", "Y", "A", "cell_rise", "cell C1 has no pin Y"),
    ("C1", "Z", "D", "cell_rise", "no timing group with related_pin D"),
    ("C1", "Z", "B", "cell_fall", "no cell_fall table related to B"),
    ("C1", "Z", "A", "rise_transition", "no rise_transition table related to A")])
def test_timing_table_missing_parts_fail_naming_the_file(tmp_path, cell, pin, related, kind, words):
    p = _tables(tmp_path)
    with pytest.raises(LibertyReadError, match=re.escape(str(p)) + ".*" + words):
        timing_table(p, cell, pin, related, kind)


@pytest.mark.parametrize("old, new, words", [
    ('"4, 5, 6" \\', '"4, 5x, 6" \\', r":20: values value '5x' is not a number"),
    ('"4, 5, 6" \\', '"4, 5" \\', r":20: a values row holds 2 numbers, not 3 \(index_2\)"),
    ('"4, 5, 6" \\', '"4, 5, 6", "7, 8, 9" \\', r":18: values hold 3 rows, not 2 \(index_1\)"),
    ('index_2 ("1, 2, 4")', 'index_2 ("1, 4, 2")', r":9: index_2 \(1, 4, 2\) is empty or does not strictly increase"),
    ("variable_2 : total_output_net_capacitance", "variable_2 : input_net_transition",
     r"template tmpl_2x3 has variables \(input_net_transition, input_net_transition\)"),
    ('index_1 ("5, 50, 500");\n          values ("1, 2, 3", "4, 5, 6", "7, 8, 9");',
     'values ("1, 2, 3", "4, 5, 6");', None),
    ("cell_rise (tmpl_2x3) {\n          values (\"1.5", "cell_rise (tmpl_3) {\n          values (\"1.5",
     r"no lu_table_template \(tmpl_3\)"),
    ('index_1 ("10, 20");', 'index_1 ("10, 20", "1e999");', r":8: index_1 value '1e999' is not finite"),
])
def test_timing_table_garbled_table_fails_naming_the_file_and_line(tmp_path, old, new, words):
    assert old in TABLES
    p = _tables(tmp_path, TABLES.replace(old, new))
    if words is None:       # the edit is valid: the table now uses the template's index
        assert timing_table(p, "C1", "Z", "A", "cell_fall")[0] == [10.0, 20.0]
        return
    with pytest.raises(LibertyReadError, match=re.escape(str(p)) + ".*" + words):
        timing_table(p, "C1", "Z", "A", "cell_rise",
                     variables=("input_net_transition", "total_output_net_capacitance"))


def test_side_states_with_different_indices_fail(tmp_path):
    text = TABLES.replace('values ("1.5, 1, 3.5", "3, 5.5, 6");',
                          'index_2 ("1, 2, 8");\n          values ("1.5, 1, 3.5", "3, 5.5, 6");')
    p = _tables(tmp_path, text)
    with pytest.raises(LibertyReadError, match=r"indices differ from those of the table at line 17"):
        timing_table(p, "C1", "Z", "A", "cell_rise")


@pytest.mark.parametrize("cut, words", [
    (lambda t: t[:t.rindex("}")], r"group library \(t\) opened at line 2 is not closed"),
    (lambda t: t.replace("direction : output;", "direction output;"), r":13: 'direction' is followed by 'output'"),
    (lambda t: t + "library (u) { }\n", "holds 2 library groups"),
    (lambda t: t.replace('when : "S";', 'when : "S" \\ x;'), r":16: unexpected character"),
])
def test_unparsed_liberty_fails_naming_the_file_and_line(tmp_path, cut, words):
    p = _tables(tmp_path, cut(TABLES))
    with pytest.raises(LibertyReadError, match=re.escape(str(p)) + ".*" + words):
        timing_table(p, "C1", "Z", "A", "cell_rise")


def test_library_units_and_the_committed_driver_table():
    path = library_path("ss_hot", "ICGx2_ASAP7_75t_SL")
    assert library_units(path) == ("1ps", "1ff")
    i1, i2, v = timing_table(path, "ICGx2_ASAP7_75t_SL", "GCLK", "CLK", "cell_fall",
                             variables=("input_net_transition", "total_output_net_capacitance"))
    assert len(v) == len(i1) and all(len(r) == len(i2) for r in v)
    # four `when` groups give cell_fall; the table is the largest of them at every point
    groups = [g for g in parse_liberty(path).children("cell")[0].children("pin") if g.args == ["GCLK"]][0]
    tables = [t for g in groups.children("timing") for t in g.children("cell_fall")]
    assert len(tables) == 4
    rows = [[[float(x) for x in row.split(",")] for row in t.complex_attribute("values")[0]] for t in tables]
    assert v == [[max(r[i][j] for r in rows) for j in range(len(i2))] for i in range(len(i1))]
