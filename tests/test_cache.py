"""Cache keys of sim/cache.py on resolved deck content, and unreadable entries reported as misses."""
import json
import re
import shutil

import pytest

from wirereduce.sim.cache import Cache, CacheError, expand, key

DECK = "* deck\n.include models.pm\n.include sub/cell.sp\nX1 a b CELL\n.end\n"
POINT = dict(params={"slew": "20p", "cload": "1f"}, corner={"process": "TT", "vdd": 0.7, "temp": 25},
             ngspice_version="ngspice-44", thresholds={"input_rise": 0.5}, code_version="measure-1",
             analysis={"tran": ["0.5p", "700p", "0.5p"], "spec": {"start": 1e-11}})


def write_kit(root):
    """A deck's included files under `root`: models.pm, and sub/cell.sp that itself includes sub/inner.sp."""
    (root / "sub").mkdir(parents=True)
    (root / "models.pm").write_text(".model nmos_rvt nmos level=72\n")
    (root / "sub" / "cell.sp").write_text(".include inner.sp\n.subckt CELL a b\nR1 a b 1k\n.ends\n")
    (root / "sub" / "inner.sp").write_text(".param rsh=10\n")
    (root / "bsimcmg.osdi").write_bytes(b"\x7fELF\x00osdi")
    return root


def point_key(root, deck=DECK, files=(), **change):
    return key(deck, root, files=files, **{**POINT, **change})


# expand and key

def test_expand_puts_the_included_bytes_in_place_of_the_path(tmp_path):
    root = write_kit(tmp_path)
    text = expand(DECK, root)
    assert b".model nmos_rvt nmos level=72" in text and b".param rsh=10" in text
    assert b"models.pm" not in text and b"inner.sp" not in text


def test_one_changed_byte_in_an_included_file_changes_the_key(tmp_path):
    root = write_kit(tmp_path)
    before = point_key(root)
    (root / "models.pm").write_text(".model nmos_rvt nmos level=73\n")
    assert point_key(root) != before


def test_a_change_in_a_nested_include_changes_the_key(tmp_path):
    root = write_kit(tmp_path)
    before = point_key(root)
    (root / "sub" / "inner.sp").write_text(".param rsh=11\n")
    assert point_key(root) != before


@pytest.mark.parametrize("absolute", [False, True])
def test_the_same_deck_under_another_root_keeps_its_key(tmp_path, absolute):
    a = write_kit(tmp_path / "a")
    b = tmp_path / "elsewhere" / "b"
    shutil.copytree(a, b)

    def deck(root):
        if not absolute:
            return DECK
        return DECK.replace("models.pm", str(root / "models.pm")).replace("sub/cell.sp", str(root / "sub/cell.sp"))
    assert point_key(a, deck(a), files=(a / "bsimcmg.osdi",)) == point_key(b, deck(b), files=(b / "bsimcmg.osdi",))


def test_include_forms_and_quotes(tmp_path):
    root = write_kit(tmp_path)
    forms = [".include models.pm", '.INCLUDE "models.pm"', ".include 'models.pm'", "  .include models.pm"]
    texts = {expand(f + "\n", root) for f in forms}
    assert len(texts) == 1 and b"level=72" in texts.pop()
    assert b"level=72" in expand(".inc models.pm\n", root)


def test_lib_section_name_is_part_of_the_key(tmp_path):
    (tmp_path / "m.lib").write_text(".model nmos_rvt nmos level=72\n")
    assert key('.lib "m.lib" tt\n', tmp_path, **POINT) != key('.lib "m.lib" ss\n', tmp_path, **POINT)


def test_library_with_sections_is_keyed(tmp_path):
    (tmp_path / "m.lib").write_text(".lib tt\n.model nmos_rvt nmos level=72\n.endl tt\n"
                                    ".lib ss\n.model nmos_rvt nmos level=72 vth0=0.3\n.endl ss\n")
    assert len(key('.lib "m.lib" tt\n', tmp_path, **POINT)) == 64


def test_missing_included_file_raises(tmp_path):
    with pytest.raises(CacheError, match="missing"):
        expand(".include nothere.sp\n", tmp_path)


def test_missing_nested_include_raises(tmp_path):
    root = write_kit(tmp_path)
    (root / "sub" / "inner.sp").unlink()
    with pytest.raises(CacheError, match="missing"):
        point_key(root)


def test_include_loop_raises(tmp_path):
    (tmp_path / "a.sp").write_text(".include b.sp\n")
    (tmp_path / "b.sp").write_text(".include a.sp\n")
    with pytest.raises(CacheError, match="loop"):
        expand(".include a.sp\n", tmp_path)


def test_file_that_includes_itself_raises(tmp_path):
    (tmp_path / "a.sp").write_text("R1 a b 1\n.include a.sp\n")
    with pytest.raises(CacheError, match="loop"):
        expand(".include a.sp\n", tmp_path)


def test_same_file_included_twice_is_not_a_loop(tmp_path):
    (tmp_path / "a.sp").write_text("R1 a b 1\n")
    assert expand(".include a.sp\n.include a.sp\n", tmp_path).count(b"R1 a b 1") == 2


@pytest.mark.parametrize("change", [
    {"params": {"slew": "20p", "cload": "2f"}},
    {"params": {"slew": "20p", "cload": "1f", "t_rise": "10p"}},
    {"corner": {"process": "SS", "vdd": 0.7, "temp": 25}},
    {"corner": {"process": "TT", "vdd": 0.63, "temp": 25}},
    {"corner": {"process": "TT", "vdd": 0.7, "temp": 125}},
    {"ngspice_version": "ngspice-45"},
    {"thresholds": {"input_rise": 0.4}},
    {"code_version": "measure-2"},
    {"analysis": {"tran": ["0.5p", "700p", "1p"], "spec": {"start": 1e-11}}},
    {"analysis": {"tran": ["0.5p", "701p", "0.5p"], "spec": {"start": 1e-11}}},
    {"analysis": {"tran": ["0.5p", "700p", "0.5p"], "spec": {"start": 2e-11}}},
])
def test_each_input_of_the_key_changes_it(tmp_path, change):
    root = write_kit(tmp_path)
    assert point_key(root, **change) != point_key(root)


def test_params_order_does_not_change_the_key(tmp_path):
    root = write_kit(tmp_path)
    assert point_key(root, params={"cload": "1f", "slew": "20p"}) == point_key(root)


def test_one_changed_byte_in_an_extra_file_changes_the_key(tmp_path):
    root = write_kit(tmp_path)
    osdi = root / "bsimcmg.osdi"
    before = point_key(root, files=(osdi,))
    osdi.write_bytes(b"\x7fELF\x00osdj")
    assert point_key(root, files=(osdi,)) != before
    assert point_key(root, files=(osdi,)) != point_key(root)


def test_a_change_in_the_deck_text_changes_the_key(tmp_path):
    root = write_kit(tmp_path)
    assert point_key(root, DECK.replace("X1 a b", "X1 a c")) != point_key(root)


# cache entries

K = "ab" + "0" * 62
FIGURES = {"rise_delay": 12.5, "rise_slew": 30.25}


def test_put_then_get_is_a_hit(tmp_path):
    cache = Cache(tmp_path)
    cache.put(K, FIGURES)
    assert cache.get(K) == FIGURES
    assert (cache.hits, cache.misses, cache.unreadable) == (1, 0, [])
    assert not list(tmp_path.rglob("*.tmp*"))


def test_absent_entry_is_a_miss_not_reported(tmp_path):
    cache = Cache(tmp_path)
    assert cache.get(K) is None
    assert (cache.hits, cache.misses, cache.unreadable) == (0, 1, [])


def test_put_replaces_an_entry(tmp_path):
    cache = Cache(tmp_path)
    cache.put(K, {"rise_delay": 1.0})
    cache.put(K, FIGURES)
    assert cache.get(K) == FIGURES


@pytest.mark.parametrize("entry", [
    b'{"key": "ab',                                                  # cut short
    b"\xff\xfe\x00garbage",                                          # not text
    b"",                                                             # empty
    json.dumps([K, FIGURES]).encode(),                               # a list
    json.dumps({"key": K}).encode(),                                 # no figures
    json.dumps({"key": K, "figures": [12.5, 30.25]}).encode(),       # figures not a table
    json.dumps({"key": "cd" + "0" * 62, "figures": FIGURES}).encode(),   # another key's entry
])
def test_corrupt_entry_is_a_reported_miss_and_put_repairs_it(tmp_path, entry):
    cache = Cache(tmp_path)
    cache.put(K, FIGURES)
    path = tmp_path / K[:2] / (K + ".json")
    path.write_bytes(entry)
    assert cache.get(K) is None
    assert (cache.hits, cache.misses) == (0, 1)
    assert len(cache.unreadable) == 1 and str(path) in cache.unreadable[0]
    cache.put(K, FIGURES)
    assert cache.get(K) == FIGURES
    assert (cache.hits, cache.misses, len(cache.unreadable)) == (1, 1, 1)


# figures against the point's fields
FIELDS = ("rise_delay", "rise_slew")


def planted(tmp_path, figures_json: str) -> Cache:
    """A cache whose entry under K holds the figures given as JSON text (so NaN and huge ints can be planted)."""
    path = tmp_path / K[:2] / (K + ".json")
    path.parent.mkdir(parents=True)
    path.write_text('{"figures": %s, "key": "%s"}' % (figures_json, K))
    return Cache(tmp_path)


def test_entry_with_every_field_and_finite_numbers_is_a_hit(tmp_path):
    cache = planted(tmp_path, '{"rise_delay": 12, "rise_slew": 30.25}')
    assert cache.get(K, fields=FIELDS) == {"rise_delay": 12, "rise_slew": 30.25}
    assert (cache.hits, cache.misses, cache.unreadable) == (1, 0, [])


@pytest.mark.parametrize("figures, words", [
    ('{"rise_delay": 12.5}', "lacks rise_slew"),                                 # a field missing
    ('{}', "lacks rise_delay, rise_slew"),
    ('{"rise_delay": "12.5", "rise_slew": 30.25}', 'rise_delay = "12.5"'),       # a string
    ('{"rise_delay": 12.5, "rise_slew": null}', "rise_slew = null"),            # None
    ('{"rise_delay": true, "rise_slew": 30.25}', "rise_delay = true"),           # a bool is no number
    ('{"rise_delay": NaN, "rise_slew": 30.25}', "rise_delay = NaN"),             # NaN
    ('{"rise_delay": 12.5, "rise_slew": -Infinity}', "rise_slew = -Infinity"),
    ('{"rise_delay": 12.5, "rise_slew": [30.25]}', "rise_slew = [30.25]"),
    ('{"rise_delay": 12.5, "rise_slew": 1%s}' % ("0" * 400), "rise_slew = 1000"),   # past the float range
])
def test_entry_missing_a_field_or_holding_a_non_number_is_a_reported_miss(tmp_path, figures, words):
    cache = planted(tmp_path, figures)
    assert cache.get(K, fields=FIELDS) is None
    assert (cache.hits, cache.misses) == (0, 1)
    assert len(cache.unreadable) == 1 and str(tmp_path / K[:2] / (K + ".json")) in cache.unreadable[0]
    assert words in cache.unreadable[0]
    cache.put(K, FIGURES)
    assert cache.get(K, fields=FIELDS) == FIGURES


def test_non_number_is_a_miss_even_when_no_fields_are_asked(tmp_path):
    cache = planted(tmp_path, '{"rise_delay": NaN}')
    assert cache.get(K) is None and len(cache.unreadable) == 1


def test_deeply_nested_entry_is_a_reported_miss(tmp_path):
    cache = planted(tmp_path, "[" * 100000 + "]" * 100000)
    assert cache.get(K, fields=FIELDS) is None and len(cache.unreadable) == 1


# writable cache folder
def test_writable_folder_is_made_and_left_clean(tmp_path):
    cache = Cache(tmp_path / "build" / "cache")
    cache.check_writable()
    assert cache.root.is_dir() and list(cache.root.iterdir()) == []


def test_folder_under_a_file_is_not_writable(tmp_path):
    (tmp_path / "afile").write_text("")
    cache = Cache(tmp_path / "afile" / "cache")
    with pytest.raises(CacheError, match="cache folder %s is not writable" % re.escape(str(cache.root))):
        cache.check_writable()


def test_read_only_folder_is_not_writable(tmp_path):
    locked = tmp_path / "locked"
    locked.mkdir(mode=0o500)
    try:
        try:
            (locked / "probe").write_text("")
        except PermissionError:
            pass
        else:
            pytest.skip("running as root: chmod 0o500 does not stop writing (a folder under a file is the case "
                        "that fails as root)")
        for root in (locked, locked / "cache"):
            with pytest.raises(CacheError, match=re.escape(str(root))):
                Cache(root).check_writable()
    finally:
        locked.chmod(0o700)
