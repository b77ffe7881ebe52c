# Cell functions and their arcs
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from pathlib import Path


class LogicError(ValueError):
    pass


# Expression tree: a name, a constant, or an operator with its operands
@dataclass(frozen=True)
class Expr:
    op: str                         # name, const, not, and, or, xor
    args: tuple = ()
    name: str = ""
    value: int = 0


_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<const>1'b[01]|[01])|(?P<op>[!~&|^()*+']))")


def _tokens(text: str) -> list[str]:
    tokens, pos = [], 0
    text = text.strip()
    while pos < len(text):
        match = _TOKEN.match(text, pos)
        if not match or match.end() == pos:
            raise LogicError(f"cannot read {text[pos:]!r} in {text!r}")
        tokens.append(match.group(match.lastgroup))
        pos = match.end()
        while pos < len(text) and text[pos].isspace():
            pos += 1
    return tokens


def parse(text: str) -> Expr:
    """Reads a Verilog (~ & | ^) or Liberty (! & | ^ * +) Boolean expression."""
    tokens = _tokens(text)
    if not tokens:
        raise LogicError("empty expression")
    pos = 0

    def peek():
        return tokens[pos] if pos < len(tokens) else None

    def take(expected=None):
        nonlocal pos
        token = peek()
        if token is None or (expected and token != expected):
            raise LogicError(f"expected {expected or 'an operand'} in {text!r}")
        pos += 1
        return token

    def operand():
        token = take()
        if token in ("!", "~"):
            return Expr("not", (operand(),))
        if token == "(":
            inner = or_expr()
            take(")")
            return inner
        if token in ("1'b0", "0"):
            return Expr("const", value=0)
        if token in ("1'b1", "1"):
            return Expr("const", value=1)
        if re.fullmatch(r"[A-Za-z_]\w*", token):
            return Expr("name", name=token)
        raise LogicError(f"unexpected {token!r} in {text!r}")

    def binary(next_level, ops, kind):
        def level():
            left = next_level()
            while peek() in ops:
                take()
                left = Expr(kind, (left, next_level()))
            return left
        return level

    and_expr = binary(operand, ("&", "*"), "and")
    xor_expr = binary(and_expr, ("^",), "xor")
    or_expr = binary(xor_expr, ("|", "+"), "or")
    tree = or_expr()
    if pos != len(tokens):
        raise LogicError(f"unexpected {tokens[pos]!r} in {text!r}")
    return tree


def evaluate(expr: Expr, levels: dict[str, int]) -> int:
    if expr.op == "name":
        if expr.name not in levels:
            raise LogicError(f"no level for {expr.name}")
        return levels[expr.name]
    if expr.op == "const":
        return expr.value
    values = [evaluate(arg, levels) for arg in expr.args]
    if expr.op == "not":
        return 1 - values[0]
    if expr.op == "and":
        return values[0] & values[1]
    if expr.op == "or":
        return values[0] | values[1]
    return values[0] ^ values[1]


def names(expr: Expr) -> set[str]:
    if expr.op == "name":
        return {expr.name}
    return set().union(*(names(arg) for arg in expr.args)) if expr.args else set()


def liberty_text(expr: Expr) -> str:
    """The expression in Liberty syntax, fully bracketed."""
    if expr.op == "name":
        return expr.name
    if expr.op == "const":
        return str(expr.value)
    if expr.op == "not":
        return f"(!{liberty_text(expr.args[0])})"
    symbol = {"and": "&", "or": "|", "xor": "^"}[expr.op]
    return f"({liberty_text(expr.args[0])}{symbol}{liberty_text(expr.args[1])})"


# Read `assign Y = EXPR;` lines of a cell's Verilog model
_ASSIGN = re.compile(r"^\s*assign\s+([A-Za-z_]\w*)\s*=\s*([^;]+);", re.M)


def verilog_functions(path: Path) -> dict[str, Expr]:
    text = Path(path).read_text()
    found = {name: parse(expr) for name, expr in _ASSIGN.findall(text)}
    return found


def function_argument(text: str) -> tuple[str, Expr]:
    """Reads OUT=EXPR as the command line gives it."""
    if "=" not in text:
        raise LogicError(f"function {text!r} is not of the form OUT=EXPR")
    output, expr = text.split("=", 1)
    output = output.strip()
    if not re.fullmatch(r"[A-Za-z_]\w*", output):
        raise LogicError(f"bad output name {output!r}")
    return output, parse(expr)


def states(inputs: list[str]) -> list[dict[str, int]]:
    """Every input vector, the first input the most significant."""
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def when_text(state: dict[str, int]) -> str:
    """Liberty condition of one state, as !A&B."""
    return "&".join(name if level else f"!{name}" for name, level in state.items())


def sdf_text(state: dict[str, int]) -> str:
    return " && ".join(f"{name} == 1'b{level}" for name, level in state.items())


@dataclass
class ArcGroup:
    """The side states of one input in which the output follows it with one sense."""
    output: str
    related_pin: str
    sense: str                      # positive_unate or negative_unate
    states: list[dict[str, int]]

    @property
    def when(self) -> str | None:
        texts = [when_text(state) for state in self.states if state]
        if not texts:
            return None
        if len(texts) == 1:
            return texts[0]
        return " | ".join(f"({text})" for text in texts)

    @property
    def sdf_cond(self) -> str | None:
        texts = [sdf_text(state) for state in self.states if state]
        if not texts:
            return None
        if len(texts) == 1:
            return texts[0]
        return " || ".join(f"({text})" for text in texts)


def arc_groups(output: str, expr: Expr, inputs: list[str]) -> list[ArcGroup]:
    """Arc groups of one output, input by input, positive sense first."""
    unknown = names(expr) - set(inputs)
    if unknown:
        raise LogicError(f"{output} reads {', '.join(sorted(unknown))}, which are not inputs")
    groups = []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        by_sense: dict[str, list[dict[str, int]]] = {"positive_unate": [], "negative_unate": []}
        for side in states(others):
            low = evaluate(expr, {**side, pin: 0})
            high = evaluate(expr, {**side, pin: 1})
            if low == high:
                continue
            sense = "positive_unate" if high else "negative_unate"
            by_sense[sense].append(side)
        for sense, covered in by_sense.items():
            if covered:
                groups.append(ArcGroup(output, pin, sense, covered))
    return groups
