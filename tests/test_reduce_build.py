"""reduce/build.py and `wirereduce reduce`: a model is written only when every check passed."""
import json
import shutil
from pathlib import Path

import pytest

from wirereduce import cli
from wirereduce.nets.case import CaseFilesError, file_sha256
from wirereduce.reduce import build
from wirereduce.reduce.passivity import PassivityResult

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def ht1(tmp_path):
    case = tmp_path / "ht1"
    shutil.copytree(CASES / "ht1", case)
    shutil.rmtree(case / "models", ignore_errors=True)
    return case


def test_reduce_writes_a_checked_model(ht1, capsys):
    assert cli.main(["reduce", str(ht1), "--order", "1"]) == 0
    out = capsys.readouterr().out
    sp, js = ht1 / "models" / "prima_q1.sp", ht1 / "models" / "prima_q1.json"
    assert sp.is_file() and js.is_file() and "wrote %s" % sp in out
    figs = json.loads(js.read_text())
    assert figs["k"] == 5 and figs["p"] == 5 and figs["n"] == 20 and not figs["unreduced"]
    assert figs["passivity"]["passed"] and figs["total_cap_rel"] <= 1e-6
    assert figs["realization_check"]                     # the ngspice .op/.ac comparison ran
    assert ".subckt clk_prima_q1 drv__GCLK s0__CLK s1__CLK s2__CLK s3__CLK" in sp.read_text()


def test_a_model_that_fails_theorem_1_is_not_written_and_an_old_file_goes(ht1, monkeypatch, capsys):
    assert cli.main(["reduce", str(ht1), "--order", "1"]) == 0
    from wirereduce.reduce import hier, passivity  # noqa: F401
    # hier takes check_passivity by name when it is first imported, so it is imported before the patch
    monkeypatch.setattr(passivity, "check_passivity",
                        lambda m: PassivityResult(False, {}, ["least eigenvalue of C~ -3e-10 below -1e-10 x 1"]))
    assert cli.main(["reduce", str(ht1), "--order", "1"]) == 1
    err = capsys.readouterr().err
    assert "not written: ModelCheckError: Theorem 1 check failed: least eigenvalue of C~" in err
    assert not (ht1 / "models" / "prima_q1.sp").exists() and not (ht1 / "models" / "prima_q1.json").exists()


def test_a_total_capacitance_just_past_the_limit_is_not_written(ht1, monkeypatch):
    from wirereduce.reduce.model import ReducedModel
    total = build.read_spef(ht1 / "net.spef").total_cap_ff()
    for rel, written in ((0.5e-6, True), (2e-6, False)):
        monkeypatch.setattr(ReducedModel, "total_cap_ff", lambda self, rel=rel: total * (1 + rel))
        oc = build.build_model(ht1, "prima", 1)
        assert (not oc.failed) == written, oc.failed
        if not written:
            assert "total capacitance" in oc.failed and "above 1e-06" in oc.failed


def test_reduce_input_errors_exit_2(tmp_path, capsys):
    assert cli.main(["reduce", str(tmp_path), "--order", "1"]) == 2
    assert "no net.spef" in capsys.readouterr().err
    assert cli.main(["reduce", str(tmp_path), "--order", "0"]) == 2
    assert "--order: must be at least 1" in capsys.readouterr().err
    (tmp_path / "net.spef").write_text("*SPEF \"IEEE 1481-1998\"\n*D_NET x 1\n")
    (tmp_path / "net.sp").write_text("* nothing\n")
    (tmp_path / "net.json").write_text(json.dumps({"files": {n: file_sha256(tmp_path / n)
                                                             for n in ("net.sp", "net.spef")}}))
    assert cli.main(["reduce", str(tmp_path), "--order", "1"]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "net.spef" in err[0]
    with pytest.raises(ValueError, match="unknown method"):
        build.build_model(tmp_path, "awe", 1)


def test_prima_q1_on_the_rlc_mesh_is_refused_for_its_singular_gxx(tmp_path):
    # a weakness of PRIMA at q = 1 on mesh2 (congruence keeps passivity, not the rank of G~_xx): the model is
    # refused with its reason, not written with a pole at s = 0
    case = tmp_path / "mesh2"
    shutil.copytree(CASES / "mesh2", case)
    oc = build.build_model(case, "prima", 1)
    assert "G~_xx is singular" in oc.failed and oc.figures["gxx_condition"] > 1e12
    assert not (case / "models" / "prima_q1.sp").exists()
    oc = build.build_model(case, "prima", 2)
    assert not oc.failed and oc.figures["gxx_condition"] < 1e12


def test_the_condition_limit_just_past_and_just_inside(ht1, monkeypatch):
    import numpy as np
    for cond, written in ((0.5e12, True), (2e12, False)):
        monkeypatch.setattr(np.linalg, "cond", lambda a, cond=cond: cond)
        oc = build.build_model(ht1, "prima", 1)
        assert (not oc.failed) == written, oc.failed


# case files against net.json
@pytest.mark.parametrize("name", ["net.sp", "net.spef"])
def test_reduce_refuses_a_case_file_that_differs_from_net_json(ht1, capsys, name):
    (ht1 / name).write_bytes((ht1 / name).read_bytes().replace(b"\n", b"\r\n", 1))
    assert cli.main(["reduce", str(ht1), "--order", "1"]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("wirereduce: %s has sha256 " % (ht1 / name)), err
    assert "write the case again" in err[0] and not (ht1 / "models").exists()


@pytest.mark.parametrize("files", [None, "net.sp only", {"net.sp": "x", "net.spef": "y"}, []])
def test_reduce_refuses_a_net_json_without_the_hashes(ht1, capsys, files):
    info = json.loads((ht1 / "net.json").read_text())
    if files is None:
        del info["files"]
    elif files == "net.sp only":
        info["files"] = {"net.sp": file_sha256(ht1 / "net.sp")}
    else:
        info["files"] = files
    (ht1 / "net.json").write_text(json.dumps(info))
    with pytest.raises(CaseFilesError, match="records no sha256 of net.s.*write the case again"):
        build.build_model(ht1, "prima", 1)
    assert cli.main(["reduce", str(ht1), "--order", "1"]) == 2
    assert len(capsys.readouterr().err.strip().splitlines()) == 1


def test_the_committed_case_files_are_the_ones_their_net_json_records():
    import wirereduce.nets.grid as grid_mod
    from wirereduce.nets.case import HASHED, check_case_files
    found = sorted(CASES.glob("*/net.json"))
    assert {p.parent.name for p in found} >= {"br1", "br2", "br3", "br4", "ht1", "ht2", "ht3", "ht4", "mesh2", "grid6"}
    for info in found:
        names = grid_mod.HASHED if json.loads(info.read_text()).get("kind") == "grid" else HASHED
        assert set(check_case_files(info.parent, names)) == {"net.json"} | set(names)
