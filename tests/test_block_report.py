"""Block report."""
from __future__ import annotations

import json
import shutil
import subprocess
import sys
from bisect import bisect_right
from pathlib import Path

import pytest

from ulox import block_report
from ulox.char.liberty import read_liberty, read_table, select_cell, text

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures" / "block_report"
LIBERTY = ROOT / "lib" / "ulox__ss_100C_1v60.lib"
VARIANTS = ("all", "kit", "kit_own")

# Hand sum of the all fixture's ss_100C_1v60 worst path, d[13] to parity. Each delay is the named
# table of the named arc of pin Y in lib/ulox__ss_100C_1v60.lib (cell_rise for an output edge ^,
# cell_fall for v), interpolated bilinearly by a scratch script at the stage's input slew (the Slew
# of the line above it in setup.rpt) and its load (the Cap of its own line, fF, over 1000 for the
# library's pF). The comment above each stage gives the two index_1 (slew) and two index_2 (load)
# points around it. setup.rpt does not name input pins, so the pins were read from the run's
# 6_final.v.
STAGES = [
    # instance, cell, pin, timing_sense, table, slew ns, load fF, delay ns
    # 0.02305-0.05313 ns, 0.00117-0.002736 pF
    ("in13", "ulox_inv_1", "A", "negative_unate", "cell_rise", 0.0403, 2.3252, 0.050863),
    # arc when !A, 0.02305-0.05313 ns, 0.002736-0.0064 pF
    ("l1_6", "ulox_xor2_tg_1", "B", "positive_unate", "cell_rise", 0.0406, 5.3236, 0.241796),
    # arc when !B, 0.1225-0.2823 ns, 0.002736-0.0064 pF
    ("l2_3", "ulox_xor2_aoi_1", "A", "positive_unate", "cell_rise", 0.2181, 5.4161, 0.338894),
    # arc when A, 0.1225-0.2823 ns, 0.002736-0.0064 pF
    ("l3_1", "ulox_xnor2_oai_1", "B", "positive_unate", "cell_rise", 0.1967, 4.5529, 0.260374),
    # arc when A, 0.1225-0.2823 ns, 0.00117-0.002736 pF
    ("l4_0", "ulox_xnor2_oai_1", "B", "positive_unate", "cell_rise", 0.1693, 2.5244, 0.234228),
    # 0.1225-0.2823 ns, 0.0064-0.01497 pF
    ("out0", "ulox_inv_1", "A", "negative_unate", "cell_fall", 0.1285, 10.7371, 0.167316),
]

# The wrong edge for l2_3: cell_fall of the same arc at the same slew and load
SWAPPED = ("l2_3", "ulox_xor2_aoi_1", "A", "positive_unate", "cell_fall", 0.2181, 5.4161, 0.317503)

# block/constraint.sdc
PERIOD_NS = 3.0
UNCERTAINTY_NS = 0.1
INPUT_DELAY_NS = 0.2
OUTPUT_DELAY_NS = 0.2
LATE_DERATE = 1.05

# Wire delays are left out of the hand sum
HAND_SUM_NS = 0.010


@pytest.fixture
def signoff(tmp_path: Path) -> Path:
    folder = tmp_path / "signoff"
    shutil.copytree(FIXTURES, folder)
    return folder


def run(signoff: Path, capsys, variants=VARIANTS) -> tuple[int, str, Path]:
    out = signoff.parent / "reports" / "block.md"
    code = block_report.main([*variants, "--signoff", str(signoff), "--out", str(out)])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    return code, captured.err, out


def assert_fails(signoff: Path, capsys, *words: str, variants=VARIANTS) -> None:
    code, err, out = run(signoff, capsys, variants)
    assert code == 1
    assert not out.parent.exists(), f"{out.parent} was written"
    for word in words:
        assert word in err


def edit_report(signoff: Path, variant: str, change) -> None:
    path = signoff / f"block-{variant}" / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report, indent=2))


def setup_rpt(signoff: Path, variant: str, corner: str) -> Path:
    return signoff / f"block-{variant}" / "timing" / "func" / corner / "setup.rpt"


def set_slack(signoff: Path, variant: str, corner: str, slack: float) -> None:
    path = setup_rpt(signoff, variant, corner)
    lines = [f"{slack:40.4f}   slack (MET)" if line.endswith("slack (MET)") else line
             for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")

    def change(report):
        report["figures"][f"setup_slack_func_{corner}_ns"] = slack
        report["figures"]["setup_slack_ns"] = min(
            value for key, value in report["figures"].items() if key.startswith("setup_slack_func_"))
    edit_report(signoff, variant, change)


# Clean runs

def test_clean_fixtures_give_the_page(tmp_path):
    print("running python -m ulox.block_report all kit kit_own on the fixtures")
    out = tmp_path / "block.md"
    result = subprocess.run([sys.executable, "-m", "ulox.block_report", "all", "kit", "kit_own",
                             "--signoff", str(FIXTURES), "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert "block-all OPEN" in result.stdout and f"wrote {out}" in result.stdout
    page = out.read_text()
    lines = page.splitlines()
    assert "`make report`" in lines[0] and "ulox/block_report.py" in lines[0]
    assert "signoff 1.6c on commit" in lines[1]
    assert "kit_own 9a6fc1bba863 (OPEN), kit 9a6fc1bba863 (OPEN), all 0ee91f019295 (OPEN)" in lines[1]
    assert "3.0 ns virtual clock" in page

    # Check the table rows, the reference first and the kit run beside it
    own = "| kit_own (reference) | 0.977 | 1.535 | 1.790 | ss_100C_1v60 | 307.8 (18.86 x 16.32) | 216.5 | 32 | 215.8 | 0.312 |"
    kit = "| kit (kit's Liberty) | 0.748 | 1.570 | 1.923 | ss_100C_1v60 | 307.8 (18.86 x 16.32) | 216.5 | 32 | 215.8 | 0.322 |"
    all_ = "| all | 1.121 | 1.603 | 1.839 | ss_100C_1v60 | 306.5 (18.4 x 16.66) | 181.7 | 32 | 201.4 | 0.211 |"
    assert own in lines and kit in lines and all_ in lines
    assert lines.index(own) < lines.index(kit) < lines.index(all_)

    # Check the rows against kit_own: arrivals 1.5785 and 1.7227 ns at ss, 1.0974 and 1.1647 ns at tt,
    # 0.8606 and 0.9103 ns at ff in the setup.rpt of all and kit_own, whose quotients are 0.916,
    # 0.942 and 0.945
    assert "| all | ss_100C_1v60 | 1.579 | 1.121 | 0.92x | 1.723 | 0.977 | 0.748 |" in lines
    assert "| all | tt_025C_1v80 | 1.097 | 1.603 | 0.94x | 1.165 | 1.535 | 1.570 |" in lines
    assert "| all | ff_n40C_1v95 | 0.861 | 1.839 | 0.95x | 0.910 | 1.790 | 1.923 |" in lines
    assert not any(line.startswith(("| kit |", "| kit_own |")) for line in lines)

    # Check which Liberty timed each run
    assert "| kit_own (reference) | `build/kitlib/sky130_fd_sc_hd_ulox__CORNER.lib` |" in lines
    assert "| kit (kit's Liberty) | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__CORNER.lib` |" in lines
    assert "| all | `lib/ulox__CORNER.lib`, `build/kitlib/sky130_fd_sc_hd_ulox__CORNER.lib` |" in lines

    # Check two worst paths
    assert ("| ss_100C_1v60 | `d[13]` | in13 (ulox_inv_1), l1_6 (ulox_xor2_tg_1), l2_3 (ulox_xor2_aoi_1), "
            "l3_1 (ulox_xnor2_oai_1), l4_0 (ulox_xnor2_oai_1), out0 (ulox_inv_1) | `parity` | 1.1215 |") in lines
    assert ("| ff_n40C_1v95 | `d[6]` | input13 (sky130_fd_sc_hd__buf_2), _21_ (sky130_fd_sc_hd__xor2_1), "
            "_23_ (sky130_fd_sc_hd__xnor2_1), _27_ (sky130_fd_sc_hd__xnor2_1), _28_ (sky130_fd_sc_hd__xnor2_1), "
            "output17 (sky130_fd_sc_hd__buf_2) | `parity` | 1.9232 |") in lines

    # Check the cell counts
    for variant in ("kit_own (reference)", "kit (kit's Liberty)"):
        assert (f"| {variant} | 17 sky130_fd_sc_hd__buf_2, 14 sky130_fd_sc_hd__xnor2_1, "
                "1 sky130_fd_sc_hd__xor2_1 |") in lines
    assert "| all | 17 ulox_inv_1, 5 ulox_xnor2_oai_1, 5 ulox_xor2_aoi_1, 5 ulox_xor2_tg_1 |" in lines


# Worst picked

@pytest.mark.parametrize("worse_first", [True, False])
def test_least_slack_path_of_a_report_is_picked(signoff, capsys, worse_first):
    print(f"two paths in the all ss_100C_1v60 setup.rpt, the worse {'first' if worse_first else 'last'}")
    worse = setup_rpt(signoff, "all", "ss_100C_1v60").read_text()
    better = setup_rpt(signoff, "all", "tt_025C_1v80").read_text()
    both = worse + better if worse_first else better + worse
    setup_rpt(signoff, "all", "ss_100C_1v60").write_text(both)
    assert len(block_report.read_paths(setup_rpt(signoff, "all", "ss_100C_1v60"))) == 2

    code, _, out = run(signoff, capsys)
    assert code == 0
    assert "| ss_100C_1v60 | `d[13]` | in13 (ulox_inv_1), " in out.read_text()
    assert "| `parity` | 1.1215 |" in out.read_text()


@pytest.mark.parametrize("corner", ["ss_100C_1v60", "ff_n40C_1v95"])
def test_worst_corner_is_picked(signoff, capsys, corner):
    print(f"all's slack at {corner} set to 0.5 ns, below every other corner")
    set_slack(signoff, "all", corner, 0.5)
    run_all = block_report.read_run(signoff, "all")
    assert block_report.worst_corner(run_all) == corner
    assert run_all.figures["setup_slack_ns"] == 0.5

    code, _, out = run(signoff, capsys)
    assert code == 0
    row = next(line for line in out.read_text().splitlines() if line.startswith("| all |"))
    assert row.split(" | ")[4] == corner


# Inputs that must fail

def test_no_variant_fails(signoff, capsys):
    print("no variant given")
    assert_fails(signoff, capsys, "no variant", variants=())


def test_missing_report_fails(signoff, capsys):
    print("kit's report.json removed")
    (signoff / "block-kit" / "report.json").unlink()
    assert_fails(signoff, capsys, "block-kit", "report.json", "cannot read")


def test_garbled_report_fails(signoff, capsys):
    print("kit's report.json cut short")
    path = signoff / "block-kit" / "report.json"
    path.write_text(path.read_text()[:5000])
    assert_fails(signoff, capsys, "block-kit", "report.json", "not JSON")


@pytest.mark.parametrize("key", ["wire_length_um", "period_ns"])
def test_missing_figure_fails(signoff, capsys, key):
    print(f"figure {key} removed from all's report.json")
    edit_report(signoff, "all", lambda report: report["figures"].pop(key))
    assert_fails(signoff, capsys, "block-all", "report.json", key)


def test_missing_key_fails(signoff, capsys):
    print("inputs removed from kit's report.json")
    edit_report(signoff, "kit", lambda report: report.pop("inputs"))
    assert_fails(signoff, capsys, "block-kit", "report.json", "no inputs")


@pytest.mark.parametrize("verdict", ["FAIL", "PARTIAL", "ERROR"])
def test_run_that_did_not_sign_off_fails(signoff, capsys, verdict):
    print(f"all's verdict set to {verdict}")
    edit_report(signoff, "all", lambda report: report.update(verdict=verdict))
    assert_fails(signoff, capsys, "block-all", "report.json", f"verdict {verdict}", "did not sign off whole")


def test_missing_setup_report_fails(signoff, capsys):
    print("kit's tt_025C_1v80 setup.rpt removed")
    setup_rpt(signoff, "kit", "tt_025C_1v80").unlink()
    assert_fails(signoff, capsys, "block-kit", "tt_025C_1v80/setup.rpt")


def test_setup_report_without_path_fails(signoff, capsys):
    print("kit's ff_n40C_1v95 setup.rpt holds no path")
    setup_rpt(signoff, "kit", "ff_n40C_1v95").write_text("No paths found.\n")
    assert_fails(signoff, capsys, "block-kit", "ff_n40C_1v95/setup.rpt", "no path")


def test_garbled_slack_line_fails(signoff, capsys):
    print("a letter in the slack of all's ss_100C_1v60 setup.rpt")
    path = setup_rpt(signoff, "all", "ss_100C_1v60")
    path.write_text(path.read_text().replace("1.1215   slack", "1.12l5   slack"))
    assert_fails(signoff, capsys, "block-all", "ss_100C_1v60/setup.rpt", "cannot parse slack line")


def test_garbled_cell_line_fails(signoff, capsys):
    print("the Cap column cut from the l2_3 line of all's ss_100C_1v60 setup.rpt")
    path = setup_rpt(signoff, "all", "ss_100C_1v60")
    line = "     1    5.4161    0.1967    0.3559    0.8832 ^ l2_3/Y (ulox_xor2_aoi_1)"
    assert line in path.read_text()
    path.write_text(path.read_text().replace(line, line.replace("    5.4161", "")))
    assert_fails(signoff, capsys, "block-all", "ss_100C_1v60/setup.rpt", "cannot read", "l2_3/Y")


def test_corners_that_differ_fail(signoff, capsys):
    print("the ff_n40C_1v95 corner removed from kit's run")
    edit_report(signoff, "kit", lambda report: report["figures"].pop("setup_slack_func_ff_n40C_1v95_ns"))
    shutil.rmtree(setup_rpt(signoff, "kit", "ff_n40C_1v95").parent)
    assert_fails(signoff, capsys, "block-kit_own", "block-kit ", "corners")


@pytest.mark.parametrize("slack, passes", [
    (1.121469 + 0.001, False),
    (1.121469 - 0.001, False),
    (1.121469 + 0.00004, True),
    (1.121469 - 0.00004, True),
    (1.1215 + 0.00011, False),
    (1.1215 - 0.00009, True),
])
def test_slack_cross_check(signoff, capsys, slack, passes):
    print(f"all's ss_100C_1v60 slack in report.json set to {slack:.6f} ns against 1.1215 in setup.rpt")

    def change(report):
        report["figures"]["setup_slack_func_ss_100C_1v60_ns"] = slack
        report["figures"]["setup_slack_ns"] = slack
    edit_report(signoff, "all", change)
    if passes:
        code, _, out = run(signoff, capsys)
        assert code == 0 and out.exists()
    else:
        assert_fails(signoff, capsys, "block-all", "1.1215", f"{slack:.6f}")


def test_worst_slack_cross_check(signoff, capsys):
    print("all's setup_slack_ns moved 1 ps from the least of its setup.rpt slacks")
    edit_report(signoff, "all", lambda report: report["figures"].update(setup_slack_ns=1.122469))
    assert_fails(signoff, capsys, "block-all", "setup_slack_ns", "1.1215", "1.122469")


def test_variant_given_twice_fails(signoff, capsys):
    print("kit given twice")
    assert_fails(signoff, capsys, "given twice", "kit", variants=("kit", "all", "kit"))


def test_run_of_another_variant_fails(signoff, capsys):
    print("all's report.json named block-aoi")
    edit_report(signoff, "all", lambda report: report.update(name="block-aoi"))
    assert_fails(signoff, capsys, "block-all", "block-aoi")


def test_periods_that_differ_fail(signoff, capsys):
    print("kit's period_ns set to 2.5")
    edit_report(signoff, "kit", lambda report: report["figures"].update(period_ns=2.5))
    assert_fails(signoff, capsys, "block-kit", "period_ns")


@pytest.mark.parametrize("variants, missing", [(("all", "kit"), "kit_own"), (("all", "kit_own"), "kit"),
                                               (("all",), "kit_own or kit")])
def test_reference_or_kit_run_missing_fails(signoff, capsys, variants, missing):
    print(f"variants {', '.join(variants)}: no {missing}")
    assert_fails(signoff, capsys, f"no {missing} among the variants", variants=variants)


def test_kit_own_of_another_layout_fails(signoff, capsys):
    print("the sha256 of kit_own's 6_final.odb changed in its report.json")

    def change(report):
        (name,) = [name for name in report["inputs"] if name.endswith("6_final.odb")]
        report["inputs"][name] = "0" * 64
    edit_report(signoff, "kit_own", change)
    assert_fails(signoff, capsys, "block-kit_own times layout 000000000000", "block-kit is layout 9a6fc1bba863")


def sta_tcl(signoff: Path, variant: str, corner: str) -> Path:
    return signoff / f"block-{variant}" / "timing" / "func" / corner / "sta.tcl"


def test_kit_own_timed_with_the_kit_liberty_fails(signoff, capsys):
    print("kit_own's sta.tcl of every corner copied from the kit run")
    for corner in ("ss_100C_1v60", "tt_025C_1v80", "ff_n40C_1v95"):
        shutil.copy(sta_tcl(signoff, "kit", corner), sta_tcl(signoff, "kit_own", corner))
    assert_fails(signoff, capsys, "block-kit_own and block-kit were timed with the same Liberty")


def test_missing_sta_script_fails(signoff, capsys):
    print("all's tt_025C_1v80 sta.tcl removed")
    sta_tcl(signoff, "all", "tt_025C_1v80").unlink()
    assert_fails(signoff, capsys, "tt_025C_1v80/sta.tcl", "cannot read")


@pytest.mark.parametrize("line, copies", [("set ::so::libs", 0), ("set ::so::libs", 2), ("set ::so::root", 0)])
def test_garbled_sta_script_fails(signoff, capsys, line, copies):
    print(f"the {line} line of kit_own's ff_n40C_1v95 sta.tcl kept {copies} times")
    path = sta_tcl(signoff, "kit_own", "ff_n40C_1v95")
    lines = path.read_text().splitlines()
    (found,) = [text for text in lines if text.startswith(line + " ")]
    at = lines.index(found)
    path.write_text("\n".join(lines[:at] + [found] * copies + lines[at + 1:]) + "\n")
    assert_fails(signoff, capsys, "ff_n40C_1v95/sta.tcl", "where one of each is expected")


def test_liberty_paths_are_shown_from_their_root(tmp_path, monkeypatch):
    print("one Liberty under the project's root, one under $PDK_ROOT and one elsewhere")
    monkeypatch.setenv("PDK_ROOT", "/nokit/pdk")
    path = tmp_path / "sta.tcl"
    path.write_text('set ::so::libs [list "/p/lib/ulox__ss_100C_1v60.lib" '
                    '"/nokit/pdk/sky130A/x/kit__ss_100C_1v60.lib" "/elsewhere/ss_100C_1v60.lib"]\n'
                    'set ::so::root "/p"\n')
    assert block_report.corner_liberty(path, "ss_100C_1v60") == [
        "lib/ulox__CORNER.lib", "$PDK_ROOT/sky130A/x/kit__CORNER.lib", "/elsewhere/CORNER.lib"]


def edit_netlist(signoff: Path, variant: str, old: str, new: str) -> None:
    path = signoff / f"block-{variant}" / "layout" / "final.v"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_kit_cell_in_a_ulox_variant_fails(signoff, capsys):
    print("all's in0 made a sky130_fd_sc_hd__inv_1")
    edit_netlist(signoff, "all", "ulox_inv_1 in0", "sky130_fd_sc_hd__inv_1 in0")
    assert_fails(signoff, capsys, "block-all", "kit cells", "sky130_fd_sc_hd__inv_1")


def test_missing_netlist_fails(signoff, capsys):
    print("all's layout/final.v removed")
    (signoff / "block-all" / "layout" / "final.v").unlink()
    assert_fails(signoff, capsys, "block-all", "final.v")


def test_netlist_count_unlike_the_placement_fails(signoff, capsys):
    print("all's final.v with an instance in16 added")
    edit_netlist(signoff, "all", " ulox_inv_1 in0 (", " ulox_inv_1 in16 (.A(d[0]), .Y());\n ulox_inv_1 in0 (")
    assert_fails(signoff, capsys, "block-all", "placed_cells")


def test_garbled_netlist_fails(signoff, capsys):
    print("all's final.v with the parenthesis of in0 left out")
    edit_netlist(signoff, "all", " ulox_inv_1 in0 (", " ulox_inv_1 in0 ")
    assert_fails(signoff, capsys, "block-all", "final.v")


# Hand sum

def hand_slack(driver_delay_ns: float, delays_ns: list[float]) -> float:
    arrival = INPUT_DELAY_NS + driver_delay_ns + sum(LATE_DERATE * delay for delay in delays_ns)
    return PERIOD_NS - UNCERTAINTY_NS - OUTPUT_DELAY_NS - arrival


def test_hand_sum_gives_the_ss_slack():
    path = block_report.worst_path(setup_rpt(FIXTURES, "all", "ss_100C_1v60"))

    # Check the stages against the fixture
    assert [stage.instance for stage in path.stages] == [stage[0] for stage in STAGES]
    slews = [path.start_slew_ns] + [stage.slew_ns for stage in path.stages[:-1]]
    for found, slew, (instance, cell, _, _, table, slew_ns, load_ff, _) in zip(path.stages, slews, STAGES):
        assert (found.cell, found.edge, slew, found.cap_ff) == \
            (cell, "^" if table == "cell_rise" else "v", slew_ns, load_ff), instance

    slack = hand_slack(path.driver_delay_ns, [stage[-1] for stage in STAGES])
    print(f"hand sum {slack:.4f} ns, setup.rpt {path.slack_ns:.4f} ns")
    assert abs(slack - path.slack_ns) <= HAND_SUM_NS

    # Swap the edge of one stage
    delays = [SWAPPED[-1] if stage[0] == SWAPPED[0] else stage[-1] for stage in STAGES]
    swapped = hand_slack(path.driver_delay_ns, delays)
    print(f"with {SWAPPED[0]} read from {SWAPPED[4]}: {swapped:.4f} ns, "
          f"{abs(swapped - path.slack_ns) * 1000:.1f} ps off")
    assert abs(swapped - path.slack_ns) > HAND_SUM_NS


def interpolate(index_1, index_2, values, x: float, y: float) -> float:
    def bracket(index, point):
        low = min(max(bisect_right(index, point) - 1, 0), len(index) - 2)
        return low, (point - index[low]) / (index[low + 1] - index[low])
    i, u = bracket(index_1, x)
    j, v = bracket(index_2, y)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def test_hand_sum_delays_match_the_liberty():
    print(f"reading the hand sum's tables from {LIBERTY.name}")
    library = read_liberty(LIBERTY)
    for instance, cell, pin, sense, table, slew_ns, load_ff, delay_ns in [*STAGES, SWAPPED]:
        output = [group for group in select_cell(library, cell).get_groups("pin") if text(group.args[0]) == "Y"]
        arcs = [group for group in output[0].get_groups("timing")
                if text(group["related_pin"]) == pin and str(group["timing_sense"]) == sense]
        assert len(arcs) == 1, f"{cell} {pin} {sense}"
        found = read_table(arcs[0], table)
        value = interpolate(found.index_1, found.index_2, found.values, slew_ns, load_ff / 1000)
        print(f"  {instance} {cell} {pin} {table}: {value:.6f} ns, literal {delay_ns}")
        assert abs(value - delay_ns) <= 0.0005


def test_tree_state_leaves_out_the_generated_pages(tmp_path, monkeypatch):
    print("a scratch repository: a changed page of reports/ keeps the tree clean, any other change does not")
    def git(*args: str) -> None:
        subprocess.run(["git", "-c", "user.name=ulox", "-c", "user.email=ulox@localhost", *args],
                       cwd=tmp_path, check=True, capture_output=True)

    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "ranking.md").write_text("first\n")
    (tmp_path / "Makefile").write_text("all:\n")
    git("init", "-q")
    git("add", "-A")
    git("commit", "-q", "-m", "scratch")
    monkeypatch.setattr(block_report, "ROOT", tmp_path)
    assert "uncommitted" not in block_report.tree_state()
    (tmp_path / "reports" / "ranking.md").write_text("second\n")
    assert "uncommitted" not in block_report.tree_state()
    (tmp_path / "Makefile").write_text("all: test\n")
    assert block_report.tree_state().endswith("with uncommitted changes")
