"""The paper's segment values on the ASAP7 layers in segments_check.py, by hand."""
import argparse
import math
import os
from pathlib import Path

import pytest
from scipy import integrate

from wirereduce import segments_check as sc
from wirereduce.kit import KitError, get_kit
from wirereduce.nets.mesh import MU0_NH_PER_UM, bar_inductance_nh_per_um
from wirereduce.printed import same_text

REAL_PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7"

GOOD = """# a comment naming M2
set_layer_rc -layer M1 -resistance 7.04175E-02 -capacitance 1e-10
set_layer_rc -layer M2 -resistance 4.62311E-02 -capacitance 1.84542E-01
set_layer_rc -layer M3 -resistance 3.63251E-02 -capacitance 1.53955E-01
set_wire_rc -clock -resistance 5.13971E-02 -capacitance 1.44549E-01

set_layer_rc -via V1 -resistance 1.72E-02
"""


def _flow(tmp_path, monkeypatch, text: str | None):
    """A flow folder whose setRC.tcl is `text` (none when None) and whose lef/ is the real one."""
    platform = tmp_path / "flow" / "platforms" / "asap7"
    platform.mkdir(parents=True)
    (platform / "lef").symlink_to(REAL_PLATFORM / "lef")
    if text is not None:
        (platform / "setRC.tcl").write_text(text)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
    return platform / "setRC.tcl"


def _table(tmp_path, monkeypatch, text):
    path = _flow(tmp_path, monkeypatch, text)
    return path, sc.segment_table(get_kit("asap7"))


def _row(table, layer):
    return next(r for r in table.layers if r.layer == layer)


def test_segment_time_constants_by_hand():
    # 0.2 ohm = 2e-4 kohm, 1 pH = 1e-3 nH, 0.024 fF; kohm x fF = ps, nH / kohm = ps, sqrt(nH x fF) = ps
    figures = {f.name: f for f in sc.segment_figures(**dict(zip(("r_kohm", "l_nh", "c_ff"),
                                                                  (2e-4, 1e-3, 0.024))))}
    assert sc.paper_segment() == pytest.approx({"R": 2e-4, "L": 1e-3, "C": 0.024}, rel=1e-15)
    assert (figures["RC"].value, figures["RC"].unit) == (pytest.approx(4.8e-6, rel=1e-12), "ps")
    assert (figures["L/R"].value, figures["L/R"].unit) == (pytest.approx(5.0, rel=1e-12), "ps")
    assert (figures["sqrt(LC)"].value, figures["sqrt(LC)"].unit) == (pytest.approx(0.0048989795, rel=1e-8), "ps")
    assert (figures["resonance"].value, figures["resonance"].unit) == (pytest.approx(32.48737, rel=1e-6), "THz")


def test_m2_row_by_hand_from_the_flow_file():
    # M2 0.0462 kohm/um, 0.185 fF/um (rounded, so 0.5 %): 0.2 ohm / 46.2 ohm/um = 0.004329 um;
    # 0.185 x 0.004329 = 8.009e-4 fF = 0.03337 x 0.024 fF; 1 pH / 0.004329 um = 231.0 pH/um
    table = sc.segment_table(get_kit("asap7"))
    m2 = _row(table, "M2")
    assert table.rc_path == REAL_PLATFORM / "setRC.tcl"
    assert m2.length_um == pytest.approx(0.004329, rel=5e-3)
    assert m2.c_at_length_ff == pytest.approx(8.009e-4, rel=5e-3)
    assert m2.c_ratio == pytest.approx(0.03337, rel=5e-3)
    assert m2.l_implied_nh_per_um * 1e3 == pytest.approx(231.0, rel=5e-3)
    # M2 is 0.018 um wide, 0.036 um thick: 0.0043 um is below w + t, so no bar figure, with the reason
    assert m2.bar_nh_per_um is None and "< w + t = 0.054 um" in m2.bar_reason
    assert [r.layer for r in table.layers] == ["M%d" % k for k in range(1, 10)]
    # the file's own comment on M1's capacitance is carried into M1's row; M8 and M9 are not in the file
    assert any("M1 capacitance fixed up" in n for n in _row(table, "M1").notes)
    assert _row(table, "M8").absent and _row(table, "M9").absent
    text = sc.render(table)
    row = next(line for line in text.splitlines() if line.startswith("| M2 |"))
    head = "|".join(row.split("|")[:9]) + "|"
    assert same_text(head, "| M2 | 4 | 0.0462311 | 0.184542 | 0.004326 | 0.0007983 | 0.0333 | 231.2 |", 1e-6)


def test_layer_absent_from_the_file_is_listed_absent(tmp_path, monkeypatch):
    path, table = _table(tmp_path, monkeypatch, GOOD)
    for layer in ("M4", "M5", "M6", "M7", "M8", "M9"):
        row = _row(table, layer)
        assert row.absent and row.r_kohm_per_um is None and row.length_um is None and row.bar_nh_per_um is None
    assert not _row(table, "M3").absent
    text = sc.render(table)
    assert "| M5 | absent | - | - | - | - | - | - | - | - | - | not in the file |" in text
    assert str(path) in text


def test_comment_naming_a_layer_is_its_note(tmp_path, monkeypatch):
    _, table = _table(tmp_path, monkeypatch, GOOD)
    assert _row(table, "M2").notes == ["line 1: a comment naming M2"]
    assert _row(table, "M1").notes == [] and _row(table, "M3").notes == []


def test_layer_without_thickness_gives_no_bar_with_the_reason(tmp_path, monkeypatch):
    _, table = _table(tmp_path, monkeypatch, GOOD)
    m3 = _row(table, "M3")
    assert m3.width_um == 0.018 and m3.thickness_um is None and m3.bar_nh_per_um is None
    assert "no thickness from the kit" in m3.bar_reason and "M3" in m3.bar_reason


@pytest.mark.parametrize("text, line, words", [
    ("set_layer_rc -layer M2 -resistance 4.6x -capacitance 0.18\n", 1, "is not a number"),
    ("# c\nset_layer_rc -layer M2 -resistance 0.04 -capacitance 0.18\nset_layer_rcx -layer M3\n", 3,
     "not a set_layer_rc"),
    ("set_layer_rc -layer M2 -resistance 0.04 -capacitance 0.18\nset_layer_rc -layer M3 -resistance 0.03\n", 2,
     "has no -capacitance"),
    ("set_layer_rc -layer M2 -resistance 0.04 -capacitance 0.18\n\nset_layer_rc -layer M2 -resistance 0.04 "
     "-capacitance 0.18\n", 3, "given again (first at line 1)"),
    ("set_layer_rc -layer M2 -resistance nan -capacitance 0.18\n", 1, "is not a number"),
    ("set_layer_rc -layer M2 -resistance 1e999 -capacitance 0.18\n", 1, "not a finite number"),
    ("set_layer_rc -layer M2 -resistance 0.04 -capacitance 0.18 -corner slow\n", 1, "option '-corner' not read"),
    ("set_layer_rc -layer M10 -resistance 0.04 -capacitance 0.18\n", 1, "not a metal layer"),
    ("set_layer_rc -layer M2 -resistance 0.04 -capacitance\n", 1, "-capacitance has no value"),
    ("set_layer_rc -layer M2 -resistance {0.04} -capacitance 0.18\n", 1, "Tcl beyond plain words"),
    ("set_layer_rc -layer M2 -via V2 -resistance 0.04 -capacitance 0.18\n", 1, "both -layer and -via"),
    ("set_wire_rc -resistance 0.04 -capacitance 0.18\n", 1, "none of -signal -clock"),
    ("set_layer_rc -via V1\n", 1, "no -resistance"),
])
def test_garbled_rc_file_fails_naming_file_and_line(tmp_path, monkeypatch, text, line, words):
    path = _flow(tmp_path, monkeypatch, text)
    with pytest.raises(sc.SegmentCheckError) as exc:
        sc.segment_table(get_kit("asap7"))
    assert "%s:%d:" % (path, line) in str(exc.value) and words in str(exc.value)


def test_missing_rc_file_fails_naming_it(tmp_path, monkeypatch):
    path = _flow(tmp_path, monkeypatch, None)
    with pytest.raises(sc.SegmentCheckError, match="no such file") as exc:
        sc.segment_table(get_kit("asap7"))
    assert str(path) in str(exc.value)


@pytest.mark.parametrize("text", ["", "# only a comment\n\n", "set_layer_rc -via V1 -resistance 0.0172\n"])
def test_file_naming_no_metal_layer_fails(tmp_path, monkeypatch, text):
    path = _flow(tmp_path, monkeypatch, text)
    with pytest.raises(sc.SegmentCheckError, match="names no metal layer") as exc:
        sc.segment_table(get_kit("asap7"))
    assert str(path) in str(exc.value)


@pytest.mark.parametrize("r, c, fails", [
    ("0", "0.18", "is not positive"),         # R per um at the limit: no length gives 0.2 ohm
    ("1e-9", "0.18", None),                   # just inside it
    ("0.04", "-1e-12", "is negative"),        # C per um just past 0
    ("0.04", "0", None),                      # at it
])
def test_limits_of_the_layer_values(tmp_path, monkeypatch, r, c, fails):
    path = _flow(tmp_path, monkeypatch, "set_layer_rc -layer M2 -resistance %s -capacitance %s\n" % (r, c))
    if fails:
        with pytest.raises(sc.SegmentCheckError, match=fails) as exc:
            sc.segment_table(get_kit("asap7"))
        assert "%s:1:" % path in str(exc.value)
    else:
        m2 = _row(sc.segment_table(get_kit("asap7")), "M2")
        assert m2.length_um == pytest.approx(2e-4 / float(r), rel=1e-12)
        assert m2.c_at_length_ff == pytest.approx(float(c) * 2e-4 / float(r), rel=1e-12, abs=0)


@pytest.mark.parametrize("share, has_bar", [(1 + 1e-9, True), (1 - 1e-9, False)])
def test_bar_figure_only_at_and_past_w_plus_t(tmp_path, monkeypatch, share, has_bar):
    # M2: w = 0.018 um, t = 0.036 um; r chosen so 0.2 ohm falls just past or just short of w + t = 0.054 um
    length = 0.054 * share
    _flow(tmp_path, monkeypatch, "set_layer_rc -layer M2 -resistance %r -capacitance 0.18\n" % (2e-4 / length))
    m2 = _row(sc.segment_table(get_kit("asap7")), "M2")
    assert m2.length_um == pytest.approx(length, rel=1e-14)
    if has_bar:
        assert m2.bar_nh_per_um == pytest.approx(bar_inductance_nh_per_um(length, 0.018, 0.036), rel=1e-12)
        assert m2.bar_reason == ""
    else:
        assert m2.bar_nh_per_um is None and "outside the long-bar formula" in m2.bar_reason


def _exact_bar_nh_per_um(length, w, t):
    """Partial self-inductance per um of a w x t bar: (mu0 / 4 pi) / (w t)^2 times the double integral over
    the cross-section of the closed-form length integral, F(rho) = 2 [l asinh(l / rho) - sqrt(l^2 + rho^2)
    + rho], folded to offsets u, v with weights (w - u) (t - v)."""
    def f(v, u):
        rho = math.hypot(u, v) + 1e-300
        return (w - u) * (t - v) * 2 * (length * math.asinh(length / rho) - math.hypot(length, rho) + rho)
    value, _ = integrate.dblquad(f, 0, w, 0, t, epsabs=0, epsrel=1e-9)
    return MU0_NH_PER_UM / (4 * math.pi) / (w * t) ** 2 * 4 * value / length


def test_long_bar_formula_against_the_exact_integral_at_the_limit_and_below():
    w, t = 0.018, 0.036
    at_limit = bar_inductance_nh_per_um(w + t, w, t) / _exact_bar_nh_per_um(w + t, w, t)
    assert abs(at_limit - 1) < 0.02                              # 1.4 % low at l = w + t
    short = 0.08 * (w + t)                                       # the M2 segment's length
    assert bar_inductance_nh_per_um(short, w, t) / _exact_bar_nh_per_um(short, w, t) > 5


def test_kit_reader_disagreeing_with_the_line_fails(tmp_path, monkeypatch):
    # Tcl takes options in any order; the kit's wire_rc reads -resistance before -capacitance only
    path = _flow(tmp_path, monkeypatch, "set_layer_rc -layer M2 -capacitance 0.18 -resistance 0.04\n")
    with pytest.raises(sc.SegmentCheckError, match="the kit's wire_rc does not read it") as exc:
        sc.segment_table(get_kit("asap7"))
    assert "%s:1:" % path in str(exc.value)


def _args(*argv):
    parser = argparse.ArgumentParser()
    sc.add_arguments(parser)
    return parser.parse_args(list(argv))


def test_main_writes_the_table_whole_naming_command_commit_and_file(tmp_path, monkeypatch, capsys):
    path = _flow(tmp_path, monkeypatch, GOOD)
    out = tmp_path / "segments.md"
    assert sc.main(_args("--check-segments", "--out", str(out))) == 0
    text = out.read_text()
    assert text.startswith("# The paper's segment values on the ASAP7 layers\n")
    assert "Generated by `wirereduce rail --check-segments --out %s` (commit " % out in text
    assert "reading `%s`" % path in text and "| M9 | absent |" in text
    assert "| M2 | 3 |" in capsys.readouterr().out
    assert [p.name for p in tmp_path.iterdir() if p.name.startswith(".")] == []


def test_main_on_a_garbled_file_leaves_the_output_as_it_was(tmp_path, monkeypatch):
    _flow(tmp_path, monkeypatch, GOOD + "set_layer_rc -layer M4 -resistance x -capacitance 0.1\n")
    out = tmp_path / "segments.md"
    out.write_text("before\n")
    with pytest.raises(sc.SegmentCheckError):
        sc.main(_args("--check-segments", "--out", str(out)))
    assert out.read_text() == "before\n"


def test_main_refuses_a_folder_as_out_and_a_run_without_the_flag(tmp_path, monkeypatch):
    _flow(tmp_path, monkeypatch, GOOD)
    with pytest.raises(sc.SegmentCheckError, match="is a folder"):
        sc.main(_args("--check-segments", "--out", str(tmp_path)))
    with pytest.raises(sc.SegmentCheckError, match="only with --check-segments"):
        sc.main(_args())


def test_wrong_kit_fails():
    with pytest.raises(KitError, match="nokit"):
        sc.main(_args("--check-segments", "--kit", "nokit"))
