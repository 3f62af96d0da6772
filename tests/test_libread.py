"""libread.py: pin capacitances read back from the project's Liberty; a missing or garbled one fails."""
import pytest

from wirereduce.libread import LibertyReadError, library_path, pin_capacitance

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
