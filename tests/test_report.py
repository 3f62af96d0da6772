"""report.py on bench and rail results, the miss rows and the pending list.

Every results file here is written in tmp_path by bench.write_csv or rail.write_csv."""
import csv
import io
import re
import shutil
from pathlib import Path

import pytest

from wirereduce.bench import CSV_COLUMNS, run_header, write_csv
from wirereduce.nets.case import check_case_files
from wirereduce.playback import compare
from wirereduce import rail as railmod
from wirereduce.cli import main as cli_main
from wirereduce.report import (BEGIN, END, RAIL_NOT_READ, ReportError, check_pending, histogram_png, histogram_text,
                               misses, rail_table, read_rail, read_results, render, run_report, table, update_pending)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EDGE, SLEW, CLOAD = "rise", 20.0, 1.0


def line(case, label, sink, delay, slew_ps=50.0, measured=True, edge=EDGE, point=(SLEW, CLOAD), corner="ss_hot"):
    kind = "flat" if label == "flat" else "lumped" if label == "lumped" else "model"
    return {"case": case, "corner": corner, "model": label, "kind": kind, "sink": sink, "role": "sink",
            "edge": edge, "slew_ps": point[0], "cload_ff": point[1], "measured": measured,
            "delay_ps": delay if measured else None, "pin_slew_ps": slew_ps if measured else None,
            "wire_delay_ps": 10.0 if label == "flat" else None}


def write(path, flat, others, flag=""):
    """The bench's CSV of flat lines and model or control lines, compared as run_bench compares them."""
    compared = []
    for label in dict.fromkeys(r["model"] for r in others):
        mine = [r for r in others if r["model"] == label and r["measured"]]
        keys = {(r["case"], r["sink"], r["edge"], r["slew_ps"], r["cload_ff"]) for r in mine}
        compared += compare([f for f in flat if (f["case"], f["sink"], f["edge"], f["slew_ps"], f["cload_ff"]) in keys],
                            mine)
    names = list(dict.fromkeys(r["case"] for r in flat + others))
    return write_csv(path, flat + others, compared, flag, header=header_of([CASES / n for n in names],
                                                                           (flat + others)[0]["corner"]))


def header_of(cases, corner, names=("net.sp", "net.spef")):
    return run_header(cases, corner, {c: check_case_files(c, names) for c in cases}, "wirereduce (test)")


def parts(path):
    """(run header lines, column and results lines, the row count line) of a results file."""
    lines = path.read_text().splitlines()
    k = next(i for i, x in enumerate(lines) if not x.startswith("#"))
    return lines[:k], lines[k:-1], lines[-1:]


def at(path, line_no):
    """The line in the file of line `line_no` of the columns and results (1 = the column line)."""
    return len(parts(path)[0]) + line_no


def rewrite(path, body, count=True):
    """The file's columns and results made `body`, its run header kept, its row count made to agree."""
    head, _, tail = parts(path)
    tail = ["# rows: %d" % max(len(body) - 1, 0)] if count else tail
    path.write_text("".join(x + "\n" for x in head + body + tail))


def edit(path, line_no, column, value):
    """Set one field of one line (1 = the column line) of a results file."""
    rows = list(csv.reader(parts(path)[1]))
    rows[line_no - 1][rows[0].index(column)] = value
    buf = io.StringIO()
    csv.writer(buf, lineterminator="\n").writerows(rows)
    rewrite(path, buf.getvalue().splitlines())


@pytest.fixture
def results(tmp_path):
    """ht1: prima at a ratio of exactly 1 (delay 22 ps against 20 ps: the 2 ps floor); br1: prima just past
    the bound (105.0005 ps against 100 ps: ratio 1.0001); the lumped control on both."""
    flat = [line("ht1", "flat", "s0:CLK", 20.0), line("br1", "flat", "s0:CLK", 100.0)]
    others = [line("ht1", "prima_q1", "s0:CLK", 22.0), line("br1", "prima_q1", "s0:CLK", 105.0005),
              line("ht1", "lumped", "s0:CLK", 10.0), line("br1", "lumped", "s0:CLK", 90.0)]
    return write(tmp_path / "bench_ss_hot.csv", flat, others)


# bound
def test_a_miss_just_past_the_bound_and_a_pass_at_exactly_one(results):
    entries = table(read_results([results]))
    got = {(e["method"], e["net"]): e for e in entries}
    assert got["prima", "ht1"]["ratio"] == 1.0 and got["prima", "ht1"]["verdict"] == "pass"
    assert got["prima", "br1"]["ratio"] > 1.0 and got["prima", "br1"]["verdict"] == "miss"
    # the control: ht1 fails by 10 / 2 = 5 (as it must), br1 by 10 / 5 = 2 (just at the limit)
    assert got["lumped", "ht1"]["control_ok"] and got["lumped", "br1"]["control_ok"]
    assert got["lumped", "br1"]["ratio"] == 2.0
    assert [e["method"] for e in entries][-2:] == ["lumped", "lumped"]
    assert misses(entries) == [
        "brief:miss:prima/br1/ss_hot  worst delay error 5.001 % (5.001 ps) at sink s0:CLK, edge rise, slew 20 ps, "
        "cload 1 fF (ratio 1.0001)"]


def test_the_control_is_never_a_miss_and_one_too_close_is_flagged(tmp_path):
    flat = [line("ht1", "flat", "s0:CLK", 100.0)]
    path = write(tmp_path / "bench_ss_hot.csv", flat, [line("ht1", "lumped", "s0:CLK", 109.9995)])
    (e,) = table(read_results([path]))
    assert e["control"] and e["verdict"] == "control" and not e["control_ok"] and e["ratio"] < 2
    assert misses([e]) == []


def test_an_unmeasured_sink_edge_is_a_miss_even_within_the_bound(tmp_path):
    flat = [line("ht1", "flat", "s0:CLK", 100.0), line("ht1", "flat", "s1:CLK", 100.0)]
    others = [line("ht1", "prima_q1", "s0:CLK", 101.0), line("ht1", "prima_q1", "s1:CLK", None, measured=False)]
    (e,) = table(read_results([write(tmp_path / "bench_ss_hot.csv", flat, others)]))
    assert e["ratio"] == pytest.approx(0.2) and e["unmeasured"] == 1 and e["points"] == 1
    assert e["verdict"] == "miss"
    (row,) = misses([e])
    assert row.startswith("brief:miss:prima/ht1/ss_hot  1 sink-edges unmeasured")
    assert "first at sink s1:CLK, edge rise" in row


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_picked_with_unequal_values_in_either_order(tmp_path, reverse):
    # s0: -4 ps of 100 ps (4 %, ratio 0.8); s1: +3 ps of 50 ps (6 %, ratio 1.2); slew errors 1 and -2 ps of 50 ps
    flat = [line("ht1", "flat", "s0:CLK", 100.0), line("ht1", "flat", "s1:CLK", 50.0)]
    others = [line("ht1", "prima_q1", "s0:CLK", 96.0, slew_ps=51.0), line("ht1", "prima_q1", "s1:CLK", 53.0,
                                                                        slew_ps=48.0)]
    if reverse:
        flat, others = flat[::-1], others[::-1]
    (e,) = table(read_results([write(tmp_path / "bench_ss_hot.csv", flat, others)]))
    assert e["delay_ps"]["error_ps"] == -4.0 and e["delay_ps"]["sink"] == "s0:CLK"
    assert e["delay_pct"]["pct"] == pytest.approx(6.0) and e["delay_pct"]["sink"] == "s1:CLK"
    assert e["slew_ps"]["error_ps"] == -2.0 and e["slew_ps"]["sink"] == "s1:CLK"
    assert e["ratio"] == pytest.approx(1.2) and e["worst"]["sink"] == "s1:CLK" and e["worst"]["figure"] == "delay"


# garbled or missing input
@pytest.mark.parametrize("where", ["first", "last"])
def test_a_nan_on_the_first_or_the_last_line_fails_naming_the_line(results, where):
    n = len(parts(results)[1])
    no = 2 if where == "first" else n
    edit(results, no, "delay_ps", "nan")
    with pytest.raises(ReportError, match=r"bench_ss_hot\.csv:%d: delay_ps is nan, not a finite number"
                       % at(results, no)):
        read_results([results])


def test_a_value_that_is_no_number_fails_naming_the_line(results):
    edit(results, 3, "cload_ff", "1fF")
    with pytest.raises(ReportError, match=r"bench_ss_hot\.csv:%d: cload_ff '1fF' is not a number" % at(results, 3)):
        read_results([results])


def test_a_missing_file_and_a_missing_column_fail_naming_them(results, tmp_path):
    with pytest.raises(ReportError, match=r"bench_ss\.csv: no such results file"):
        read_results([results, tmp_path / "bench_ss.csv"])
    rows = list(csv.reader(parts(results)[1]))
    k = rows[0].index("slew_ratio")
    cut = tmp_path / "cut" / "bench_ss_hot.csv"
    cut.parent.mkdir()
    shutil.copy(results, cut)
    buf = io.StringIO()
    csv.writer(buf, lineterminator="\n").writerows([r[:k] + r[k + 1:] for r in rows])
    rewrite(cut, buf.getvalue().splitlines())
    with pytest.raises(ReportError, match=r"cut/bench_ss_hot\.csv:%d: no column slew_ratio" % at(cut, 1)):
        read_results([cut])
    with pytest.raises(ReportError, match="no results file given"):
        read_results([])


def test_a_short_line_an_empty_file_and_a_wrong_name_fail(results, tmp_path):
    text = parts(results)[1]
    rewrite(results, text[:2] + [text[2].rsplit(",", 1)[0]] + text[3:])
    n = len(CSV_COLUMNS)
    with pytest.raises(ReportError, match=r"bench_ss_hot\.csv:%d: %d fields, the header has %d" % (at(results, 3), n - 1, n)):
        read_results([results])
    empty = tmp_path / "e" / "bench_ss.csv"
    empty.parent.mkdir()
    empty.write_text("")
    with pytest.raises(ReportError, match="an empty file"):
        read_results([empty])
    head = [x for x in parts(results)[0] if not x.startswith("# corner:")] + ["# corner: ss"]
    empty.write_text("".join(x + "\n" for x in head + [",".join(CSV_COLUMNS), "# rows: 0"]))
    with pytest.raises(ReportError, match="a header and no results line"):
        read_results([empty])
    other = tmp_path / "results.csv"
    shutil.copy(empty, other)
    with pytest.raises(ReportError, match="named bench_CORNER.csv"):
        read_results([other])


def test_a_hand_edited_ratio_a_lost_flat_line_and_a_line_given_twice_fail(results, tmp_path):
    copy = tmp_path / "c" / "bench_ss_hot.csv"
    copy.parent.mkdir()
    shutil.copy(results, copy)
    edit(copy, 4, "delay_ratio", "0.5")          # line 4: prima_q1 of ht1, ratio 1
    with pytest.raises(ReportError, match=r"bench_ss_hot\.csv:%d: delay error 2.0 ps, ratio 0.5" % at(copy, 4)):
        read_results([copy])
    lines = parts(results)[1]
    rewrite(copy, lines[:1] + lines[2:])       # ht1's flat line gone
    with pytest.raises(ReportError, match="has no flat line at the same point"):
        read_results([copy])
    shutil.copy(results, copy)
    with pytest.raises(ReportError, match=r"c/bench_ss_hot\.csv:%d: .* is also at .*bench_ss_hot\.csv:%d"
                       % (at(copy, 2), at(results, 2))):
        read_results([results, copy])


def test_a_corner_other_than_the_file_name_and_a_kind_unlike_the_label_fail(results):
    edit(results, 2, "corner", "ss")
    with pytest.raises(ReportError, match=r":%d: corner 'ss' in a file of corner ss_hot" % at(results, 2)):
        read_results([results])
    edit(results, 2, "corner", "ss_hot")
    edit(results, 4, "kind", "lumped")
    with pytest.raises(ReportError, match=r":%d: kind 'lumped' of label prima_q1" % at(results, 4)):
        read_results([results])


def test_two_orders_of_one_method_on_one_net_and_corner_fail(tmp_path):
    flat = [line("ht1", "flat", "s0:CLK", 100.0)]
    path = write(tmp_path / "bench_ss_hot.csv", flat, [line("ht1", "prima_q1", "s0:CLK", 101.0),
                                                        line("ht1", "prima_q2", "s0:CLK", 100.5)])
    with pytest.raises(ReportError, match="prima_q1, prima_q2 are all of method prima on net ht1"):
        table(read_results([path]))


# report sections
def test_a_section_without_data_says_no_data(tmp_path):
    flat = [line("ht1", "flat", "s0:CLK", 100.0)]
    only_control = read_results([write(tmp_path / "bench_ss_hot.csv", flat, [line("ht1", "lumped", "s0:CLK", 80.0)])])
    md, text = render(only_control, table(only_control), [])
    for out in (md, text):
        assert "no data: no model lines in the results" in out
        assert "no data: no model passed" in out and "no data: no model missed" in out
        assert "no data: no control lines" not in out
    assert histogram_text(only_control, "prima") == ("prima: signed delay error (ps), model - flat: no data "
                                                     "(no compared delay)\n")
    (tmp_path / "m").mkdir()
    only_model = read_results([write(tmp_path / "m" / "bench_ss_hot.csv", flat,
                                     [line("ht1", "prima_q1", "s0:CLK", 101.0)])])
    md, text = render(only_model, table(only_model), [])
    assert "no data: no control lines in the results" in md and "no data: no control lines in the results" in text
    assert "| prima | prima_q1 | ht1 | ss_hot | 1 | 0 | 1.000 | 1.00 |" in md


def test_the_histogram_text_of_known_errors(tmp_path):
    # errors -2, -1, 0, 0.5, 3, 8 ps in 5 bins of 2 ps from -2 to 8: [-2,0) 2, [0,2) 2, [2,4) 1, [4,6) 0, [6,8] 1
    errors = [-2.0, -1.0, 0.0, 0.5, 3.0, 8.0]
    flat = [line("ht1", "flat", "s%d:CLK" % k, 100.0) for k in range(len(errors))]
    others = [line("ht1", "prima_q1", "s%d:CLK" % k, 100.0 + e) for k, e in enumerate(errors)]
    rows = read_results([write(tmp_path / "bench_ss_hot.csv", flat, others)])
    text = histogram_text(rows, "prima", bins=5)
    assert text.splitlines() == [
        "prima: signed delay error (ps), model - flat, ss_hot; 6 values, 5 bins of 2 ps",
        "  [-2, 0)  2 ########################################",
        "   [0, 2)  2 ########################################",
        "   [2, 4)  1 ####################",
        "   [4, 6)  0",
        "   [6, 8]  1 ####################"]
    one = histogram_text(rows[:1] + [r for r in rows if r["sink"] == "s3:CLK"], "prima")
    assert "1 values, 1 bins" in one and "[0.5, 0.5]  1 #" in one
    with pytest.raises(ReportError, match="at least one bin"):
        histogram_text(rows, "prima", bins=0)


def test_histogram_png_and_run_report_write_whole_files(results, tmp_path):
    rows = read_results([results])
    png = histogram_png(rows, tmp_path / "report" / "h.png")
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert [p.name for p in png.parent.iterdir()] == ["h.png"]
    pending = pending_without_misses(tmp_path / "pending")
    out = io.StringIO()
    got = run_report([results], tmp_path / "build" / "report", out=out, pending=pending)
    assert len(got["misses"]) == 1 and len(got["differences"]) == 1       # the miss has no row yet
    assert (tmp_path / "build" / "report" / "report.md").read_text().startswith("# wirereduce report")
    run_report([results], tmp_path / "build" / "report", out=out, pending=pending, update=True)
    assert run_report([results], tmp_path / "build" / "report", out=out, pending=pending)["differences"] == []


def pending_without_misses(path):
    """A copy of signoff/pending with its block of misses (and the blank line before it) taken out: the list
    as it stands before any bench has missed."""
    lines = (ROOT / "signoff" / "pending").read_text().splitlines()
    if BEGIN in lines:
        a, b = lines.index(BEGIN), lines.index(END)
        a -= 1 if a and not lines[a - 1].strip() else 0
        lines = lines[:a] + lines[b + 1:]
    path.write_text("\n".join(lines) + "\n")
    return path


# pending list
MISS_A = "brief:miss:prima/br1/ss_hot  worst delay error 5.001 % (5.001 ps) at sink s0:CLK (ratio 1.0001)"
MISS_B = "brief:miss:awe/ht2/ss  worst slew error -12 % (-9 ps) at sink s3:CLK (ratio 1.8)"


def test_update_pending_keeps_every_other_row_and_is_idempotent(tmp_path):
    path = pending_without_misses(tmp_path / "pending")
    before = path.read_text().splitlines()
    assert update_pending(path, [MISS_A, MISS_B]) is True
    once = path.read_text()
    lines = once.splitlines()
    assert lines[:len(before)] == before                     # every line of the list kept, in its place
    assert lines[len(before) + 1:] == [BEGIN, MISS_A, MISS_B, END]
    assert update_pending(path, [MISS_A, MISS_B]) is False and path.read_text() == once
    assert update_pending(path, [MISS_B]) is True
    assert path.read_text().splitlines()[:len(before)] == before
    assert path.read_text().splitlines()[len(before) + 1:] == [BEGIN, MISS_B, END]
    update_pending(path, [])
    assert path.read_text().splitlines()[len(before) + 1:] == [BEGIN, END]
    assert check_pending(path, []) == []


def test_update_pending_refuses_a_garbled_block_and_leaves_the_file(tmp_path):
    path = tmp_path / "pending"
    path.write_text("brief:awe  not built\n%s\n%s\nbrief:hprima  not built\n%s\n" % (BEGIN, MISS_A, END))
    text = path.read_text()
    with pytest.raises(ReportError, match=r"pending:4: 'brief:hprima  not built' stands in the block"):
        update_pending(path, [MISS_B])
    path.write_text("%s\n%s\n%s\n" % (MISS_A, BEGIN, END))
    with pytest.raises(ReportError, match=r"pending:1: a brief:miss: row outside its block"):
        update_pending(path, [])
    path.write_text("%s\n%s\n" % (END, BEGIN))
    with pytest.raises(ReportError, match="one line"):
        update_pending(path, [])
    path.write_text(text)
    with pytest.raises(ReportError, match="twice"):
        update_pending(path, [MISS_A, MISS_A])
    with pytest.raises(ReportError, match="no pending row"):
        update_pending(path, ["brief:awe  not a miss"])
    assert path.read_text() == text
    with pytest.raises(ReportError, match="no such pending list"):
        update_pending(tmp_path / "nothing", [MISS_A])


def test_check_pending_finds_differences_both_ways(tmp_path):
    path = tmp_path / "pending"
    shutil.copy(ROOT / "signoff" / "pending", path)
    update_pending(path, [MISS_A])
    assert check_pending(path, [MISS_A]) == []
    diff = check_pending(path, [MISS_B])
    assert len(diff) == 2
    assert "brief:miss:prima/br1/ss_hot has no miss in the results" in diff[0]
    assert diff[1].startswith("brief:miss:awe/ht2/ss misses in the results") and "has no row in" in diff[1]
    (other,) = check_pending(path, [MISS_A.replace("ratio 1.0001", "ratio 1.2")])
    assert "reads" in other and "the results give" in other
    with pytest.raises(ReportError, match="no such pending list"):
        check_pending(tmp_path / "nothing", [])


MISS_C = ("brief:miss:elmore/br4/ss  worst slew error -9.139 % (-29.09 ps) at sink s1:CLK, edge fall, slew 20 ps, "
          "cload 1 fF (ratio 1.82773)")


@pytest.mark.parametrize("ratio,agrees", [("1.82772", True), ("1.82774", True),       # a last digit either way
                                          ("1.82781", True), ("1.82765", True),       # just inside 5e-5
                                          ("1.82784", False), ("1.82762", False),     # just past it
                                          ("1.8277", True), ("1.828", False)])
def test_check_pending_compares_each_number_by_value(tmp_path, ratio, agrees):
    path = tmp_path / "pending"
    shutil.copy(ROOT / "signoff" / "pending", path)
    update_pending(path, [MISS_C])
    result = MISS_C.replace("ratio 1.82773", "ratio %s" % ratio)
    assert (check_pending(path, [result]) == []) is agrees
    # the same the other way round: the committed row holds the other value
    update_pending(path, [result])
    assert (check_pending(path, [MISS_C]) == []) is agrees


@pytest.mark.parametrize("changed", ["worst delay error -9.139", "at sink s2:CLK", "edge rise", "slew 40 ps",
                                     "-29.09 ps) at sink s1:CLK, edge fall, slew 20 ps, cload 1 fF (ratio 1.82773) x"])
def test_check_pending_keeps_the_words_and_the_point_exact(tmp_path, changed):
    path = tmp_path / "pending"
    shutil.copy(ROOT / "signoff" / "pending", path)
    update_pending(path, [MISS_C])
    original = {"worst delay error -9.139": "worst slew error -9.139", "at sink s2:CLK": "at sink s1:CLK",
                "edge rise": "edge fall", "slew 40 ps": "slew 20 ps"}.get(changed)
    result = MISS_C.replace(original, changed) if original else MISS_C.replace(changed[:-2], changed)
    assert result != MISS_C
    assert len(check_pending(path, [result])) == 1


def test_check_pending_finds_a_missing_and_an_extra_row(tmp_path):
    path = tmp_path / "pending"
    shutil.copy(ROOT / "signoff" / "pending", path)
    update_pending(path, [MISS_C])
    (missing,) = check_pending(path, [MISS_C, MISS_B])
    assert missing.startswith("brief:miss:awe/ht2/ss misses in the results")
    (extra,) = check_pending(path, [])
    assert "brief:miss:elmore/br4/ss has no miss in the results" in extra


@pytest.mark.parametrize("a,b,same", [("1.82773", "1.82772", True), ("-29.09", "-29.08", True),
                                      ("-29.09", "-29.07", False), ("0", "0.0", True), ("1e-3", "0.001", True), ("20", "21", False), ("7", "7", True),
                                      ("nan", "nan", False)])
def test_same_number_on_printed_figures(a, b, same):
    from wirereduce.printed import same_number
    from wirereduce.report import PENDING_REL
    assert same_number(a, b, PENDING_REL) is same and same_number(b, a, PENDING_REL) is same


def test_a_run_outside_the_models_range_carries_its_flag_into_the_report_row(tmp_path):
    # a 150 C run is flagged `model extrapolation` in its results and in its report row
    flag = "model extrapolation (temperature 150 C outside -40..125 C)"
    path = write(tmp_path / "bench_ss_150c.csv", [line("ht1", "flat", "s0:CLK", 20.0, corner="ss_150c")],
                 [line("ht1", "prima_q1", "s0:CLK", 20.5, corner="ss_150c")], flag=flag)
    rows = read_results([path])
    entries = table(rows)
    assert [e["flag"] for e in entries] == [[flag]]
    md, text = render(rows, entries, misses(entries))
    row = [ln for ln in md.splitlines() if ln.startswith("| prima") or "| ht1 |" in ln]
    assert row and all(flag in ln for ln in row), row
    assert flag in text


def test_per_load_models_of_one_method_make_one_entry(tmp_path):
    from wirereduce.report import family_of, method_of
    assert [method_of(x) for x in ("prima_q1", "awe_q2_c1", "elmore_c4p5", "hprima_q1_b2", "lumped")] == \
        ["prima", "awe", "elmore", "hprima", "lumped"]
    assert [family_of(x) for x in ("awe_q2_c1", "elmore_c4p5", "hprima_q1_b2")] == ["awe_q2", "elmore", "hprima_q1_b2"]
    for bad in ("awe_x", "_q1", "awe_q_c1"):
        with pytest.raises(ReportError, match="model label"):
            method_of(bad)
    flat = [line("ht1", "flat", "s0:CLK", 20.0, point=(20.0, 1.0)), line("ht1", "flat", "s0:CLK", 30.0, point=(20.0, 4.0))]
    others = [line("ht1", "elmore_c1", "s0:CLK", 21.0, point=(20.0, 1.0)),
              line("ht1", "elmore_c4", "s0:CLK", 30.5, point=(20.0, 4.0))]
    entries = table(read_results([write(tmp_path / "bench_ss_hot.csv", flat, others)]))
    assert [(e["method"], e["model"], e["points"]) for e in entries] == [("elmore", "elmore", 2)]


# rail results
# three ports b, p1 and p2 with droops in mV at t = 0, 1, 2 ps, b being the bump of all three (own droop 0)
# p1's flat peak is 19.99 mV, so its 5 % (0.9995 mV) falls under the 1 mV floor, and p2's 20.01 mV gives 1.0005 mV
# the model is 0.2, 0.3, 0.6 mV off at t = 1, ratios 0.2 / 1, 0.3 / 0.9995, 0.6 / 1.0005 on vdd - v, and the own
# ratios 0, 0.1 / 1, 0.4 / 1 are smaller
# the control is 12 mV, 6 mV at every port with own droop 0, ratios 2 / 1 at b (vdd), 9.99 / 1 at p1 and
# 10.01 / 1 at p2 (own)
RAIL_TIMES = [0.0, 1.0, 2.0]
RAIL_PORTS = ["b", "p1", "p2"]
RAIL_FLAT = [[0.0, 0.0, 0.0], [10.0, 19.99, 20.01], [5.0, 8.0, 9.0]]
RAIL_MODEL = [[0.0, 0.0, 0.0], [10.2, 20.29, 20.61], [5.0, 8.0, 9.0]]
RAIL_CONTROL = [[0.0, 0.0, 0.0], [12.0, 12.0, 12.0], [6.0, 6.0, 6.0]]


def rail_file(path, flat=RAIL_FLAT, model=RAIL_MODEL, control=RAIL_CONTROL, ports=RAIL_PORTS, bump="b"):
    """rail.write_csv of rail.compare_ports's rows, with the control's ratio put in as run_rail does unless None."""
    bumps = {p: bump for p in ports}
    rows = railmod.compare_ports(RAIL_TIMES[:len(flat)], flat, model, ports, bumps)
    if control is not None:
        for r, c in zip(rows, railmod.compare_ports(RAIL_TIMES[:len(flat)], flat, control, ports, bumps)):
            r["control_ratio"] = c["ratio"]
    corner = path.name[len("rail_"):-len(".csv")]
    return railmod.write_csv(path, rows, header_of([CASES / "grid6"], corner, ("net.sp",)))


@pytest.fixture
def rail_csv(tmp_path):
    return rail_file(tmp_path / "rail" / "results" / "rail_ss.csv")


def test_rail_results_read_back_with_the_floor_share_counted_by_hand(rail_csv):
    rows = read_rail([rail_csv])
    assert [(r["port"], r["line"], r["corner"], r["by"], r["floor_rules"]) for r in rows] == [
        ("b", at(rail_csv, 2), "ss", "vdd", True), ("p1", at(rail_csv, 3), "ss", "vdd", True),
        ("p2", at(rail_csv, 4), "ss", "vdd", False)]
    (e,) = rail_table(rows)
    assert e["corner"] == "ss" and e["ports"] == 3 and e["unmeasured"] == 0 and e["files"] == [str(rail_csv)]
    w = e["worst"]
    assert (w["port"], w["by"]) == ("p2", "vdd")
    assert w["error_mv"] == pytest.approx(0.6) and w["bound_mv"] == pytest.approx(1.0005)
    assert w["ratio"] == pytest.approx(0.6 / 1.0005) and e["verdict"] == "pass"
    assert e["peak"] == {"mv": 20.01, "port": "p2"} and e["own_peak"]["port"] == "p2"
    assert e["own_peak"]["mv"] == pytest.approx(10.01)
    # floor larger in the bound that set the ratio: b (0.5 mV < 1), p1 (0.9995 < 1), not p2 (1.0005)
    assert (e["floor"]["count"], e["floor"]["of"], e["floor"]["fraction"]) == (2, 3, 2 / 3)
    assert (e["floor_vdd"]["count"], e["floor_own"]["count"]) == (2, 3)     # own peaks 0, 9.99, 10.01 mV
    assert e["control"]["port"] == "p2" and e["control"]["ratio"] == pytest.approx(10.01)
    assert e["control_ok"] and e["control_missing"] == 0


@pytest.mark.parametrize("reverse", [False, True])
def test_rail_worst_port_and_control_picked_with_unequal_ratios_in_either_order(tmp_path, reverse):
    order = [2, 1, 0] if reverse else [0, 1, 2]
    pick = lambda m: [[row[k] for k in order] for row in m]          # noqa: E731
    path = rail_file(tmp_path / "rail_ss.csv", pick(RAIL_FLAT), pick(RAIL_MODEL), pick(RAIL_CONTROL),
                     [RAIL_PORTS[k] for k in order])
    (e,) = rail_table(read_rail([path]))
    assert e["worst"]["port"] == "p2" and e["control"]["port"] == "p2" and e["peak"]["port"] == "p2"
    assert e["floor"]["count"] == 2


def test_rail_verdict_at_a_ratio_of_one_and_just_past_it_and_the_control_at_two(tmp_path):
    # p's own droop peaks at 50 - 10 = 40 mV: own bound 2 mV; the model's 2 mV more at p gives an own ratio of
    # exactly 1 (its vdd ratio 2 / 2.5 is smaller); 2.0002 mV gives 1.0001
    flat = [[0.0, 0.0], [10.0, 50.0]]
    at_one = rail_file(tmp_path / "a" / "rail_ss.csv", flat, [[0.0, 0.0], [10.0, 52.0]], None, ["b", "p"])
    past = rail_file(tmp_path / "b" / "rail_ss.csv", flat, [[0.0, 0.0], [10.0, 52.0002]], None, ["b", "p"])
    (e,) = rail_table(read_rail([at_one]))
    assert (e["ratio"], e["worst"]["port"], e["worst"]["by"], e["verdict"]) == (1.0, "p", "own", "pass")
    assert e["worst"]["bound_mv"] == 2.0 and e["floor"]["count"] == 1          # b only: its own bound is the floor
    (e,) = rail_table(read_rail([past]))
    assert e["ratio"] == pytest.approx(1.0001) and e["verdict"] == "miss" and "ratio 1.0001 > 1" in e["why"]
    # no control ratio: rail.write_csv writes nan; read as none, the control undecided, never reached
    assert "nan" in parts(at_one)[1][1].split(",")[-1]
    assert e["control"] is None and e["control_missing"] == 2 and not e["control_ok"]
    assert e["control_why"].startswith("undecided: no control ratio at 2 of 2 ports")
    edit(at_one, 2, "control_ratio", "2.0")
    edit(at_one, 3, "control_ratio", "1.5")
    (e,) = rail_table(read_rail([at_one]))
    assert e["control_ok"] and e["control"] == {"ratio": 2.0, "port": "b"}
    edit(at_one, 2, "control_ratio", "1.9999999")
    (e,) = rail_table(read_rail([at_one]))
    assert not e["control_ok"] and e["control_why"].startswith("below 2")
    edit(at_one, 3, "control_ratio", "nan")
    (e,) = rail_table(read_rail([at_one]))
    assert not e["control_ok"] and e["control_missing"] == 1


@pytest.mark.parametrize("line_no, column, value, message", [
    (3, "bound_mv", "0.9995", r"bound_mv 0\.9995; max\(5 % of \|flat_peak_droop_mv\| 19\.99, 1 mV\) is 1\.0\b"),
    (4, "bound_mv", "1.0", r"bound_mv 1\.0; max\(5 % of \|flat_peak_droop_mv\| 20\.01, 1 mV\) is 1\.0005"),
    (4, "own_bound_mv", "0.5", r"own_bound_mv 0\.5; max\(5 % of \|flat_peak_own_mv\|"),
    (4, "ratio_vdd", "0.6", r"ratio_vdd 0\.6; worst_error_mv / bound_mv is 0\.59970"),
    (3, "ratio_own", "0.3", r"ratio_own 0\.3; worst_own_error_mv / own_bound_mv is 0\.1"),
    (2, "ratio", "0.25", r"ratio 0\.25 is not the larger of ratio_vdd"),
    (4, "floor", "floor", r"floor 'floor', but the vdd bound that set the ratio is 5 % of the peak"),
    (3, "floor", "", r"floor '', but the vdd bound that set the ratio is the 1 mV floor"),
    (2, "floor", "yes", r"floor 'yes' is neither"),
    (2, "worst_error_mv", "nan", r"worst_error_mv is nan, not a finite number"),
    (4, "control_ratio", "inf", r"control_ratio is inf, not a finite number"),
    (3, "flat_peak_own_mv", "9.99mV", r"flat_peak_own_mv '9\.99mV' is not a number"),
    (2, "control_ratio", "-2", r"control_ratio is -2; an \|error\|, a bound or a ratio is not negative"),
    (3, "port", "", r"no port or no bump name"),
    (3, "port", "b", r"port b is also at line {b}"),
    (4, "bump", "p3", r"bump p3 of port p2 is no port of the file"),
])
def test_a_garbled_rail_line_fails_naming_the_file_and_line(rail_csv, line_no, column, value, message):
    read_rail([rail_csv])
    edit(rail_csv, line_no, column, value)
    where = r"rail_ss\.csv:%d: " % at(rail_csv, line_no)
    with pytest.raises(ReportError, match=where + message.format(b=at(rail_csv, 2))):
        read_rail([rail_csv])


def test_a_missing_empty_short_or_misnamed_rail_file_fails(rail_csv, tmp_path):
    with pytest.raises(ReportError, match=r"rail_ss_hot\.csv: no such rail results file"):
        read_rail([tmp_path / "rail_ss_hot.csv"])
    with pytest.raises(ReportError, match="no rail results file given"):
        read_rail([])
    with pytest.raises(ReportError, match=r"rail_ss\.csv: corner ss is also in .*rail_ss\.csv"):
        read_rail([rail_csv, rail_file(tmp_path / "again" / "rail_ss.csv")])
    text = parts(rail_csv)[1]
    bad = tmp_path / "bad" / "rail_ss.csv"
    bad.parent.mkdir()
    first = at(rail_csv, 1)
    for lines, message in [
            (text[:2] + [text[2].rsplit(",", 1)[0]] + text[3:],
             r"rail_ss\.csv:%d: 14 fields, the header has 15" % (first + 2)),
            ([], r"rail_ss\.csv: no header line"),
            (text[:1], r"rail_ss\.csv: a header and no port line"),
            ([text[0].replace("ratio_own", "own_ratio")] + text[1:],
             r"rail_ss\.csv:%d: the header is not the rail's 15 columns: column 12 is 'own_ratio'" % first),
            ([text[0].rsplit(",", 1)[0]] + text[1:], r"rail_ss\.csv:%d: .*column 15 is None, the rail writes "
                                                     r"'control_ratio'" % first)]:
        shutil.copy(rail_csv, bad)
        rewrite(bad, lines)
        with pytest.raises(ReportError, match=message):
            read_rail([bad])
    other = tmp_path / "rail.csv"
    shutil.copy(rail_csv, other)
    with pytest.raises(ReportError, match="named rail_CORNER.csv"):
        read_rail([other])


def test_the_rail_section_without_and_with_rail_results(results, rail_csv, tmp_path):
    rows = read_results([results])
    md, text = render(rows, table(rows), [])
    for out in (md, text):
        assert "Rail: droop error per corner" in out and RAIL_NOT_READ in out and "pass" not in out.split("Rail:")[1]
    assert RAIL_NOT_READ == "not read: no rail results given (--rail)"
    out = io.StringIO()
    got = run_report([results], tmp_path / "report", out=out, rail_paths=[rail_csv])
    (e,) = got["rail"]
    assert e["worst"]["port"] == "p2"
    rail_text = out.getvalue().split("Rail: droop error per corner:")[1]
    assert "max(5 % of the port's flat peak droop, 1 mV)" in rail_text and str(rail_csv) in rail_text
    assert "0.667 (2 of 3)" in rail_text and "1.000 (3 of 3)" in rail_text
    assert "10.01 at p2: reaches 2, as it must" in rail_text and "pass (ratio 0.5997 <= 1)" in rail_text
    md = (tmp_path / "report" / "report.md").read_text()
    assert "| ss | 3 | 0.5997 | p2 | vdd | 0.6 | 1.0005 | 20.01 at p2 |" in md


def test_cli_report_rail_exits_2_on_an_empty_folder_and_says_not_read_without_it(results, rail_csv, tmp_path,
                                                                                   capsys):
    empty = tmp_path / "empty"
    (empty / "results").mkdir(parents=True)
    assert cli_main(["report", str(results), "--out", str(tmp_path / "r1"), "--rail", str(empty)]) == 2
    err = capsys.readouterr().err
    assert "--rail %s: no rail_CORNER.csv in %s" % (empty, empty / "results") in err
    assert cli_main(["report", str(results), "--out", str(tmp_path / "r2")]) == 0
    assert "Rail: droop error per corner:\n%s\n" % RAIL_NOT_READ in capsys.readouterr().out
    edit(rail_csv, 2, "ratio", "0.1")
    assert cli_main(["report", str(results), "--out", str(tmp_path / "r3"), "--rail", str(rail_csv.parents[1])]) == 2
    assert "rail_ss.csv:%d: ratio 0.1 is not the larger" % at(rail_csv, 2) in capsys.readouterr().err


# run header
def test_a_whole_results_file_is_read_with_its_run(results):
    head, body, tail = parts(results)
    assert head[:3] == ["# case: tests/cases/ht1", "# case: tests/cases/br1", "# corner: ss_hot"]
    assert head[3].startswith("# commit: ") and head[4] == "# command: wirereduce (test)"
    assert len(head) == 5 + 2 * 3 and tail == ["# rows: %d" % (len(body) - 1)]
    rows = read_results([results])
    assert len(rows) == len(body) - 1 and [r["line"] for r in rows] == [at(results, k) for k in range(2, len(body) + 1)]


def test_a_file_without_its_run_header_is_refused(results, tmp_path, capsys):
    head, body, tail = parts(results)
    bare = tmp_path / "bare" / "bench_ss_hot.csv"
    bare.parent.mkdir()
    for lines in (body, body + tail):                  # as written before results named their run, and with a count
        bare.write_text("".join(x + "\n" for x in lines))
        with pytest.raises(ReportError, match=r"bare/bench_ss_hot\.csv: no run header"):
            read_results([bare])
    assert cli_main(["report", str(bare), "--out", str(tmp_path / "r")]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("wirereduce: %s: no run header" % bare), err


def test_a_file_cut_at_any_line_end_or_within_a_line_is_refused(results, tmp_path, capsys):
    lines = results.read_text().splitlines()
    cut = tmp_path / "cut" / "bench_ss_hot.csv"
    cut.parent.mkdir()
    for n in range(len(lines)):
        cut.write_text("".join(x + "\n" for x in lines[:n]))
        with pytest.raises(ReportError, match=r"cut/bench_ss_hot\.csv"):
            read_results([cut])
    cut.write_text("".join(x + "\n" for x in lines[:-1]))          # only the row count gone
    with pytest.raises(ReportError, match=r"no `# rows: N` line at its end .*: the file is cut"):
        read_results([cut])
    cut.write_text(results.read_text()[:-1])                        # the row count line without its line end
    with pytest.raises(ReportError, match=r"its last line \(%d\) has no line end: the file is cut" % len(lines)):
        read_results([cut])
    half = len(lines) // 2
    cut.write_text("".join(x + "\n" for x in lines[:half]))
    assert cli_main(["report", str(cut), "--out", str(tmp_path / "r")]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and str(cut) in err[0], err


@pytest.mark.parametrize("delta", [-1, 1])
def test_a_row_count_that_disagrees_either_way_is_refused(results, delta):
    head, body, _ = parts(results)
    n = len(body) - 1
    results.write_text("".join(x + "\n" for x in head + body + ["# rows: %d" % (n + delta)]))
    with pytest.raises(ReportError, match=r":%d: `# rows: %d`, but %d results lines stand above it"
                       % (len(head) + len(body) + 1, n + delta, n)):
        read_results([results])


def test_a_comment_line_among_the_results_is_refused(results):
    head, body, tail = parts(results)
    results.write_text("".join(x + "\n" for x in head + body[:2] + ["# rows: 1"] + body[2:] + tail))
    with pytest.raises(ReportError, match=r":%d: a `#` line among the results" % (len(head) + 3)):
        read_results([results])


@pytest.mark.parametrize("change, message", [
    (lambda h: [x for x in h if not x.startswith("# commit:")], r"has no `# commit:` line"),
    (lambda h: [x for x in h if not x.startswith(("# command:", "# corner:"))],
     r"has no `# corner:`, no `# command:` line"),
    (lambda h: [x for x in h if not x.startswith("# case:")], r"has no `# case:` line"),
    (lambda h: h + ["# corner: ss_hot"], r":%d: a second `# corner:` line"),
    (lambda h: h + ["# date: today"], r":%d: '# date: today' is no run header line"),
    (lambda h: h + ["# sha256: 1234 tests/cases/ht1/net.sp"], r":%d: `# sha256: 1234 .*` is not a sha256 and a path"),
    (lambda h: [x for x in h if not x.endswith("br1/net.spef")], r"names case tests/cases/br1 but no sha256 of its "
                                                                  r"net.spef"),
    (lambda h: [x.replace("# case: tests/cases/br1", "# case: tests/cases/br2") for x in h],
     r"names case tests/cases/br2 but no sha256 of its net.json"),
])
def test_a_run_header_with_a_line_missing_twice_unknown_or_garbled_is_refused(results, change, message):
    head, body, tail = parts(results)
    new = change(head)
    results.write_text("".join(x + "\n" for x in new + body + tail))
    with pytest.raises(ReportError, match=r"bench_ss_hot\.csv.*" + (message % len(new) if "%d" in message else message)):
        read_results([results])


def test_a_line_of_a_case_the_header_does_not_name_is_refused(tmp_path):
    flat = [line("ht1", "flat", "s0:CLK", 100.0), line("br1", "flat", "s0:CLK", 100.0)]
    path = write_csv(tmp_path / "bench_ss_hot.csv", flat, [], "", header=header_of([CASES / "ht1"], "ss_hot"))
    with pytest.raises(ReportError, match=r":%d: case br1 is none of the run header's \(ht1\)" % at(path, 3)):
        read_results([path])


def test_a_stale_file_is_refused_naming_the_case_file_that_changed(tmp_path, capsys):
    case = tmp_path / "cases" / "ht1"
    shutil.copytree(CASES / "ht1", case)
    flat, model = [line("ht1", "flat", "s0:CLK", 100.0)], [line("ht1", "prima_q1", "s0:CLK", 101.0)]
    path = write_csv(tmp_path / "bench_ss_hot.csv", flat + model, compare(flat, model), "",
                     header=header_of([case], "ss_hot"))
    assert len(read_results([path])) == 2
    for name in ("net.json", "net.sp", "net.spef"):
        before = (case / name).read_bytes()
        (case / name).write_bytes(before + b" ")
        with pytest.raises(ReportError, match=r"stale: %s has sha256 \w+ now, \w+ when the run read it"
                           % re.escape((case / name).resolve().as_posix())):
            read_results([path])
        (case / name).write_bytes(before)
    assert len(read_results([path])) == 2
    (case / "net.spef").unlink()
    with pytest.raises(ReportError, match=r"net.spef, a case file of the run, is not read"):
        read_results([path])
    (case / "net.spef").write_bytes((CASES / "ht1" / "net.spef").read_bytes() + b"\n")
    assert cli_main(["report", str(path), "--out", str(tmp_path / "r")]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("wirereduce: %s:" % path) and "stale" in err[0], err


def test_a_file_whose_corner_is_not_its_name_s_is_refused(tmp_path):
    flat = [line("ht1", "flat", "s0:CLK", 100.0)]
    path = write_csv(tmp_path / "bench_ss_hot.csv", flat, [], "", header=header_of([CASES / "ht1"], "ss"))
    with pytest.raises(ReportError, match=r"bench_ss_hot\.csv:2: corner ss in its run header, ss_hot in its name"):
        read_results([path])
    rail = rail_file(tmp_path / "rail" / "rail_ss.csv")
    head, body, tail = parts(rail)
    rail.write_text("".join(x + "\n" for x in [x.replace("# corner: ss", "# corner: ss_hot") for x in head] + body +
                            tail))
    with pytest.raises(ReportError, match=r"rail_ss\.csv:2: corner ss_hot in its run header, ss in its name"):
        read_rail([rail])


@pytest.mark.parametrize("how, message", [
    ("bare", r"no run header"), ("cut", r"no `# rows: N` line at its end"), ("recount", r"`# rows: 9`, but 3"),
    ("stale", r"stale: .*grid6/net\.sp"), ("no net.sp", r"names case tests/cases/grid6 but no sha256 of its net.sp")])
def test_a_rail_file_without_its_run_cut_or_stale_is_refused(rail_csv, tmp_path, monkeypatch, how, message):
    head, body, tail = parts(rail_csv)
    if how == "bare":
        head = []
    elif how == "cut":
        tail = []
    elif how == "recount":
        tail = ["# rows: 9"]
    elif how == "no net.sp":
        head = [x for x in head if not x.endswith("grid6/net.sp")]
    else:
        # the same run read in a tree whose grid6 has another net.sp
        monkeypatch.setattr("wirereduce.report.ROOT", tmp_path)
        copy = tmp_path / "tests" / "cases" / "grid6"
        shutil.copytree(CASES / "grid6", copy)
        (copy / "net.sp").write_text("* another grid\n")
    rail_csv.write_text("".join(x + "\n" for x in head + body + tail))
    with pytest.raises(ReportError, match=r"rail_ss\.csv.*" + message):
        read_rail([rail_csv])


def test_check_pending_from_the_command_line_reads_the_new_files(results, rail_csv, tmp_path, capsys):
    pending = pending_without_misses(tmp_path / "pending")
    argv = ["report", str(results), "--out", str(tmp_path / "r"), "--pending", str(pending), "--rail",
            str(rail_csv.parents[1])]
    assert cli_main(argv + ["--check-pending"]) == 1
    assert "pending and results differ: brief:miss:prima/br1/ss_hot" in capsys.readouterr().out
    assert cli_main(argv + ["--update-pending"]) == 0
    assert cli_main(argv + ["--check-pending"]) == 0
    out = capsys.readouterr().out
    assert "Rail: droop error per corner:" in out and str(rail_csv) in out


def test_figures_carried_from_an_equal_model_say_so(tmp_path):
    flat = [line("ht1", "flat", "s0:CLK", 20.0)]
    others = [line("ht1", "prima_q1", "s0:CLK", 20.5),
              dict(line("ht1", "hprima_q1_b2", "s0:CLK", 20.5), carried_from="prima_q1")]
    path = write(tmp_path / "bench_ss_hot.csv", flat, others)
    rows = read_results([path])
    entries = table(rows)
    by_method = {e["method"]: e for e in entries}
    assert by_method["hprima"]["carried"] == ["prima_q1"] and by_method["prima"]["carried"] == []
    markdown, plain = render(rows, entries, [])
    for text in (markdown, plain):
        assert text.count("figures of prima_q1, whose Y(s) it equals, carried with no run") == 1
