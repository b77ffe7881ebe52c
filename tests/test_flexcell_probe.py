"""The flexcell probe's reading of signoff's report, and its tables."""
from __future__ import annotations

import json
import sys
from pathlib import Path

import pytest

from ulox.study import flexcell_probe as fp

CASES = Path(__file__).parent / "cases" / "flexcell_probe"

TEMPLATE_480 = fp.Canvas(height_nm=2380, rail_nm=480, well_edge_nm=1070, nmos_min_w_nm=420,
                         pmos_min_w_nm=895, grid_nm=460)
STOCK = fp.Canvas(height_nm=5600, rail_nm=950, well_edge_nm=2700, nmos_min_w_nm=840,
                  pmos_min_w_nm=840, grid_nm=760)
INV = fp.Trial("inv_x1", TEMPLATE_480, "plan's rail", fp.Outcome(True, width_nm=1380))
NAND = fp.Trial("nand2_x1", TEMPLATE_480, "plan's rail", fp.Outcome(True, width_nm=1840))
XOR = fp.Trial("xor2_x0", STOCK, "control", fp.Outcome(True, width_nm=3800))
XOR_238 = fp.Trial("xor2_x0", TEMPLATE_480, "plan's rail",
                   fp.Outcome(False, error="ValueError: Not enough height for fitting one row"))
KEYS = [INV.key, NAND.key, XOR.key]

INV_ROW = [INV.key, "inv_x1", "licon.1 2", "poly.7 8", "10"]
NAND_ROW = [NAND.key, "nand2_x1", "li.3 1, licon.1 7", "diff/tap.3 4", "12"]
XOR_ROW = [XOR.key, "xor2_x0", "none", "none", "0"]


def two_cells() -> dict:
    return fp.read_report(CASES / "report_two_cells.json")


def test_trial_keys_are_the_report_names():
    assert KEYS == ["inv_x1__h2380_r480_w1070_n420_p895", "nand2_x1__h2380_r480_w1070_n420_p895",
                    "xor2_x0__h5600_r950_w2700_n840_p840"]


def test_unequal_counts_are_read_per_rule_and_words():
    drc = fp.parse_drc(two_cells(), KEYS)
    assert drc[INV.key] == {
        ("KLayout", "licon.1"): {"licon.1 : licon should be rectangle": 2},
        ("Magic", "poly.7"): {"N-Diffusion overhang of nFET < 0.25um (poly.7)": 3,
                              "P-Diffusion overhang of pmos < 0.25um (poly.7)": 5},
    }
    assert drc[NAND.key][("KLayout", "licon.1")] == {"licon.1 : licon should be rectangle": 7}
    assert drc[NAND.key][("Magic", "diff/tap.3")] == {"Diffusion spacing < 0.27um (diff/tap.3)": 4}
    assert drc[XOR.key] == {}
    assert [fp.total(drc[k]) for k in KEYS] == [10, 12, 0]


@pytest.mark.parametrize("reverse", [False, True], ids=["report order", "reversed items"])
def test_table_does_not_follow_the_report_order(reverse):
    report = two_cells()
    if reverse:
        report["checks"]["drc"]["items"].reverse()
    drc = fp.parse_drc(report, KEYS)
    assert fp.drc_summary_rows([INV, NAND, XOR, XOR_238], drc) == [INV_ROW, NAND_ROW, XOR_ROW]
    assert fp.drc_summary_rows([NAND, XOR_238, XOR, INV], drc) == [NAND_ROW, XOR_ROW, INV_ROW]
    legend = fp.rule_legend_rows(drc)
    assert legend == [
        ["KLayout", "li.3", "li.3 : min. li spacing outside or crossing areaid:ce : 0.17um", "1"],
        ["KLayout", "licon.1", "licon.1 : licon should be rectangle", "2"],
        ["Magic", "diff/tap.3", "Diffusion spacing < 0.27um (diff/tap.3)", "1"],
        ["Magic", "poly.7", "N-Diffusion overhang of nFET < 0.25um (poly.7)", "1"],
        ["Magic", "poly.7", "P-Diffusion overhang of pmos < 0.25um (poly.7)", "1"],
    ]


def test_rules_sort_by_number_not_text():
    keys = [("Magic", "licon.14"), ("Magic", "licon.5a"), ("KLayout", "nwell.2a"),
            ("Magic", "licon.2"), ("KLayout", "li.3")]
    assert sorted(keys, key=fp.rule_sort_key) == [
        ("KLayout", "li.3"), ("KLayout", "nwell.2a"), ("Magic", "licon.2"),
        ("Magic", "licon.5a"), ("Magic", "licon.14")]


def test_missing_report_fails(tmp_path):
    with pytest.raises(fp.ProbeError, match="no signoff report"):
        fp.read_report(tmp_path / "report.json")


def test_garbled_report_fails():
    with pytest.raises(fp.ProbeError, match="not JSON"):
        fp.read_report(CASES / "report_garbled.json")


def test_report_without_drc_fails():
    with pytest.raises(fp.ProbeError, match="no drc check"):
        fp.parse_drc(fp.read_report(CASES / "report_no_drc.json"), KEYS)


def test_unreadable_item_fails():
    with pytest.raises(fp.ProbeError):
        fp.parse_drc(fp.read_report(CASES / "report_drc_error.json"), [INV.key])


def test_drc_that_did_not_finish_fails():
    report = two_cells()
    report["checks"]["drc"]["status"] = "error"
    with pytest.raises(fp.ProbeError, match="did not run to a result"):
        fp.parse_drc(report, KEYS)


def test_cell_missing_from_report_fails():
    extra = fp.Trial("and21nor_x1", TEMPLATE_480, "plan's rail").key
    with pytest.raises(fp.ProbeError, match="has no drc item"):
        fp.parse_drc(two_cells(), KEYS + [extra])


def test_item_of_an_unasked_cell_fails():
    with pytest.raises(fp.ProbeError, match="no cell the probe asked for"):
        fp.parse_drc(two_cells(), [INV.key, NAND.key])


def stand_in(tmp_path: Path, code: str) -> list[str]:
    """A signoff stand-in: a Python script that gets `run CONFIG --only drc` as arguments."""
    script = tmp_path / "signoff_stand_in.py"
    script.write_text(code)
    return [sys.executable, str(script)]


def test_run_without_report_fails(tmp_path):
    report = tmp_path / "build" / "signoff" / "flexcell_probe" / "report.json"
    report.parent.mkdir(parents=True)
    report.write_text((CASES / "report_two_cells.json").read_text())  # a stale report
    command = stand_in(tmp_path, "import sys; sys.exit(0)\n")
    with pytest.raises(fp.ProbeError, match="no signoff report"):
        fp.run_signoff(tmp_path / "probe.toml", report, command, tmp_path)


def test_run_that_exits_with_an_error_fails(tmp_path):
    report = tmp_path / "report.json"
    code = (f"import shutil, sys; shutil.copy({str(CASES / 'report_two_cells.json')!r}, "
            f"{str(report)!r}); print('SIGNOFF ERROR'); sys.exit(2)\n")
    with pytest.raises(fp.ProbeError, match="exited 2"):
        fp.run_signoff(tmp_path / "probe.toml", report, stand_in(tmp_path, code), tmp_path)


def test_run_that_fails_drc_is_read(tmp_path):
    report = tmp_path / "report.json"
    code = (f"import shutil, sys\nassert sys.argv[1:] == ['run', 'probe.toml', '--only', 'drc']\n"
            f"shutil.copy({str(CASES / 'report_two_cells.json')!r}, {str(report)!r}); sys.exit(1)\n")
    data, _, argv = fp.run_signoff(tmp_path / "probe.toml", report, stand_in(tmp_path, code),
                                   tmp_path)
    assert argv[-4:] == ["run", "probe.toml", "--only", "drc"]
    assert fp.parse_drc(data, KEYS)[INV.key][("KLayout", "licon.1")] == {
        "licon.1 : licon should be rectangle": 2}


def fake_probe(tmp_path: Path, monkeypatch, report_case: str, exit_status: int) -> Path:
    """main on one generated inv_x1 trial and the small sweeps, with a signoff stand-in that
    writes a copy of report_case. Returns the page's path."""
    for name, path in (("ROOT", tmp_path), ("GDS_DIR", tmp_path / "build" / "flexcell_probe" / "gds"),
                       ("CONFIG_PATH", tmp_path / "build" / "flexcell_probe" / "probe.toml"),
                       ("RESULTS_PATH", tmp_path / "build" / "flexcell_probe" / "results.json")):
        monkeypatch.setattr(fp, name, path)
    monkeypatch.setattr(fp, "sweep_window", lambda base: SWEEP)
    monkeypatch.setattr(fp, "sweep_xor", lambda base, stock: XOR_SWEEP)
    monkeypatch.setattr(fp, "plan_trials", lambda *a: [fp.Trial("inv_x1", TEMPLATE_480, "test")])

    def fake_run(trials, gds_dir):
        for t in trials:
            t.outcome = fp.Outcome(True, width_nm=1380)
    monkeypatch.setattr(fp, "run_trials", fake_run)
    report = fp.report_path(fp.SIGNOFF_NAME, tmp_path)
    code = "import sys\n"
    if report_case:
        code = (f"import os, shutil, sys\nos.makedirs({str(report.parent)!r}, exist_ok=True)\n"
                f"shutil.copy({str(CASES / report_case)!r}, {str(report)!r})\n")
    code += f"sys.exit({exit_status})\n"
    doc = tmp_path / "doc" / "flexcell-probe.md"
    status = fp.main(["--doc", str(doc)], signoff_command=stand_in(tmp_path, code))
    print(f"main with {report_case or 'no report'}: status {status}")
    return doc if status == 0 else None


def test_main_returns_1_and_writes_no_page_when_signoff_leaves_no_report(tmp_path, monkeypatch):
    assert fake_probe(tmp_path, monkeypatch, "", 0) is None
    assert not (tmp_path / "doc" / "flexcell-probe.md").exists()
    config = (tmp_path / "build" / "flexcell_probe" / "probe.toml").read_text()
    assert 'kind = "cells"' in config and 'kit = "sky130"' in config
    assert json.dumps(INV.key) in config


def test_main_writes_a_clean_page_from_a_clean_report(tmp_path, monkeypatch):
    doc = fake_probe(tmp_path, monkeypatch, "report_clean.json", 0)
    text = doc.read_text()
    assert "(signoff 1.6c, verdict PARTIAL," in text
    assert "generated, DRC clean" in text


def test_main_returns_1_when_the_report_has_no_verdict(tmp_path, monkeypatch):
    assert fake_probe(tmp_path, monkeypatch, "report_no_verdict.json", 1) is None
    assert not (tmp_path / "doc" / "flexcell-probe.md").exists()


# ---------------------------------------------------------------------------------------------
# Verdict and version

@pytest.mark.parametrize("case, verdict", [("report_clean.json", "PARTIAL"),
                                           ("report_two_cells.json", "FAIL")])
def test_verdict_is_read(case, verdict):
    assert fp.run_verdict(fp.read_report(CASES / case)) == verdict
    assert fp.signoff_version(fp.read_report(CASES / case)) == "1.6c"


def test_missing_verdict_fails():
    with pytest.raises(fp.ProbeError, match="no verdict"):
        fp.run_verdict(fp.read_report(CASES / "report_no_verdict.json"))


def test_missing_version_fails():
    with pytest.raises(fp.ProbeError, match="no version"):
        fp.signoff_version(fp.read_report(CASES / "report_no_version.json"))


@pytest.mark.parametrize("case", ["report_clean_verdict_fail.json",
                                  "report_dirty_verdict_partial.json"])
def test_verdict_that_does_not_follow_from_drc_fails(case):
    report = fp.read_report(CASES / case)
    fp.parse_drc(report, [INV.key])
    with pytest.raises(fp.ProbeError, match="does not follow"):
        fp.run_verdict(report)


def test_verdict_of_a_report_without_drc_fails():
    with pytest.raises(fp.ProbeError, match="did not run to a result"):
        fp.run_verdict(fp.read_report(CASES / "report_no_drc.json"))


@pytest.mark.parametrize("case, words", [
    ("report_fail_status_clean_item.json", "no cell has a failing item"),
    ("report_pass_status_dirty_item.json", "some cell has a failing item")])
def test_drc_status_that_disagrees_with_its_items_fails(case, words):
    with pytest.raises(fp.ProbeError, match=words):
        fp.parse_drc(fp.read_report(CASES / case), [INV.key])


# ---------------------------------------------------------------------------------------------
# A trial absent from the run or from the report never reads as clean

SWEEP = fp.Sweep(rails_nm=[240, 480], edges_nm=[1030, 1070],
                 ok={"inv_x1": {240: [1030, 1070], 480: [1070]}},
                 errors={"inv_x1": {"ValueError: no room": 1}})
XOR_SWEEP = fp.XorSweep(heights_nm=[2380, 2720], width_sets={"template": (420, 895)},
                        rails_nm=[240], tried={"template": {2380: 5, 2720: 5}},
                        ok={"template": {2380: [], 2720: [(240, 1360)]}},
                        errors={"template": {"ValueError: Not enough height for fitting one row": 5}})


def render(trials, drc) -> str:
    base, sources = fp.template_canvas()
    info = fp.RunInfo(date="-", wall_s=1.0, signoff_s=1.0, signoff_argv=["signoff"],
                      signoff_version="1.6c", report=CASES / "report_clean.json",
                      report_sha256="0" * 64, verdict="PARTIAL", versions={})
    return fp.render(base, sources, STOCK, trials, SWEEP, XOR_SWEEP, drc, info)


def findings(trials, drc) -> list[str]:
    base, _ = fp.template_canvas()
    return fp.findings(base, STOCK, trials, SWEEP, XOR_SWEEP, drc)


def summary(trials, drc):
    return fp.drc_summary_rows(trials, drc)


def generated(trials, drc):
    return fp.generated(trials)


def test_clean_trial_reads_clean_from_its_pass_item():
    drc = fp.parse_drc(fp.read_report(CASES / "report_clean.json"), [INV.key])
    assert drc == {INV.key: {}}
    assert "| generated, DRC clean |" in render([INV], drc)
    assert "1 of 1 DRC trials generated. 1 of those is DRC clean." in findings([INV], drc)
    assert summary([INV], drc) == [[INV.key, "inv_x1", "none", "none", "0"]]


def test_dirty_trial_does_not_read_clean():
    drc = fp.parse_drc(two_cells(), KEYS)
    assert "generated, DRC clean" not in render([INV], drc)
    assert "1 of 1 DRC trials generated. 0 of those are DRC clean." in findings([INV], drc)


@pytest.mark.parametrize("reader", [render, findings, summary])
def test_generated_trial_without_drc_result_fails(reader):
    drc = fp.parse_drc(fp.read_report(CASES / "report_clean.json"), [INV.key])
    with pytest.raises(fp.ProbeError, match="has no DRC result"):
        reader([INV, NAND], drc)


@pytest.mark.parametrize("reader", [render, findings, summary, generated])
def test_trial_that_was_not_run_fails(reader):
    drc = fp.parse_drc(fp.read_report(CASES / "report_clean.json"), [INV.key])
    never_run = fp.Trial("nand2_x1", TEMPLATE_480, "plan's rail")
    with pytest.raises(fp.ProbeError, match="was not run"):
        reader([INV, never_run], drc)
