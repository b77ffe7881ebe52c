# Cells of the study
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

from ulox.char import kit, logic
from ulox.char.kit import kit_folder
from ulox.char.library import lef_area
from ulox.platform import KIT_LIBERTY, KIT_PREFIX

CONFIG = Path("signoff/ulox.toml")
BENCH = "study"
KIT_LEF = "lef/sky130_fd_sc_hd.lef"


class StudyError(ValueError):
    pass


@dataclass(frozen=True)
class StudyCell:
    name: str
    inputs: tuple[str, ...]
    output: str
    function: logic.Expr
    kit: bool

    def level(self, state: dict[str, int]) -> int:
        """The output's level in an input state."""
        return logic.evaluate(self.function, state)

    def truth(self) -> tuple[int, ...]:
        """The output in every input state, the first input the most significant."""
        return tuple(self.level(state) for state in logic.states(list(self.inputs)))


def bench_cells(config: Path = CONFIG) -> list[str]:
    """The cells of the [[bench]] `study` in the library's configuration, in its order."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{config}: {error}") from error
    benches = [bench for bench in data.get("bench", []) if bench.get("name") == BENCH]
    if len(benches) != 1:
        raise StudyError(f"{config}: {len(benches)} [[bench]] named {BENCH}, where one is expected")
    cells = benches[0].get("cell")
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise StudyError(f"{config}: the {BENCH} bench's cell is not a list of cell names")
    if len(set(cells)) != len(cells):
        raise StudyError(f"{config}: the {BENCH} bench names a cell twice")
    return list(cells)


def kit_function(cell: str, liberty: Path) -> tuple[str, logic.Expr]:
    """The output pin and function of a kit cell, from the kit's Liberty."""
    try:
        return kit.kit_function(cell, liberty)
    except kit.KitError as error:
        raise StudyError(str(error)) from error


def study_cell(name: str, root: Path = Path(".")) -> StudyCell:
    """One cell of the study, with its inputs in name order."""
    if name.startswith(KIT_PREFIX):
        output, function = kit_function(name, kit_folder() / KIT_LIBERTY)
        kit = True
    else:
        path = Path(root) / "cells" / name / f"{name}.v"
        try:
            functions = logic.verilog_functions(path)
        except OSError as error:
            raise StudyError(f"{path}: cannot read ({error.strerror})") from None
        if len(functions) != 1:
            raise StudyError(f"{path}: {len(functions)} assign lines, where one is expected")
        ((output, function),) = functions.items()
        kit = False
    inputs = tuple(sorted(logic.names(function)))
    if len(inputs) != 2:
        raise StudyError(f"{name}: {output} reads {', '.join(inputs) or 'no input'}; the study takes "
                         "two-input cells")
    cell = StudyCell(name, inputs, output, function, kit)
    if len(set(cell.truth())) != 2 or any(
            cell.level({**state, pin: 0}) == cell.level({**state, pin: 1})
            for pin in inputs for state in logic.states(list(inputs))):
        raise StudyError(f"{name}: {output} = {logic.liberty_text(function)} is not an XOR2 or XNOR2")
    return cell


def study_cells(config: Path = CONFIG, root: Path = Path(".")) -> list[StudyCell]:
    return [study_cell(name, root) for name in bench_cells(config)]


def cell_area(cell: StudyCell, root: Path = Path(".")) -> float:
    """Area in um2 from the LEF SIZE of the cell."""
    if not cell.kit:
        try:
            return lef_area(Path(root) / "cells" / cell.name / f"{cell.name}.lef")
        except (OSError, ValueError) as error:
            raise StudyError(f"{cell.name}: {error}") from error
    try:
        return kit.kit_area(cell.name, kit_folder() / KIT_LEF)
    except kit.KitError as error:
        raise StudyError(str(error)) from error


def peer(cell: StudyCell, cells: list[StudyCell]) -> StudyCell | None:
    """The kit cell of the same function, for a Ulox cell; None for a kit cell."""
    if cell.kit:
        return None
    found = [other for other in cells if other.kit and other.inputs == cell.inputs
             and other.truth() == cell.truth()]
    if len(found) != 1:
        raise StudyError(f"{cell.name}: {len(found)} kit cells of the same function in the study, "
                         "where one is expected")
    return found[0]
