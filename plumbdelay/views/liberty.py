# ------------------------------------------------------------------------------
# liberty.py   Liberty reader for the project's own files
# ------------------------------------------------------------------------------
"""Groups, simple and complex attributes of a Liberty file, as written by
plumbdelay.characterise, read through liberty-parser. Defines are not read."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import ExceptionWithLineNum, LibertyParserError, parse_liberty
from liberty.tokenized import UnexpectedEndOfFile, UnexpectedToken
from liberty.types import ArithExpression, EscapedString

# A simple attribute whose value is one of these has lost its value
PUNCTUATION = {"(", ")", "{", "}", ":", ";", ","}


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind: str, name: str | None = None) -> list["Group"]:
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.args[:1] == [name])]

    def one(self, kind: str, name: str | None = None) -> "Group":
        found = self.find(kind, name)
        label = f"{kind} ({name})" if name else kind
        if len(found) != 1:
            raise LibertyError(f"{self.kind} ({', '.join(self.args)}) holds {len(found)} groups {label}, not one")
        return found[0]

    def value(self, key: str) -> str:
        if key not in self.attributes:
            raise LibertyError(f"{self.kind} ({', '.join(self.args)}) has no {key}")
        return self.attributes[key]


# ------------------------------------------------------------------------------
# Parse
# ------------------------------------------------------------------------------

# The file is parsed inside an outer group of this name, so that a statement
# beside the library reaches the checks below. liberty-parser alone fails on a
# stray attribute with an IndexError from its own stack.
OUTER = "plumb_liberty_file"
UNBALANCED = "garbled Liberty, its braces do not balance or its last statement is cut short"


def plain(value) -> str:
    if isinstance(value, (EscapedString, ArithExpression)):
        return str(value.value)
    return str(value)


def convert(parsed) -> Group:
    label = f"{parsed.group_name} ({', '.join(plain(arg) for arg in parsed.args)})"
    group = Group(kind=parsed.group_name, args=[plain(arg) for arg in parsed.args])
    for attribute in parsed.attributes:
        name = attribute.name
        complex_attribute = isinstance(attribute.value, list)
        if name in group.attributes and not (complex_attribute and isinstance(group.attributes[name], list)):
            raise LibertyError(f"{label} gives {name} twice")
        if complex_attribute:
            group.attributes.setdefault(name, []).append([plain(item) for item in attribute.value])
            continue
        value = plain(attribute.value)
        if value in PUNCTUATION:
            raise LibertyError(f"{label}: attribute {name} has no value")
        group.attributes[name] = value
    group.groups = [convert(child) for child in parsed.groups]
    return group


def garbled(error: ExceptionWithLineNum, lines: int) -> str:
    # The outer group's first line shifts the lexer's count from zero-based to
    # the file's own line numbers. Past the last line stands the outer '}'.
    cause = error.e
    ended = isinstance(cause, UnexpectedEndOfFile) or getattr(cause, "actual", "") is None
    if ended or error.line_num > lines:
        return UNBALANCED
    if isinstance(cause, UnexpectedToken):
        return f"garbled Liberty at line {error.line_num}, unexpected {''.join(cause.actual)!r}"
    return f"garbled Liberty at line {error.line_num} ({type(cause).__name__}: {cause})"


def parse(text: str) -> Group:
    try:
        outer = parse_liberty(f"{OUTER} () {{\n{text}\n}}\n")
    except ExceptionWithLineNum as error:
        raise LibertyError(garbled(error, text.count("\n") + 1))
    except LibertyParserError:
        # a second top group, which only a '}' that closes the outer one lets in
        raise LibertyError(UNBALANCED)
    root = convert(outer)
    if [group.kind for group in root.groups] != ["library"] or root.attributes:
        raise LibertyError("a Liberty file holds exactly one library group and nothing beside it")
    library = root.groups[0]
    for group in walk(library):
        if "values" in group.attributes:
            table(group)
    return library


def walk(group: Group):
    yield group
    for child in group.groups:
        yield from walk(child)


def read(path: Path) -> Group:
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no Liberty file")
    try:
        return parse(path.read_text())
    except UnicodeDecodeError:
        raise LibertyError(f"{path}: garbled Liberty, not a text file")
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}")


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def numbers(text: str) -> list[float]:
    try:
        return [float(word) for word in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"garbled number list '{text}'")


def table(group: Group) -> tuple[list[float], list[float], np.ndarray]:
    """index_1, index_2 and values of a two-dimensional table."""
    try:
        first = numbers(" ".join(group.value("index_1")[0]))
        second = numbers(" ".join(group.value("index_2")[0]))
        rows = [numbers(row) for row in group.value("values")[0]]
    except (IndexError, TypeError):
        raise LibertyError(f"{group.kind}: garbled table")
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise LibertyError(f"{group.kind}: {len(rows)} rows for {len(first)} by {len(second)} indices")
    values = np.array(rows)
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise LibertyError(f"{group.kind}: a table entry is not a finite number")
    return first, second, values


def grid_index(values: list[float], point: float, name: str) -> int:
    if point < values[0] * (1 - 1e-9) or point > values[-1] * (1 + 1e-9):
        raise LibertyError(f"{name} {point} lies past the table, {values[0]} to {values[-1]}")
    for index, value in enumerate(values):
        if abs(value - point) <= 1e-9 * max(abs(value), 1e-12):
            return index
    raise LibertyError(f"{name} {point} is no grid point of the table")


def entry(group: Group, transition: float, load: float) -> float:
    first, second, values = table(group)
    return float(values[grid_index(first, transition, "transition"), grid_index(second, load, "load")])
