"""Register check of a final netlist."""
from __future__ import annotations

import argparse
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from ulox.char import liberty as liberty_files

# Liberty groups that hold state
STATE_GROUPS = ("ff", "latch", "ff_bank", "latch_bank", "statetable")
PIN_GROUPS = ("pin", "bus", "bundle")
# LEF classes of taps, fillers and end caps, which some libraries give no Liberty cell
PHYSICAL_CLASSES = (("CORE", "WELLTAP"), ("CORE", "SPACER"), ("ENDCAP",))

NET_DECLARATIONS = {"input", "output", "inout", "wire", "tri", "supply0", "supply1"}
KEYWORDS = NET_DECLARATIONS | {"module", "endmodule", "assign"}


class CheckError(Exception):
    """An input that the check cannot read."""


@dataclass
class LibertyCell:
    name: str
    source: Path
    state: list[str] = field(default_factory=list)


@dataclass
class Instance:
    cell: str
    name: str
    module: str
    line: int


@dataclass
class Netlist:
    path: Path
    modules: list[str] = field(default_factory=list)
    instances: list[Instance] = field(default_factory=list)


@dataclass
class Result:
    netlist: Netlist
    counts: Counter
    notes: dict[str, str]
    failures: list[str]

    @property
    def passed(self) -> bool:
        return not self.failures


def _read(path: Path, what: str) -> str:
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such {what} file")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot read the {what} file ({error})") from None


def _line_text(text: str, line: int) -> str:
    lines = text.splitlines()
    return lines[line - 1].strip() if 0 < line <= len(lines) else ""


# Liberty

def _state_of(group) -> list[str]:
    found = []
    for child in group.groups:
        if child.group_name in STATE_GROUPS:
            found.append(f"{child.group_name} group")
        elif child.group_name in PIN_GROUPS:
            clock = child.get("clock")
            if clock is not None and liberty_files.text(clock).lower() == "true":
                names = ",".join(liberty_files.text(arg) for arg in child.args)
                found.append(f"{child.group_name} {names} with clock : true")
        found.extend(_state_of(child))
    return found


def read_liberty(path: Path) -> dict[str, LibertyCell]:
    """Every cell of one Liberty file, with what makes it sequential."""
    path = Path(path)
    _read(path, "Liberty")
    try:
        library = liberty_files.read_liberty(path)
        cells = {}
        for group in library.get_groups("cell"):
            if len(group.args) != 1:
                raise CheckError(f"{path}: cell group without one name")
            name = liberty_files.text(group.args[0])
            cells[name] = LibertyCell(name, path, _state_of(group))
    except liberty_files.LibertyError as error:
        raise CheckError(f"cannot parse Liberty: {error}") from None
    if not cells:
        raise CheckError(f"{path}: Liberty file holds no cell")
    return cells


def merge_liberty(paths: list[Path]) -> dict[str, LibertyCell]:
    """The cells of several Liberty files. A cell is sequential when any file says so."""
    merged: dict[str, LibertyCell] = {}
    for path in paths:
        for name, cell in read_liberty(path).items():
            if name not in merged or (cell.state and not merged[name].state):
                merged[name] = cell
    return merged


# LEF

def read_lef_classes(path: Path) -> dict[str, tuple[str, ...]]:
    """The CLASS of every MACRO of one LEF file."""
    path = Path(path)
    text = _read(path, "LEF")
    classes = {}
    macro, macro_line = None, 0
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "MACRO":
            if macro is not None or len(words) != 2:
                raise CheckError(f"{path}:{number}: cannot parse LEF line: {raw.strip()}")
            macro, macro_line = words[1], number
        elif macro is not None and words == ["END", macro]:
            classes.setdefault(macro, ())
            macro = None
        elif macro is not None and words[0] == "CLASS" and macro not in classes:
            if words[-1] != ";" or len(words) < 3:
                raise CheckError(f"{path}:{number}: cannot parse LEF line: {raw.strip()}")
            classes[macro] = tuple(words[1:-1])
    if macro is not None:
        raise CheckError(f"{path}:{macro_line}: MACRO {macro} is not closed by END {macro}")
    if not classes:
        raise CheckError(f"{path}: LEF file holds no MACRO")
    return classes


def merge_lef(paths: list[Path]) -> dict[str, tuple[tuple[str, ...], Path]]:
    """The CLASS of every MACRO of several LEF files, which must agree."""
    merged = {}
    for path in paths:
        for name, macro_class in read_lef_classes(path).items():
            if name in merged and merged[name][0] != macro_class:
                first_class, first = merged[name]
                raise CheckError(f"MACRO {name} is CLASS {' '.join(first_class)} in {first} and "
                                 f"CLASS {' '.join(macro_class)} in {path}")
            merged.setdefault(name, (macro_class, Path(path)))
    return merged


# Netlist

VERILOG_TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]{}.,;:=])
  | (?P<bad>.)
""", re.S | re.X)


class _Tokens:
    def __init__(self, text: str, path: Path):
        self.text = text
        self.path = path
        self.items = []
        line = 1
        for match in VERILOG_TOKEN.finditer(text):
            kind = match.lastgroup
            value = match.group()
            if kind == "bad":
                raise self.error(line)
            if kind not in ("space", "comment"):
                self.items.append((kind, value, line))
            line += value.count("\n")
        self.position = 0

    def error(self, line: int) -> CheckError:
        return CheckError(f"{self.path}:{line}: cannot parse netlist line: "
                          f"{_line_text(self.text, line)}")

    def peek(self) -> tuple[str, str, int] | None:
        return self.items[self.position] if self.position < len(self.items) else None

    def at(self, value: str) -> bool:
        token = self.peek()
        return token is not None and token[1] == value

    def take(self, *expected: str) -> tuple[str, str, int]:
        token = self.peek()
        if token is None:
            last = self.items[-1][2] if self.items else 1
            raise CheckError(f"{self.path}:{last}: netlist ends inside a statement")
        if expected and token[1] not in expected:
            raise self.error(token[2])
        self.position += 1
        return token

    def identifier(self) -> tuple[str, int]:
        kind, value, line = self.take()
        if kind == "escaped":
            return value[1:], line
        if kind != "name" or value in KEYWORDS:
            raise self.error(line)
        return value, line


def _expression(tokens: _Tokens) -> None:
    if tokens.at("{"):
        tokens.take("{")
        _expression(tokens)
        while tokens.at(","):
            tokens.take(",")
            _expression(tokens)
        tokens.take("}")
        return
    if tokens.peek() is not None and tokens.peek()[0] == "number":
        tokens.take()
        return
    tokens.identifier()
    if tokens.at("["):
        _range(tokens, allow_single=True)


def _range(tokens: _Tokens, allow_single: bool = False) -> None:
    tokens.take("[")
    if tokens.take()[0] != "number":
        raise tokens.error(tokens.items[tokens.position - 1][2])
    if allow_single and tokens.at("]"):
        tokens.take("]")
        return
    tokens.take(":")
    if tokens.take()[0] != "number":
        raise tokens.error(tokens.items[tokens.position - 1][2])
    tokens.take("]")


def _instance(tokens: _Tokens, cell: str, module: str, line: int) -> Instance:
    name, _ = tokens.identifier()
    tokens.take("(")
    if not tokens.at(")"):
        while True:
            tokens.take(".")
            tokens.identifier()
            tokens.take("(")
            if not tokens.at(")"):
                _expression(tokens)
            tokens.take(")")
            if tokens.at(","):
                tokens.take(",")
                continue
            break
    tokens.take(")")
    tokens.take(";")
    return Instance(cell, name, module, line)


def _module(tokens: _Tokens, netlist: Netlist) -> None:
    _, _, start = tokens.take("module")
    name, _ = tokens.identifier()
    if tokens.at("("):
        tokens.take("(")
        if not tokens.at(")"):
            tokens.identifier()
            while tokens.at(","):
                tokens.take(",")
                tokens.identifier()
        tokens.take(")")
    tokens.take(";")
    netlist.modules.append(name)

    while True:
        token = tokens.peek()
        if token is None:
            raise CheckError(f"{netlist.path}:{start}: module {name} is not closed by endmodule")
        kind, value, line = token

        if value == "endmodule":
            tokens.take()
            return

        # input, output and wire declarations
        if kind == "name" and value in NET_DECLARATIONS:
            tokens.take()
            if tokens.at("["):
                _range(tokens)
            tokens.identifier()
            while tokens.at(","):
                tokens.take(",")
                tokens.identifier()
            tokens.take(";")
            continue

        # assign statements
        if value == "assign":
            tokens.take()
            _expression(tokens)
            tokens.take("=")
            _expression(tokens)
            tokens.take(";")
            continue

        # cell or module instances
        cell, line = tokens.identifier()
        netlist.instances.append(_instance(tokens, cell, name, line))


def read_netlist(path: Path) -> Netlist:
    """Modules and instances of a structural Verilog netlist."""
    path = Path(path)
    tokens = _Tokens(_read(path, "netlist"), path)
    netlist = Netlist(path)
    while tokens.peek() is not None:
        _module(tokens, netlist)
    if not netlist.modules:
        raise CheckError(f"{path}: netlist holds no module")
    return netlist


# Check

def _physical(macro_class: tuple[str, ...]) -> bool:
    return any(macro_class[:len(kind)] == kind for kind in PHYSICAL_CLASSES)


def check(netlist_path: Path, liberty: dict[str, LibertyCell],
          lef: dict[str, tuple[tuple[str, ...], Path]]) -> Result:
    """Counts the cells of a netlist and judges each instance."""
    netlist = read_netlist(netlist_path)
    modules = set(netlist.modules)
    cells = [i for i in netlist.instances if i.cell not in modules]
    if not cells:
        raise CheckError(f"{netlist.path}: netlist holds no instance of a cell")
    counts = Counter(i.cell for i in cells)

    # judge each cell once
    notes, faults = {}, {}
    for name in sorted(counts):
        if name in liberty:
            state = liberty[name].state
            if state:
                notes[name] = f"sequential: {state[0]} in {liberty[name].source.name}"
                faults[name] = f"sequential cell {name} ({state[0]})"
        elif name in lef:
            macro_class, source = lef[name]
            words = " ".join(macro_class) or "not given"
            notes[name] = f"no Liberty cell, CLASS {words} in {source.name}"
            if not _physical(macro_class):
                faults[name] = (f"cell {name}, which no Liberty file holds, and whose CLASS in "
                                f"{source.name} is {words}, not a tap, filler or end cap")
        else:
            notes[name] = "in no Liberty file"
            faults[name] = f"cell {name}, which no Liberty or LEF file holds"

    # name every instance of a faulty cell
    failures = [f"{netlist.path}:{i.line}: instance {i.name} is of {faults[i.cell]}"
                for i in cells if i.cell in faults]
    return Result(netlist, counts, notes, failures)


def report(result: Result) -> list[str]:
    netlist = result.netlist
    total = sum(result.counts.values())
    lines = [f"registers: {netlist.path}: {total} instances of {len(result.counts)} cells in "
             f"module{'s' if len(netlist.modules) > 1 else ''} {', '.join(netlist.modules)}"]
    width = len(str(max(result.counts.values())))
    for name in sorted(result.counts):
        note = f"  ({result.notes[name]})" if name in result.notes else ""
        lines.append(f"  {result.counts[name]:>{width}} {name}{note}")
    lines.extend(f"registers: {failure}" for failure in result.failures)
    if result.passed:
        lines.append(f"registers: PASS, no sequential cell among {total} instances")
    else:
        lines.append(f"registers: FAIL, {len(result.failures)} of {total} instances are of "
                     f"sequential or unknown cells")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m ulox.registers",
        description="Fails when a structural netlist holds an instance of a sequential cell.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--liberty", type=Path, action="append", required=True)
    parser.add_argument("--lef", type=Path, action="append", default=[])
    args = parser.parse_args(argv)

    try:
        liberty = merge_liberty(args.liberty)
        lef = merge_lef(args.lef)
        result = check(args.netlist, liberty, lef)
    except CheckError as error:
        print(f"registers: ERROR, {error}")
        return 2
    for line in report(result):
        print(line)
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
