"""The tuning split of split.py and the order choices of orders.py."""
import io
import json
from pathlib import Path

import pytest

from wirereduce import orders
from wirereduce.options import resolve_corner
from wirereduce.kit import get_kit
from wirereduce.orders import AweModelAt, NetAtOrder, NoOrderError, OrderError, judge_awe_step, judge_step, search
from wirereduce.playback import compare
from wirereduce.sim.cache import Cache
from wirereduce.split import SPLIT_FILE, SplitError, expected_heldout, read_split

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


# split.toml
def _cases(root: Path, names=("t1", "t2", "h1"), sinks=2):
    for name in names:
        (root / name).mkdir(parents=True, exist_ok=True)
        (root / name / "net.json").write_text(json.dumps(
            {"sinks": [{"pin": "s%d:CLK" % k, "instance": "s%d" % k, "cell": "DFFHQNx1_ASAP7_75t_R"}
                       for k in range(sinks)], "elements": {"R": 1, "C": 1, "L": 0, "K": 0}}))


def _split(root: Path, tuning_nets='["t1", "t2"]', slews="[10.0, 40.0]", loads="[0.5, 2.0]", heldout_nets='["h1"]',
           points="[[20.0, 1.0], [80.0, 4.0]]", extra="") -> Path:
    path = root / "split.toml"
    path.write_text("[tuning]\nnets = %s\nslews_ps = %s\nloads_ff = %s\n%s\n[heldout]\nnets = %s\npoints = %s\n"
                    % (tuning_nets, slews, loads, extra, heldout_nets, points))
    return path


def test_the_committed_split_reads_and_keeps_its_sets_apart():
    s = read_split()
    assert s.tuning_nets == ("ht2", "br1", "br2", "br3")
    assert s.tuning_slews_ps == (10.0, 40.0, 160.0) and s.tuning_loads_ff == (0.5, 2.0)
    assert s.heldout_nets == ("ht4", "br4") and s.heldout_points == ((20.0, 1.0), (80.0, 4.0))
    assert not set(s.tuning_nets) & set(s.heldout_nets)
    assert not set(s.tuning_slews_ps) & set(s.heldout_slews_ps)
    assert not set(s.tuning_loads_ff) & set(s.heldout_loads_ff)


def test_expected_heldout_count_on_the_committed_split():
    got = expected_heldout(read_split())
    # ht4: 2 points x 16 sinks x 2 edges + br4: 2 x 8 x 2 + the RLC mesh3: 2 x 4 x 2
    assert len(got) == 2 * 16 * 2 + 2 * 8 * 2 + 2 * 4 * 2 == 112
    assert len(set(got)) == 112
    assert sum(1 for e in got if e.case == "br4") == 32 and sum(1 for e in got if e.case == "mesh3") == 16
    assert {e.edge for e in got} == {"rise", "fall"} and {(e.slew_ps, e.cload_ff) for e in got} == {(20.0, 1.0),
                                                                                                       (80.0, 4.0)}


def test_a_small_split_reads(tmp_path):
    _cases(tmp_path)
    s = read_split(_split(tmp_path))
    assert s.tuning_nets == ("t1", "t2") and s.heldout_points == ((20.0, 1.0), (80.0, 4.0))
    assert len(expected_heldout(s)) == 1 * 2 * 2 * 2


@pytest.mark.parametrize("edit, words", [
    ({"heldout_nets": '["t2"]'}, "net t2 is in both"),
    ({"points": "[[40.0, 1.0]]"}, "slew 40 ps is in both"),
    ({"points": "[[20.0, 2.0]]"}, "load 2 fF is in both"),
    ({"points": "[[19.0, 1.0]]"}, "held-out slew 19 ps is below 20 ps"),
    ({"points": "[[20.0, 1.0], [19.999, 4.0]]"}, "held-out slew 19.999 ps is below 20 ps"),
    ({"tuning_nets": '["t1", "nonet"]'}, "names nonet, but .*nonet/net.json does not exist"),
    ({"heldout_nets": '["gone"]'}, "names gone, but .*gone/net.json does not exist"),
    ({"tuning_nets": '["t1", "t1"]'}, "gives 't1' twice"),
    ({"points": "[[20.0, 1.0], [20.0, 1.0]]"}, "twice"),
    ({"points": "[[20.0, 1.0, 3.0]]"}, "not a pair"),
    ({"points": "[]"}, "not a non-empty list"),
    ({"slews": "[nan]"}, "not a finite, positive number"),
    ({"slews": "[0.0]"}, "not a finite, positive number"),
    ({"loads": "[-0.5]"}, "not a finite, non-negative number"),
    ({"loads": "[true]"}, "not a finite, non-negative number"),
    ({"extra": "slew_ps = [5.0]"}, "unknown key slew_ps"),
])
def test_split_rules_fail_naming_the_file(tmp_path, edit, words):
    _cases(tmp_path)
    path = _split(tmp_path, **edit)
    with pytest.raises(SplitError, match=words) as exc:
        read_split(path)
    assert str(path) in str(exc.value)


def test_heldout_slew_of_20_ps_passes_and_19_fails(tmp_path):
    _cases(tmp_path)
    assert read_split(_split(tmp_path, points="[[20.0, 1.0]]")).heldout_slews_ps == (20.0,)
    with pytest.raises(SplitError, match="below 20 ps"):
        read_split(_split(tmp_path, points="[[19.0, 1.0]]"))


def test_missing_or_garbled_split_fails_naming_it(tmp_path):
    with pytest.raises(SplitError, match="no such file") as exc:
        read_split(tmp_path / "split.toml")
    assert str(tmp_path / "split.toml") in str(exc.value)
    _cases(tmp_path)
    path = _split(tmp_path)
    path.write_text(path.read_text().replace("slews_ps = [10.0, 40.0]", "slews_ps = [10.0, 40.0"))
    with pytest.raises(SplitError, match="not read as TOML.*line") as exc:
        read_split(path)
    assert str(path) in str(exc.value)
    path.write_text("[tuning]\nnets = [\"t1\"]\nslews_ps = [10.0]\nloads_ff = [0.5]\n")
    with pytest.raises(SplitError, match=r"no table \[heldout\]"):
        read_split(path)


def test_expected_heldout_fails_on_a_garbled_net_json(tmp_path):
    _cases(tmp_path)
    s = read_split(_split(tmp_path))
    (tmp_path / "h1" / "net.json").write_text('{"sinks": [')
    with pytest.raises(SplitError, match="h1/net.json: not read as JSON"):
        expected_heldout(s)
    (tmp_path / "h1" / "net.json").write_text('{"sinks": []}')
    with pytest.raises(SplitError, match="no list of sinks"):
        expected_heldout(s)


# PRIMA order rule
def _compared(case: str, model_delays: list[float], flat_delay: float = 40.0) -> list[dict]:
    """Compared rows of one net: sinks with flat delay 40 ps (bound 2 ps) and the given model delays; slews equal."""
    flat, model = [], []
    for k, d in enumerate(model_delays):
        key = {"case": case, "corner": "ss_hot", "sink": "s%d:CLK" % k, "edge": "rise", "slew_ps": 10.0,
               "cload_ff": 0.5}
        flat.append(dict(key, model="flat", delay_ps=flat_delay, pin_slew_ps=30.0))
        model.append(dict(key, model="prima_q1", delay_ps=d, pin_slew_ps=30.0))
    return compare(flat, model)


def _nets(sizes: dict, failed=()) -> list[NetAtOrder]:
    return [NetAtOrder(case=c, k=k, n=n, failed="ModelCheckError: planted" if c in failed else "")
            for c, (k, n) in sizes.items()]


def test_worst_ratio_of_half_passes_and_just_above_fails():
    # 41 ps against 40 ps: error 1 ps over the 2 ps floor, ratio exactly 0.5
    step = judge_step(1, _nets({"a": (9, 36)}), _nets({"h": (9, 36)}), {"a": _compared("a", [41.0])})
    assert step.worst["ratio"] == 0.5 and step.passed and step.reasons == []
    step = judge_step(1, _nets({"a": (9, 36)}), _nets({"h": (9, 36)}), {"a": _compared("a", [41.0002])})
    assert step.worst["ratio"] == pytest.approx(0.5001) and not step.passed
    assert "worst ratio 0.5001 > 0.5 at a s0:CLK rise delay" in step.reasons[0]


@pytest.mark.parametrize("tuning_size, heldout_size, passes", [
    ((9, 36), (9, 36), True),        # k = n/4 exactly: a reduction
    ((10, 39), (9, 36), False),      # 4 k = 40 > 39: unreduced on a tuning net
    ((9, 36), (10, 39), False),      # unreduced on a held-out net
])
def test_size_rule_just_at_and_past_n_over_4(tuning_size, heldout_size, passes):
    step = judge_step(1, _nets({"a": tuning_size}), _nets({"h": heldout_size}), {"a": _compared("a", [40.5])})
    assert step.passed is passes
    if not passes:
        assert any("unreduced" in r for r in step.reasons)


@pytest.mark.parametrize("first, second, worst_case", [(41.2, 40.8, "a"), (40.8, 41.2, "b")])
def test_worst_over_tuning_nets_in_both_orders(first, second, worst_case):
    # ratios 0.6 and 0.4 on two nets, given in both orders: the worst is 0.6 on its own net, and q fails
    sizes = {"a": (9, 36), "b": (9, 36)}
    step = judge_step(1, _nets(sizes), [], {"a": _compared("a", [first]), "b": _compared("b", [second])})
    assert step.worst["ratio"] == pytest.approx(0.6) and step.worst["case"] == worst_case and not step.passed
    assert [n.worst["ratio"] for n in step.tuning] == pytest.approx([(first - 40) / 2, (second - 40) / 2])


@pytest.mark.parametrize("delays", [[40.4, 41.4, 40.2], [41.4, 40.2, 40.4], [40.2, 40.4, 41.4]])
def test_worst_over_sinks_of_one_net_in_any_order(delays):
    step = judge_step(1, _nets({"a": (9, 36)}), [], {"a": _compared("a", delays)})
    assert step.worst["ratio"] == pytest.approx(0.7) and step.worst["sink"] == "s%d:CLK" % delays.index(41.4)


def test_a_tuning_model_not_written_fails_the_order_and_a_heldout_failure_does_not_count():
    step = judge_step(1, _nets({"a": (9, 36), "b": (9, 36)}, failed=("b",)), [], {"a": _compared("a", [40.2])})
    assert not step.passed and "b: model not written" in step.reasons[0]
    # a held-out net bears on the choice by its size alone
    step = judge_step(1, _nets({"a": (9, 36)}), _nets({"h": (9, 36)}, failed=("h",)), {"a": _compared("a", [40.2])})
    assert step.passed
    with pytest.raises(OrderError, match="no compared rows for a written model"):
        judge_step(1, _nets({"a": (9, 36)}), [], {})


def _fake_steps(table: dict):
    """measure_step for search(): q -> (tuning model delay, held-out size)."""
    def measure(q):
        delay, held = table[q]
        return judge_step(q, _nets({"a": (9, 36)}), _nets({"h": held}), {"a": _compared("a", [delay])})
    return measure


def test_an_unreduced_model_at_the_smallest_passing_q_moves_to_the_next_q():
    table = {1: (41.2, (9, 36)),         # ratio 0.6: fails
             2: (40.4, (10, 39)),        # ratio 0.2, but unreduced on the held-out net
             3: (40.4, (9, 39)),         # ratio 0.2, reduced everywhere: chosen
             4: (40.0, (9, 39))}
    out = io.StringIO()
    q, steps = search("prima", _fake_steps(table), max_order=8, out=out)
    assert q == 3 and [s.q for s in steps] == [1, 2, 3] and [s.passed for s in steps] == [False, False, True]
    assert "prima q=2:" in out.getvalue() and "held-out h: k = 10 > n/4 = 9.75" in out.getvalue()


def test_no_order_up_to_the_limit_fails_naming_the_ratios():
    table = {1: (41.2, (9, 36)),         # ratio 0.6
             2: (41.1, (9, 36)),         # ratio 0.55
             3: (40.4, (20, 36))}        # ratio 0.2, unreduced on the held-out net
    with pytest.raises(OrderError, match=r"no order q = 1..3 passes.*least worst ratio 0.2.*q = 1: worst ratio 0.6 "):
        search("prima", _fake_steps(table), max_order=3)
    with pytest.raises(OrderError, match="max order 0"):
        search("prima", _fake_steps(table), max_order=0)


# AWE order rule
def _awe_rows(case: str, cload: float, edge: str, model_delays: list[float], flat_delay: float = 40.0) -> list[dict]:
    """Compared rows of one AWE model: its own net, load and edge; flat delay 40 ps (bound 2 ps), slews equal."""
    flat, model = [], []
    for k, d in enumerate(model_delays):
        key = {"case": case, "corner": "ss_hot", "sink": "s%d:CLK" % k, "edge": edge, "slew_ps": 10.0,
               "cload_ff": cload}
        flat.append(dict(key, model="flat", delay_ps=flat_delay, pin_slew_ps=30.0))
        model.append(dict(key, model="awe_q2", delay_ps=d, pin_slew_ps=30.0))
    return compare(flat, model)


def _awe_models(delays: dict, missing: dict | None = None):
    """(models, compared) for judge_awe_step: `delays` maps (case, cload, edge) to model delays, `missing` to why."""
    missing = missing or {}
    keys = list(delays) + [k for k in missing if k not in delays]
    models = [AweModelAt(case=c, cload_ff=l, edge=e, missing=missing.get((c, l, e), "")) for c, l, e in keys]
    compared = {k: _awe_rows(*k, d) for k, d in delays.items() if k not in missing}
    return models, compared


FOUR = [("a", 0.5, "rise"), ("a", 0.5, "fall"), ("a", 2.0, "rise"), ("a", 2.0, "fall")]


def test_awe_a_missing_model_at_one_net_load_and_edge_fails_the_order():
    models, compared = _awe_models({k: [40.2] for k in FOUR})
    step = judge_awe_step(2, models, compared)
    assert step.passed and step.reasons == [] and step.worst["ratio"] == pytest.approx(0.1)
    # the same rows, but a 2 fF fall model missing: the order fails on that alone (its other ratios are small)
    why = "a pole with Re >= 0 at 1 sink(s) (s0:CLK)"
    models, compared = _awe_models({k: [40.2] for k in FOUR[:3]}, missing={FOUR[3]: why})
    step = judge_awe_step(2, models, compared)
    assert not step.passed and step.worst["ratio"] == pytest.approx(0.1)
    assert step.reasons == ["no model at 1 of 4 (net, load, edge): a cload 2 fF fall"]
    assert [m.missing for m in step.models] == ["", "", "", why]
    # no model anywhere: no ratio, and the order fails
    models, compared = _awe_models({}, missing={k: why for k in FOUR})
    step = judge_awe_step(2, models, compared)
    assert not step.passed and step.worst is None and "no AWE model was written: no ratio" in step.reasons


def test_awe_worst_ratio_of_half_passes_and_just_above_fails():
    # 41 ps against 40 ps: error 1 ps over the 2 ps floor, ratio exactly 0.5
    step = judge_awe_step(1, *_awe_models({FOUR[0]: [41.0], FOUR[1]: [40.0]}))
    assert step.worst["ratio"] == 0.5 and step.passed
    step = judge_awe_step(1, *_awe_models({FOUR[0]: [40.0], FOUR[1]: [41.0002]}))
    assert step.worst["ratio"] == pytest.approx(0.5001) and not step.passed
    assert step.reasons == ["worst ratio 0.5001 > 0.5 at a s0:CLK fall delay (input slew 10 ps, cload 0.5 fF)"]


@pytest.mark.parametrize("keys", [(("a", 0.5, "rise"), ("b", 2.0, "fall")), (("b", 2.0, "fall"), ("a", 0.5, "rise"))])
def test_awe_worst_over_nets_loads_and_edges_in_both_orders(keys):
    # ratio 0.6 on (a, 0.5 fF, rise), 0.4 on (b, 2 fF, fall), given in both orders: the worst is 0.6 at its place
    delays = {("a", 0.5, "rise"): [40.4, 41.2], ("b", 2.0, "fall"): [40.8, 40.2]}
    step = judge_awe_step(3, *_awe_models({k: delays[k] for k in keys}))
    w = step.worst
    assert w["ratio"] == pytest.approx(0.6) and (w["case"], w["cload_ff"], w["edge"], w["sink"]) == \
        ("a", 0.5, "rise", "s1:CLK") and not step.passed
    assert {m.key: m.worst["ratio"] for m in step.models} == pytest.approx({("a", 0.5, "rise"): 0.6,
                                                                           ("b", 2.0, "fall"): 0.4})


def test_awe_rows_must_be_the_models_own_and_complete():
    rise = ("a", 0.5, "rise")
    models, compared = _awe_models({rise: [40.2]})
    # a model compared at the other edge, or at another load
    for other in (("a", 0.5, "fall"), ("a", 2.0, "rise")):
        with pytest.raises(OrderError, match="not at the model's own net, load and edge"):
            judge_awe_step(1, models, {rise: _awe_rows(*other, [40.2])})
    with pytest.raises(OrderError, match="no compared rows for a written model"):
        judge_awe_step(1, models, {})
    with pytest.raises(OrderError, match="which is no model asked for"):
        judge_awe_step(1, models, {**compared, ("b", 0.5, "rise"): _awe_rows("b", 0.5, "rise", [40.2])})
    missing_models, _ = _awe_models({}, missing={rise: "planted"})
    with pytest.raises(OrderError, match="compared rows of a model that was not written"):
        judge_awe_step(1, missing_models, compared)
    with pytest.raises(OrderError, match="given twice"):
        judge_awe_step(1, models + [AweModelAt(*rise)], compared)
    with pytest.raises(OrderError, match="edge 'up'"):
        judge_awe_step(1, [AweModelAt("a", 0.5, "up")], {})
    with pytest.raises(OrderError, match="no AWE model was asked for"):
        judge_awe_step(1, [], {})


def test_awe_no_order_up_to_the_limit_names_the_awe_rule_and_keeps_the_steps():
    def measure(q):
        if q == 1:      # every model, ratio 0.6
            return judge_awe_step(q, *_awe_models({FOUR[0]: [41.2]}))
        return judge_awe_step(q, *_awe_models({FOUR[0]: [40.2]}, missing={FOUR[1]: "a singular Hankel system"}))
    with pytest.raises(NoOrderError, match=r"awe: no order q = 1..3 passes \(an AWE model at every tuning net.*no "
                                           r"k <= n/4 rule\).*q = 2: no model at 1 of 2") as exc:
        search("awe", measure, max_order=3)
    assert [s.q for s in exc.value.steps] == [1, 2, 3] and exc.value.method == "awe"
    assert "held-out" not in str(exc.value)


def test_awe_miss_names_each_kind_with_its_pins():
    """br2 at q = 2 has a pole with Re > 0 at s6:CLK, and br1 at q = 6 has every Hankel system singular."""
    from wirereduce.libread import library_path, pin_capacitance
    from wirereduce.playback import read_case
    from wirereduce.reduce.awe import awe

    def result(case, q):
        net, _info = read_case(CASES / case)
        caps = {s.node: pin_capacitance(library_path("ss_hot", s.cell), s.cell, s.pin)["rise"] for s in net.sinks}
        return awe(net, caps, 0.5, q)

    assert orders.awe_miss(result("br2", 2)) == "a pole with Re >= 0 at 1 sink(s) (s6:CLK)"
    assert orders.awe_miss(result("br1", 6)) == (
        "a singular Hankel system at 8 sink(s) (%s); driving point drv:GCLK: a singular Hankel system in the Y(s)/s "
        "fit" % ", ".join("s%d:CLK" % k for k in range(8)))
    with pytest.raises(OrderError, match="has a model: no miss to name"):
        orders.awe_miss(result("br1", 2))


# orders file
def _choice(ratio_delay=40.4, q=1):
    step = judge_step(q, _nets({"a": (9, 36)}), _nets({"h": (9, 36)}), {"a": _compared("a", [ratio_delay])})
    assert step.passed
    return orders.OrderChoice(method="prima", order=q, corner="ss_hot", steps=[step])


def test_orders_file_reads_back_and_a_difference_is_named(tmp_path):
    _cases(tmp_path, names=("a", "h"))
    split = read_split(_split(tmp_path, tuning_nets='["a"]', heldout_nets='["h"]'))
    path = orders.write_orders(tmp_path / "orders.toml", [_choice()], split)
    text = path.read_text()
    assert text.startswith("# Generated by wirereduce/orders.py") and "Corner ss_hot: the sign-off corner" in text
    doc = orders.read_orders(path)
    assert doc["prima"]["order"] == 1 and doc["corner"] == "ss_hot"
    assert doc["tuning"] == {"nets": ["a"], "slews_ps": [10.0, 40.0], "loads_ff": [0.5, 2.0]}
    assert orders.differences(doc, orders.document([_choice()], split)) == []
    # a worst ratio moved within RATIO_TOL is the same; past it, or another order, or another set, differs
    assert orders.differences(doc, orders.document([_choice(40.4 + 1e-4)], split)) == []
    diff = orders.differences(doc, orders.document([_choice(40.4 + 4e-4)], split))
    assert diff and all("worst_ratio" in d for d in diff)
    other = orders.document([_choice(q=2)], split)
    assert "prima.order: 1 in the file, 2 derived" in orders.differences(doc, other)
    moved = dict(doc, tuning=dict(doc["tuning"], slews_ps=[10.0, 20.0]))
    assert orders.differences(moved, orders.document([_choice()], split)) == \
        ["tuning.slews_ps[1]: 20.0 in the file, 40.0 derived"]


def _awe_choice(passes_at: int | None):
    """AWE steps: q = 1 misses the 2 fF fall model; q = 2 has every model at ratio 0.1 (when `passes_at` is 2)
    or misses it again."""
    def measure(q):
        if q == 2 and passes_at == 2:
            return judge_awe_step(q, *_awe_models({k: [40.2] for k in FOUR}))
        return judge_awe_step(q, *_awe_models({k: [40.2] for k in FOUR[:3]},
                                              missing={FOUR[3]: "a pole with Re >= 0 at 1 sink(s) (s0:CLK)"}))
    if passes_at is None:
        with pytest.raises(NoOrderError) as exc:
            search("awe", measure, max_order=2)
        return orders.OrderChoice(method="awe", order=None, corner="ss_hot", steps=exc.value.steps,
                                  failure=str(exc.value))
    q, steps = search("awe", measure, max_order=2)
    return orders.OrderChoice(method="awe", order=q, corner="ss_hot", steps=steps)


def test_orders_file_with_awe_reads_back_and_says_when_awe_has_no_order(tmp_path):
    _cases(tmp_path, names=("a", "h"))
    split = read_split(_split(tmp_path, tuning_nets='["a"]', heldout_nets='["h"]'))
    path = orders.write_orders(tmp_path / "orders.toml", [_choice(), _awe_choice(2)], split, max_order=2)
    text = path.read_text()
    assert "No k <= n/4 rule" in text and "not used for AWE" in text
    doc = orders.read_orders(path)
    assert doc["prima"]["order"] == 1 and doc["awe"]["order"] == 2 and doc["awe"]["worst_ratio"] == pytest.approx(0.1)
    first, chosen = doc["awe"]["seen"]
    assert first["passed"] is False and first["models"] == [3, 4] and "k_n" not in first
    assert first["no_model"] == ["a cload 2 fF fall: a pole with Re >= 0 at 1 sink(s) (s0:CLK)"]
    assert chosen["passed"] is True and chosen["models"] == [4, 4] and chosen["no_model"] == []
    assert orders.committed_order("awe", path) == 2
    # no order: the file says so; the bench's committed_order fails naming it; the difference is named
    none = orders.write_orders(tmp_path / "none.toml", [_choice(), _awe_choice(None)], split, max_order=2)
    doc_none = orders.read_orders(none)
    assert "order" not in doc_none["awe"] and doc_none["awe"]["no_order"].startswith("no q = 1..2 passes")
    assert "# no order" in none.read_text() and len(doc_none["awe"]["seen"]) == 2
    with pytest.raises(OrderError, match="no order of method awe: no q = 1..2 passes"):
        orders.committed_order("awe", none)
    assert orders.committed_order("prima", none) == 1
    diff = orders.differences(doc_none, doc)
    assert "awe.no_order: in the file, not derived" in diff and "awe.order: derived (2), not in the file" in diff


def test_write_fails_when_awe_has_no_order_and_the_file_says_so(tmp_path, monkeypatch):
    _cases(tmp_path, names=("a", "h"))
    split = read_split(_split(tmp_path, tuning_nets='["a"]', heldout_nets='["h"]'))
    corner = type("Corner", (), {"name": "ss_hot"})()
    awe_passes = {"at": None}

    def fake_choose(split_, method, corner_, jobs, **kw):
        if method == "prima":
            return _choice()
        choice = _awe_choice(awe_passes["at"])
        if choice.order is None:
            raise NoOrderError(choice.failure, "awe", choice.steps)
        return choice

    monkeypatch.setattr(orders, "choose_order", fake_choose)
    path = tmp_path / "orders.toml"
    methods = ("prima", "awe")
    with pytest.raises(OrderError, match=r"wrote .*orders.toml, which says so: awe: no order q = 1..2 passes"):
        orders.write_all(path, split, corner, 1, methods=methods, max_order=2)
    assert "no_order" in orders.read_orders(path)["awe"]
    # the file agrees with a new derivation: check passes, and says which method has no order
    got = orders.check_orders(path, split, corner, 1, methods=methods, max_order=2)
    assert [orders.choice_text(c) for c in got] == ["prima q=1", "awe: no order (the file says so)"]
    # once AWE passes at q = 2, the same file differs from the derivation, naming the keys
    awe_passes["at"] = 2
    with pytest.raises(OrderError, match="awe.order: derived \\(2\\), not in the file"):
        orders.check_orders(path, split, corner, 1, methods=methods, max_order=2)
    assert [c.order for c in orders.write_all(path, split, corner, 1, methods=methods, max_order=2)] == [1, 2]


def test_orders_file_missing_or_garbled_fails_naming_it(tmp_path):
    with pytest.raises(OrderError, match="no such file") as exc:
        orders.read_orders(tmp_path / "orders.toml")
    assert str(tmp_path / "orders.toml") in str(exc.value)
    (tmp_path / "orders.toml").write_text("[prima]\norder = \n")
    with pytest.raises(OrderError, match="orders.toml: not read as TOML"):
        orders.read_orders(tmp_path / "orders.toml")
    (tmp_path / "orders.toml").write_text("corner = \"ss_hot\"\n")
    with pytest.raises(OrderError, match="no order of method prima"):
        orders.committed_order("prima", tmp_path / "orders.toml")


def test_orders_are_chosen_at_the_signoff_corner_only():
    corner = resolve_corner(get_kit("asap7"), "ss", None, None)
    with pytest.raises(OrderError, match="chosen at ss_hot"):
        orders.choose_order(read_split(), "prima", corner, 1)


# linear ngspice runs
def test_a_small_choice_with_linear_ngspice_runs_writes_and_checks(tmp_path):
    """br1 tuned at one slew and load, with br4's size read, chooses q = 1 (k = 9 of n = 67)."""
    path = tmp_path / "split.toml"
    path.write_text('[tuning]\nnets = ["br1"]\nslews_ps = [10.0]\nloads_ff = [0.5]\n'
                    '[heldout]\nnets = ["br4"]\npoints = [[20.0, 1.0]]\n')
    split = read_split(path, case_root=CASES)
    corner = resolve_corner(get_kit("asap7"), "ss_hot", None, None)
    kw = dict(cache=Cache(tmp_path / "cache"), build_dir=tmp_path / "build")
    choice = orders.choose_order(split, "prima", corner, 2, out=io.StringIO(), **kw)
    assert choice.order == 1 and choice.chosen.passed
    sizes = [(n.case, n.k, n.n) for n in choice.chosen.tuning + choice.chosen.heldout]
    assert sizes == [("br1", 9, 67), ("br4", 9, 67)]
    assert 0 <= choice.chosen.worst["ratio"] <= 0.5
    assert (tmp_path / "build" / "br1" / "models" / "prima_q1.sp").is_file()
    assert not (CASES / "br1" / "models").exists()
    out = orders.write_orders(tmp_path / "orders.toml", [choice], split)
    orders.check_orders(out, split, corner, 2, methods=("prima",), out=io.StringIO(), **kw)
    out.write_text(out.read_text().replace("order = 1", "order = 2"))
    with pytest.raises(OrderError, match="prima.order: 2 in the file, 1 derived"):
        orders.check_orders(out, split, corner, 2, methods=("prima",), out=io.StringIO(), **kw)


def test_a_small_awe_choice_with_linear_ngspice_runs(tmp_path):
    """br1 tuned at 10 ps and 0.5 fF: q = 1 fails and q = 2 passes, each model played at its own edge only."""
    path = tmp_path / "split.toml"
    path.write_text('[tuning]\nnets = ["br1"]\nslews_ps = [10.0]\nloads_ff = [0.5]\n'
                    '[heldout]\nnets = ["br4"]\npoints = [[20.0, 1.0]]\n')
    split = read_split(path, case_root=CASES)
    corner = resolve_corner(get_kit("asap7"), "ss_hot", None, None)
    out = io.StringIO()
    choice = orders.choose_order(split, "awe", corner, 2, out=out, cache=Cache(tmp_path / "cache"),
                                 build_dir=tmp_path / "build")
    assert choice.order == 2 and [s.passed for s in choice.steps] == [False, True]
    assert choice.steps[0].worst["ratio"] > 1.0 and choice.chosen.worst["ratio"] <= 0.5
    assert [m.key for m in choice.chosen.models] == [("br1", 0.5, "rise"), ("br1", 0.5, "fall")]
    assert all(m.worst["edge"] == m.edge for m in choice.chosen.models)
    written = sorted(p.name for p in (tmp_path / "build" / "br1" / "models").iterdir())
    assert written == ["awe_q1_fall_c0p5.sp", "awe_q1_rise_c0p5.sp", "awe_q2_fall_c0p5.sp", "awe_q2_rise_c0p5.sp"]
    assert not (tmp_path / "build" / "br4").exists() and not (CASES / "br1" / "models").exists()
    assert "linear playback, awe q=2, ss_hot: 2 to run" in out.getvalue()     # own edge only: 2 models x 1 point


def test_awe_model_missing_removes_a_stale_file(tmp_path):
    """A net with a DC path to ground has no AWE fit at any order: an earlier file of that name is removed."""
    from wirereduce.circuit import Element
    from wirereduce.playback import read_case
    net, _info = read_case(CASES / "br2")
    net.elements.append(Element("R", "Rleak", net.sinks[0].node, "0", 1000.0))
    stale = tmp_path / "awe_q2_rise_c0p5.sp"
    stale.write_text("* an earlier model\n")
    why, check = orders.awe_model(net, {s.node: 0.6 for s in net.sinks}, 0.5, 2, stale, "clk_awe_q2_rise_c0p5",
                                  "ss_hot", session=None)
    assert why.startswith("no AWE fit:") and "draws DC current" in why and check is None and not stale.exists()


def test_awe_model_falls_back_where_a_sink_is_unstable_at_q(tmp_path):
    """br2 at q = 2: s6:CLK's [1/2] fit has a pole with Re >= 0, so that sink takes q' = 1 and the model is written."""
    from wirereduce.playback import read_case
    from wirereduce.sim.ngspice import session
    net, _info = read_case(CASES / "br2")
    path = tmp_path / "awe_q2_rise_c0p5.sp"
    why, check = orders.awe_model(net, {s.node: 0.6 for s in net.sinks}, 0.5, 2, path, "clk_awe_q2_rise_c0p5",
                                  "ss_hot", session=session())
    assert why == "" and path.is_file() and "s6:CLK: T_D" in path.read_text()
    assert "q' 1;" in path.read_text() and check["ac_error_h"] <= check["limit"]


def test_check_orders_against_the_committed_file():
    """The orders of PRIMA, hierarchical PRIMA and AWE, and of PRIMA and hierarchical PRIMA on the RLC nets,
    derived again in ngspice, agree with the file key by key."""
    corner = resolve_corner(get_kit("asap7"), "ss_hot", None, None)
    got = orders.check_orders(orders.ORDERS_FILE, read_split(SPLIT_FILE), corner, 2, out=io.StringIO())
    assert [(c.method, c.order) for c in got] == [("prima", 1), ("hprima", 1), ("awe", 2), ("prima_rlc", 2),
                                                  ("hprima_rlc", 2)]
    doc = orders.read_orders(orders.ORDERS_FILE)
    assert [s["q"] for s in doc["awe"]["seen"]] == [1, 2] and not doc["awe"]["seen"][0]["passed"]
    assert all("k_n" not in s for s in doc["awe"]["seen"])
    # the RLC mesh at q = 1 is refused (singular G~_xx), so its order is 2 and the RC nets' stays 1
    assert not doc["prima_rlc"]["seen"][0]["passed"] and "G~_xx is singular" in doc["prima_rlc"]["seen"][0]["reasons"][0]


@pytest.mark.parametrize("derived,same", [("worst ratio 1.05 > 0.5 at br1 s4:CLK fall delay", True),
                                          ("worst ratio 1.03 > 0.5 at br1 s4:CLK fall delay", True),
                                          ("worst ratio 1.06 > 0.5 at br1 s4:CLK fall delay", False),
                                          ("worst ratio 1.04 > 0.5 at br1 s5:CLK fall delay", False),
                                          ("worst ratio 1.04 > 0.5 at br1 s4:CLK rise delay", False)])
def test_a_reason_text_agrees_by_the_value_of_its_numbers(derived, same):
    committed = {"prima": {"reasons": ["worst ratio 1.04 > 0.5 at br1 s4:CLK fall delay"]}}
    got = orders.differences(committed, {"prima": {"reasons": [derived]}})
    assert (got == []) is same
    assert (orders.differences({"prima": {"reasons": [derived]}}, committed) == []) is same


def _rlc_cases(root: Path, names):
    for name in names:
        (root / name).mkdir(parents=True, exist_ok=True)
        (root / name / "net.json").write_text(json.dumps(
            {"sinks": [{"pin": "s0:CLK", "instance": "s0", "cell": "DFFHQNx1_ASAP7_75t_R"}],
             "elements": {"R": 4, "C": 4, "L": 4, "K": 0}}))


def test_rlc_nets_read_apart_and_play_as_their_own_split(tmp_path):
    _cases(tmp_path)
    _rlc_cases(tmp_path, ("r1", "r2"))
    text = _split(tmp_path).read_text().replace("loads_ff = [0.5, 2.0]\n", "loads_ff = [0.5, 2.0]\nrlc_nets = [\"r1\"]\n")
    text = text.replace("[heldout]\n", "[heldout]\nrlc_nets = [\"r2\"]\n")
    (tmp_path / "split.toml").write_text(text)
    s = read_split(tmp_path / "split.toml")
    assert s.tuning_rlc_nets == ("r1",) and s.heldout_rlc_nets == ("r2",) and s.all_heldout_nets == ("h1", "r2")
    assert s.rlc().tuning_nets == ("r1",) and s.rlc().heldout_nets == ("r2",)
    assert s.rlc().tuning_slews_ps == s.tuning_slews_ps and s.rlc().heldout_points == s.heldout_points
    assert len(expected_heldout(s)) == (2 + 1) * 2 * 2


@pytest.mark.parametrize("tuning_rlc,heldout_rlc,words", [
    ('["t1"]', '["r2"]', r"\[tuning\] rlc_nets holds t1, an RC net"),
    ('["r1"]', '["h1"]', r"net h1 is in both|\[heldout\] rlc_nets holds h1, an RC net"),
    ('["r1"]', '["r1"]', "net r1 is in both"),
])
def test_an_rlc_list_holding_an_rc_net_or_a_net_twice_is_refused(tmp_path, tuning_rlc, heldout_rlc, words):
    _cases(tmp_path)
    _rlc_cases(tmp_path, ("r1", "r2"))
    text = _split(tmp_path).read_text().replace("loads_ff = [0.5, 2.0]\n",
                                                "loads_ff = [0.5, 2.0]\nrlc_nets = %s\n" % tuning_rlc)
    text = text.replace("[heldout]\n", "[heldout]\nrlc_nets = %s\n" % heldout_rlc)
    (tmp_path / "split.toml").write_text(text)
    with pytest.raises(SplitError, match=words):
        read_split(tmp_path / "split.toml")


def test_an_rlc_net_among_the_rc_nets_is_refused(tmp_path):
    _cases(tmp_path)
    _rlc_cases(tmp_path, ("r1",))
    with pytest.raises(SplitError, match=r"\[tuning\] nets holds r1, an RLC net"):
        read_split(_split(tmp_path, tuning_nets='["t1", "r1"]'))
