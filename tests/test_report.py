"""wirereduce/report.py: the bench's results read back, the error table, the misses and the pending list
(architecture sections 7.4, 9.2, 9.5). Every results file here is hand-written in tmp_path by bench.write_csv."""
import csv
import io
import shutil
from pathlib import Path

import pytest

from wirereduce.bench import CSV_COLUMNS, write_csv
from wirereduce.playback import compare
from wirereduce.report import (BEGIN, END, ReportError, check_pending, histogram_png, histogram_text, misses,
                               read_results, render, run_report, table, update_pending)

ROOT = Path(__file__).resolve().parents[1]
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
    return write_csv(path, flat + others, compared, flag)


def edit(path, line_no, column, value):
    """Set one field of one line (1 = the header) of a CSV."""
    rows = list(csv.reader(path.open()))
    rows[line_no - 1][rows[0].index(column)] = value
    with path.open("w", newline="") as fh:
        csv.writer(fh, lineterminator="\n").writerows(rows)


@pytest.fixture
def results(tmp_path):
    """ht1: prima at a ratio of exactly 1 (delay 22 ps against 20 ps: the 2 ps floor); br1: prima just past
    the bound (105.0005 ps against 100 ps: ratio 1.0001); the lumped control on both."""
    flat = [line("ht1", "flat", "s0:CLK", 20.0), line("br1", "flat", "s0:CLK", 100.0)]
    others = [line("ht1", "prima_q1", "s0:CLK", 22.0), line("br1", "prima_q1", "s0:CLK", 105.0005),
              line("ht1", "lumped", "s0:CLK", 10.0), line("br1", "lumped", "s0:CLK", 90.0)]
    return write(tmp_path / "bench_ss_hot.csv", flat, others)


# ---- the bound --------------------------------------------------------------------------------------------------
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


# ---- garbled or missing input --------------------------------------------------------------------------------
@pytest.mark.parametrize("where", ["first", "last"])
def test_a_nan_on_the_first_or_the_last_line_fails_naming_the_line(results, where):
    n = len(results.read_text().splitlines())
    no = 2 if where == "first" else n
    edit(results, no, "delay_ps", "nan")
    with pytest.raises(ReportError, match=r"bench_ss_hot\.csv:%d: delay_ps is nan, not a finite number" % no):
        read_results([results])


def test_a_value_that_is_no_number_fails_naming_the_line(results):
    edit(results, 3, "cload_ff", "1fF")
    with pytest.raises(ReportError, match=r"bench_ss_hot\.csv:3: cload_ff '1fF' is not a number"):
        read_results([results])


def test_a_missing_file_and_a_missing_column_fail_naming_them(results, tmp_path):
    with pytest.raises(ReportError, match=r"bench_ss\.csv: no such results file"):
        read_results([results, tmp_path / "bench_ss.csv"])
    rows = list(csv.reader(results.open()))
    k = rows[0].index("slew_ratio")
    cut = tmp_path / "cut" / "bench_ss_hot.csv"
    cut.parent.mkdir()
    with cut.open("w", newline="") as fh:
        csv.writer(fh, lineterminator="\n").writerows([r[:k] + r[k + 1:] for r in rows])
    with pytest.raises(ReportError, match=r"cut/bench_ss_hot\.csv:1: no column slew_ratio"):
        read_results([cut])
    with pytest.raises(ReportError, match="no results file given"):
        read_results([])


def test_a_short_line_an_empty_file_and_a_wrong_name_fail(results, tmp_path):
    text = results.read_text().splitlines()
    results.write_text("\n".join(text[:2] + [text[2].rsplit(",", 1)[0]] + text[3:]) + "\n")
    with pytest.raises(ReportError, match=r"bench_ss_hot\.csv:3: 19 fields, the header has 20"):
        read_results([results])
    empty = tmp_path / "e" / "bench_ss.csv"
    empty.parent.mkdir()
    empty.write_text("")
    with pytest.raises(ReportError, match="no header line"):
        read_results([empty])
    empty.write_text(",".join(CSV_COLUMNS) + "\n")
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
    with pytest.raises(ReportError, match=r"bench_ss_hot\.csv:4: delay error 2.0 ps, ratio 0.5"):
        read_results([copy])
    lines = results.read_text().splitlines()
    copy.write_text("\n".join(lines[:1] + lines[2:]) + "\n")       # ht1's flat line gone
    with pytest.raises(ReportError, match="has no flat line at the same point"):
        read_results([copy])
    shutil.copy(results, copy)
    with pytest.raises(ReportError, match=r"c/bench_ss_hot\.csv:2: .* is also at .*bench_ss_hot\.csv:2"):
        read_results([results, copy])


def test_a_corner_other_than_the_file_name_and_a_kind_unlike_the_label_fail(results):
    edit(results, 2, "corner", "ss")
    with pytest.raises(ReportError, match=r":2: corner 'ss' in a file of corner ss_hot"):
        read_results([results])
    edit(results, 2, "corner", "ss_hot")
    edit(results, 4, "kind", "lumped")
    with pytest.raises(ReportError, match=r":4: kind 'lumped' of label prima_q1"):
        read_results([results])


def test_two_orders_of_one_method_on_one_net_and_corner_fail(tmp_path):
    flat = [line("ht1", "flat", "s0:CLK", 100.0)]
    path = write(tmp_path / "bench_ss_hot.csv", flat, [line("ht1", "prima_q1", "s0:CLK", 101.0),
                                                        line("ht1", "prima_q2", "s0:CLK", 100.5)])
    with pytest.raises(ReportError, match="prima_q1, prima_q2 are all of method prima on net ht1"):
        table(read_results([path]))


# ---- report sections -----------------------------------------------------------------------------------------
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


# ---- the pending list ----------------------------------------------------------------------------------------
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


def test_a_run_outside_the_models_range_carries_its_flag_into_the_report_row(tmp_path):
    # R18: a 150 C run is flagged `model extrapolation` in its results and in its report row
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
