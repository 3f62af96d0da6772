"""Yosys maps a flop and latch pipeline with the committed Liberty at ss_hot (wirereduce/mapcheck.py)."""
from pathlib import Path

import pytest

from wirereduce.mapcheck import MapError, map_design, parse_stat

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "yosys"
LIBS = sorted((ROOT / "lib" / "ss_hot").glob("*.lib"))


def test_pipeline_maps_onto_the_project_cells():
    counts = map_design(CASES / "pipeline.v", "pipeline", LIBS)
    assert counts.get("DFFHQNx1_ASAP7_75t_R") == 1
    assert counts.get("DHLx1_ASAP7_75t_L") == 1
    assert counts.get("DLLx1_ASAP7_75t_R") == 1
    assert counts.get("DFFASRHQNx1_ASAP7_75t_SL") == 2   # one with clear, one with preset
    assert counts.get("INVx1_ASAP7_75t_R", 0) >= 1
    assert not [c for c in counts if c.startswith("$")]


def test_a_cell_kind_the_libraries_lack_fails():
    with pytest.raises(MapError, match="unmapped"):
        map_design(CASES / "tristate.v", "tristate", LIBS)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(MapError, match="missing input"):
        map_design(CASES / "pipeline.v", "pipeline", [tmp_path / "none.lib"])
    with pytest.raises(MapError, match="no Liberty"):
        map_design(CASES / "pipeline.v", "pipeline", [])


def test_garbled_liberty_fails(tmp_path):
    bad = tmp_path / "bad.lib"
    bad.write_text("library (bad) {\n  cell (X) {\n    pin (A) { direction : input \n")
    with pytest.raises(MapError):
        map_design(CASES / "pipeline.v", "pipeline", [bad])


def test_stat_parse():
    text = """
=== pipeline ===

       13 wires
        5 ports
        3 cells
        1   DFFHQNx1_ASAP7_75t_R
        2   INVx1_ASAP7_75t_R
"""
    assert parse_stat(text) == {"DFFHQNx1_ASAP7_75t_R": 1, "INVx1_ASAP7_75t_R": 2}
    with pytest.raises(MapError, match="unmapped"):
        parse_stat(text + "        1   $_DFF_P_\n")
    with pytest.raises(MapError, match="no stat"):
        parse_stat("nothing")


def test_a_file_that_is_no_library_fails(tmp_path):
    from wirereduce.mapcheck import merge_liberty
    bad = tmp_path / "bad.lib"
    bad.write_text("cell (X) { }\n")
    with pytest.raises(MapError, match="not a library"):
        merge_liberty([bad])
    with pytest.raises(MapError, match="two of the files"):
        merge_liberty([LIBS[0], LIBS[0]])
