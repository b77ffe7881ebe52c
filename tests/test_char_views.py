# Committed Liberty and Verilog views against each other
import re
from pathlib import Path

import pytest

from ulox.char import model
from ulox.char.liberty import read_liberty, read_table, select_cell, text
from ulox.build import typical_liberty
from ulox.char.library import lef_area, library_corners

CELLS = ["ulox_inv_1", "ulox_tap", "ulox_xor2_tg_1", "ulox_xor2_aoi_1", "ulox_xnor2_oai_1"]
CORNERS = library_corners()
LIBS = [Path("lib") / f"ulox__{corner.name}.lib" for corner in CORNERS]
TYPICAL = Path("lib/ulox__tt_027C_1v80.lib")
PATH = re.compile(r"^\s*(?:if \((?P<cond>[^)]*)\) )?\((?P<pin>\w+) (?P<sign>[+-])=> (?P<out>\w+)\) = "
                  r"\((?P<rise>[\d.e+-]+), (?P<fall>[\d.e+-]+)\);", re.M)


def specify_paths(cell):
    source = (Path("cells") / cell / f"{cell}.v").read_text()
    return [match.groupdict() for match in PATH.finditer(source)]


def test_four_corners_have_liberty():
    assert [path.name for path in LIBS] == ["ulox__tt_027C_1v80.lib", "ulox__ss_100C_1v60.lib",
                                            "ulox__tt_025C_1v80.lib", "ulox__ff_n40C_1v95.lib"]


@pytest.mark.parametrize("path", LIBS, ids=lambda path: path.name)
def test_every_corner_has_a_committed_liberty(path):
    library = read_liberty(path)
    print(f"{path}: {len(library.get_groups('cell'))} cells")
    assert sorted(text(cell.args[0]) for cell in library.get_groups("cell")) == sorted(CELLS)


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_conditions_are_those_of_the_corner(corner):
    library = read_liberty(Path("lib") / f"ulox__{corner.name}.lib")
    (conditions,) = library.get_groups("operating_conditions")
    print(f"{corner.name}: {float(library['nom_voltage'])} V, {float(library['nom_temperature'])} C")
    assert text(conditions.args[0]) == text(library["default_operating_conditions"]) == corner.name
    assert float(library["nom_voltage"]) == float(conditions["voltage"]) == corner.vdd
    assert float(library["nom_temperature"]) == float(conditions["temperature"]) == corner.temp


@pytest.mark.parametrize("path", LIBS, ids=lambda path: path.name)
def test_area_and_max_capacitance(path):
    library = read_liberty(path)
    for cell in CELLS:
        group = select_cell(library, cell)
        assert float(group["area"]) == pytest.approx(lef_area(Path("cells") / cell / f"{cell}.lef"))
        for pin in group.get_groups("pin"):
            if text(pin["direction"]) == "output":
                assert float(pin["max_capacitance"]) == max(model.loads_pf(1))


def test_specify_comes_from_the_locked_tt_liberty():
    # The configuration adds tt_025C_1v80, and the specify delays stay with the locked tt_027C_1v80
    assert typical_liberty(Path("lib")) == TYPICAL


def test_inverter_specify_is_the_stated_tt_entry():
    paths = specify_paths("ulox_inv_1")
    assert len(paths) == 1
    (path,) = paths
    timing = select_cell(read_liberty(TYPICAL), "ulox_inv_1").get_groups("pin")
    (output,) = [pin for pin in timing if text(pin["direction"]) == "output"]
    (group,) = output.get_groups("timing")
    rise = read_table(group, "cell_rise").values[model.SPECIFY_SLEW_ENTRY][model.SPECIFY_LOAD_ENTRY]
    fall = read_table(group, "cell_fall").values[model.SPECIFY_SLEW_ENTRY][model.SPECIFY_LOAD_ENTRY]
    print(f"ulox_inv_1 specify: rise {path['rise']} ns, fall {path['fall']} ns")
    assert (path["pin"], path["sign"], path["out"]) == ("A", "-", "Y")
    assert float(path["rise"]) == pytest.approx(rise, rel=1e-5)
    assert float(path["fall"]) == pytest.approx(fall, rel=1e-5)
    assert rise != fall


def test_tap_has_no_specify():
    assert specify_paths("ulox_tap") == []
