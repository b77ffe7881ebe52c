"""The flexcell probe's own reading of signoff's report and its tables (not signoff, not flexcell).

Drives: ulox.layout.flexcell_probe's read_report, parse_drc, drc_summary_rows, rule_legend_rows,
run_signoff and main, on the report.json files in tests/cases/flexcell_probe/ and on stand-in
signoff commands (small Python one-liners) that write a report or write none.
Measures: the per-rule counts and the table rows; that a missing, garbled or incomplete report,
and a signoff that exits with an error, raise ProbeError or make main return 1.
Window: one report file or one stand-in run a case; main's sweeps are replaced by a single trial.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import pytest

from ulox.layout import flexcell_probe as fp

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


def test_main_returns_1_and_writes_no_page_when_signoff_leaves_no_report(tmp_path, monkeypatch):
    monkeypatch.setattr(fp, "ROOT", tmp_path)
    monkeypatch.setattr(fp, "GDS_DIR", tmp_path / "build" / "flexcell_probe" / "gds")
    monkeypatch.setattr(fp, "CONFIG_PATH", tmp_path / "build" / "flexcell_probe" / "probe.toml")
    monkeypatch.setattr(fp, "RESULTS_PATH", tmp_path / "build" / "flexcell_probe" / "results.json")
    monkeypatch.setattr(fp, "sweep_window", lambda base: None)
    monkeypatch.setattr(fp, "sweep_xor", lambda base, stock: None)
    monkeypatch.setattr(fp, "plan_trials", lambda *a: [fp.Trial("inv_x1", TEMPLATE_480, "test")])

    def fake_run(trials, gds_dir):
        for t in trials:
            t.outcome = fp.Outcome(True, width_nm=1380)
    monkeypatch.setattr(fp, "run_trials", fake_run)
    doc = tmp_path / "docs" / "flexcell-probe.md"
    status = fp.main(["--doc", str(doc)], signoff_command=stand_in(tmp_path, "pass\n"))
    assert status == 1
    assert not doc.exists()
    config = (tmp_path / "build" / "flexcell_probe" / "probe.toml").read_text()
    assert 'kind = "cells"' in config and 'kit = "sky130"' in config
    assert json.dumps(INV.key) in config
