"""The list of unmet figures in signoff/pending."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
ACCURACY = re.compile(r"^(wirereduce[\w-]*|\*):(arcs|reference|spec:(clock_|rail_|sta_paths))")


def rows(text):
    out = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        out.append((key, reason.strip()))
    return out


def accuracy_rows(text):
    return [k for k, _ in rows(text) if ACCURACY.match(k)]


def test_pending_exists_and_every_row_has_a_reason():
    text = (ROOT / "signoff" / "pending").read_text()
    assert rows(text)
    for key, reason in rows(text):
        assert ":" in key and reason, key


def test_no_accuracy_row_stands_on_the_list():
    assert accuracy_rows((ROOT / "signoff" / "pending").read_text()) == []


def test_accuracy_rows_are_caught():
    for key in ("wirereduce:arcs", "wirereduce:arcs:ICGx2_ASAP7_75t_SL/ss/delay", "wirereduce:reference",
                "wirereduce:spec:clock_prima", "wirereduce:spec:rail_droop", "wirereduce:spec:sta_paths",
                "*:arcs"):
        assert accuracy_rows(key + "  some reason") == [key]
    for key in ("wirereduce:liberty:ICGx2_ASAP7_75t_SL/ss/present", "brief:bench:clock", "wirereduce:faults"):
        assert accuracy_rows(key + "  some reason") == []
